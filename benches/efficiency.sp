BedsideStackDriver efficiency: load power over supply power, 4 MHz, 50%
.include $ROOT/benches/board.inc
.include $ROOT/cells/bsd_core.spice
vpwm pwm_src 0 pulse(0 {vdd} 0 0.5n 0.5n 124.5n 250n)    $ 4 MHz, 50%, 0.5 ns edges
rpwm pwm_src pwm 100
vrst rst_n 0 0                        $ held in reset, trim 0
* the logic in reset: its outputs tied at their reset levels (trim 0, TH 0, no strobe)
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh vio vdd 0 bsd_core
* loaded start
.ic v(lmid)={vddh/2} v(xdut.vmid)={vddh-vio} v(xdut.vcas)={vddh-vio/2} v(xdut.vnb)={max(vio,vddh/3)}
.control
save v(out) v(lmid) v(vddh) v(vio) v(vdd) i(vsup_vddh) i(vsup_vio) i(vsup_vdd)
* Workaround: 0.5 ns largest step, as every whole-circuit bench; with 1 ns the cal, startup and
* pretrim benches stopped on 'timestep too small' at stage b of the level shifter (doc/simulation.md).
tran 0.5n 6u
* load power in the 100 ohm
let p_load = (v(out) - v(lmid))^2 / 100
* supply power: each pin's voltage times its regulator's current
let p_sup = -(v(vddh) * i(vsup_vddh) + v(vio) * i(vsup_vio) + v(vdd) * i(vsup_vdd))
* last 2 us (8 periods): the bias and self-bias networks settle in about 4 us
meas tran pl avg p_load from=4u to=6u
meas tran ps avg p_sup from=4u to=6u
let eff_pct = 100 * pl / ps
let p_load_mw = pl * 1e3
let p_supply_mw = ps * 1e3
print eff_pct
print p_load_mw
print p_supply_mw
.endc
.end
