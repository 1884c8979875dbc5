BedsideStackDriver pretrim: duty error in reset, trim 0, 4 MHz, 50%
.include $ROOT/benches/board.inc
.include $ROOT/cells/bsd_core.spice
vpwm pwm_src 0 pulse(0 {vdd} 0 0.5n 0.5n 124.5n 250n)    $ 4 MHz, 50%, 0.5 ns edges
rpwm pwm_src pwm 100
vrst rst_n 0 0                        $ held in reset, trim 0
* the logic in reset: its outputs tied at their reset levels (trim 0, TH 0, no strobe)
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh vio vdd 0 bsd_core
* loaded start: load capacitor at half VDDH, bias rails at their levels
.ic v(lmid)={vddh/2} v(xdut.vmid)={vddh-vio} v(xdut.vcas)={vddh-vio/2} v(xdut.vnb)={max(vio,vddh/3)}
.control
save v(out) v(vddh) v(xdut.vmid) v(lmid)
* Workaround: with a 1 ns largest step the solver stopped ('timestep too small') as stage b's
* trip inverter of the level shifter began to switch; 0.5 ns, as the cal bench (doc/simulation.md).
tran 0.5n 6u
* last 1 us (4 periods): the self-bias networks and VMID settle in about 4 us
meas tran o avg v(out) from=5u to=6u
meas tran h avg v(vddh) from=5u to=6u
* mean(OUT)/mean(VDDH pin) - 0.5, signed: positive is high too long
let duty_err_pct = 100 * (o / h - 0.5)
print duty_err_pct
.endc
.end
