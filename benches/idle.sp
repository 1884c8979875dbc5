BedsideStackDriver idle: supply current, output static high, then low
.include $ROOT/benches/board.inc
.include $ROOT/cells/bsd_core.spice
vpwm pwm_src 0 pwl(0 {vdd} 10u {vdd} 10.0005u 0)    $ high 0-10 us, low 10-20 us
rpwm pwm_src pwm 100
vrst rst_n 0 0                        $ held in reset, CLK static
* the logic in reset: its outputs tied at their reset levels (trim 0, TH 0, no strobe)
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh vio vdd 0 bsd_core
* loaded start, output high
.ic v(lmid)={vddh} v(xdut.vmid)={vddh-vio} v(xdut.vcas)={vddh-vio/2} v(xdut.vnb)={max(vio,vddh/3)}
.control
save v(out) i(vsup_vddh) i(vsup_vio) i(vsup_vdd)
tran 2n 20u
* last 2 us of each state, at the regulators
meas tran ih_h avg i(vsup_vddh) from=8u to=10u
meas tran ih_i avg i(vsup_vio) from=8u to=10u
meas tran ih_d avg i(vsup_vdd) from=8u to=10u
meas tran il_h avg i(vsup_vddh) from=18u to=20u
meas tran il_i avg i(vsup_vio) from=18u to=20u
meas tran il_d avg i(vsup_vdd) from=18u to=20u
let idle_high_ua = 1e6 * (abs(ih_h) + abs(ih_i) + abs(ih_d))
let idle_low_ua = 1e6 * (abs(il_h) + abs(il_i) + abs(il_d))
* idle_ua: the larger state
let idle_ua = idle_high_ua
if idle_low_ua > idle_ua
  let idle_ua = idle_low_ua
end
print idle_high_ua
print idle_low_ua
print idle_ua
.endc
.end
