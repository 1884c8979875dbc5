BedsideStackDriver pretrim: whole circuit held in reset (trim 0), duty error at 4 MHz and 50%, signed
* PWM in phase with CLK, both through 100 ohm with 0.5 ns edges. Loaded start (load capacitor
* at half VDDH, bias rails at their levels); duty error = mean(OUT)/mean(VDDH pin) - 0.5 over
* the last 1 us (4 periods) of 6 us, in percent, signed (positive: the output is high too long).
* The self-bias networks and VMID settle from the start in about 4 us: a 16 us run at tt read
* -0.65% over 1-2 us, +0.13% over 4-5 us and +0.15 to +0.19% from 5 to 16 us.
.include $ROOT/benches/board.inc
.include $ROOT/cells/bsd_core.spice
vpwm pwm_src 0 pulse(0 {vdd} 0 0.5n 0.5n 124.5n 250n)
rpwm pwm_src pwm 100
vrst rst_n 0 0
* the logic in reset: its outputs tied at their reset levels (trim 0, TH 0, no strobe)
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh vio vdd 0 bsd_core
.ic v(lmid)={vddh/2} v(xdut.vmid)={vddh-vio} v(xdut.vcas)={vddh-vio/2} v(xdut.vnb)={max(vio,vddh/3)}
.control
save v(out) v(vddh) v(xdut.vmid) v(lmid)
tran 1n 6u
meas tran o avg v(out) from=5u to=6u
meas tran h avg v(vddh) from=5u to=6u
let duty_err_pct = 100 * (o / h - 0.5)
print duty_err_pct
.endc
.end
