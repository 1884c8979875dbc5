.param trel=1u                        $ reset release, PWM's first edge
.param t10=27.5u                      $ 10% window from here
.param t90={t10+5u}                   $ 90% window from here
.include $ROOT/benches/board.inc
.include $ROOT/rtl/bsd_cal.spice
.include $ROOT/cells/bsd_core.spice
.include $ROOT/cells/bsd_top.spice
.model bsd_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bsd_cal.vvp"]
* pwm: three pulse sources in series, each 0 outside its burst, 100 ohm; held low until the
* reset release, then 50% (tskew: PWM behind CLK, set by the including deck)
vpwm50 pwm_a 0 pulse(0 {vdd} {trel + tskew} 0.5n 0.5n 124.5n 250n {(t10 - trel)/250n})    $ 50%
vpwm10 pwm_b pwm_a pulse(0 {vdd} {t10} 0.5n 0.5n 24.5n 250n 20)    $ 10%, 5 us, trim held
vpwm90 pwm_src pwm_b pulse(0 {vdd} {t90} 0.5n 0.5n 224.5n 250n 24)    $ 90%, 6 us
rpwm pwm_src pwm 100
* clk: 4 MHz, 0.5 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 124.5n 250n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 0.5n} {vdd})    $ reset released
rrst rst_src rst_n 100
xdut out pwm clk rst_n done err vddh vio vdd 0 bsd_top
* the load empty, as after an idle with PWM low; the bias rails at their levels, a start that the
* powerup bench shows right (bias rails from zero supplies, reset released 8 us after VDDH: the
* same trim and e50 within 0.005 points, run P2, doc/ports.md); the duty sensor from its
* operating point in reset, no .ic
.ic v(lmid)=0 v(xdut.xcore.vmid)={vddh-vio} v(xdut.xcore.vcas)={vddh-vio/2} v(xdut.xcore.vnb)={max(vio,vddh/3)}
.control
* Workaround: ngspice lowers trtol from 7 to 1 for the whole circuit when any A device is
* present (the logic's bridges and d_cosim); this keeps the analog benches' value (doc/simulation.md).
set xtrtol=7
save v(out) v(vddh) v(vdd) v(done) v(err) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.th) v(xdut.xcore.vmid) v(xdut.xcore.sense) v(xdut.xcore.ref) v(xdut.dec) v(xdut.cmpclk) v(lmid) v(pwm)
* Workaround: a 1 ns largest step stopped the run on 'timestep too small' at ff_cold and fs_hot
* as stage b's trip inverter of the level shifter began to switch; 0.5 ns, as the stress and
* lshift benches (doc/simulation.md).
tran 0.5n 38.5u
meas tran hvdd avg v(vdd) from=1u to=2u
* done_us from the reset release
meas tran t_done when v(done)=0.6 rise=1
let done_us = (t_done - 1u) * 1e6
print done_us
* a calibration not ended by t10 - 1.6 us leaves no duty figure: the run fails
if t_done gt 25.9u
  echo cal: calibration still running 1.6 us before the 10% window, no duty figure
  quit 1
end
* trim code and ERR after DONE
meas tran b4 find v(xdut.t4) at=25.95u
meas tran b3 find v(xdut.t3) at=25.95u
meas tran b2 find v(xdut.t2) at=25.95u
meas tran b1 find v(xdut.t1) at=25.95u
meas tran b0 find v(xdut.t0) at=25.95u
meas tran v_err find v(err) at=25.95u
let h = hvdd / 2
let trim_code = -16 * (b4 gt h) + 8 * (b3 gt h) + 4 * (b2 gt h) + 2 * (b1 gt h) + (b0 gt h)
let err = v_err gt h
print trim_code
print err
* duty error of a window: mean(OUT)/mean(VDDH pin) - duty, signed
* 50%: the 1.5 us before t10, after DONE
* 10%, 90%: the last 1 us (4 periods) of each, 4 and 5 load time constants (1 us each) after
* its duty step
meas tran o50 avg v(out) from=26u to=27.5u
meas tran h50 avg v(vddh) from=26u to=27.5u
meas tran o10 avg v(out) from=31.5u to=32.5u
meas tran h10 avg v(vddh) from=31.5u to=32.5u
meas tran o90 avg v(out) from=37.5u to=38.5u
meas tran h90 avg v(vddh) from=37.5u to=38.5u
let e50 = 100 * (o50 / h50 - 0.5)
let e10 = 100 * (o10 / h10 - 0.1)
let e90 = 100 * (o90 / h90 - 0.9)
print e50
print e10
print e90
* the part that grows with distance from 50% duty and the part common to both windows
let e_spread_pct = (e90 - e10) / 2
let e_common_pct = (e90 + e10) / 2
print e_spread_pct
print e_common_pct
* duty_err_pct: the largest magnitude of the three
let duty_err_pct = max(abs(e50), max(abs(e10), abs(e90)))
print duty_err_pct
* VMID over the run after start
meas tran vmid_min_v min v(xdut.xcore.vmid) from=2u to=38.5u
meas tran vmid_avg_v avg v(xdut.xcore.vmid) from=2u to=38.5u
.endc
