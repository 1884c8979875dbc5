BedsideStackDriver cal_late: the cal bench with PWM 10 ns behind CLK during the search
.param t10=24u                        $ 10% window from here
.param t90={t10+5u}                   $ 90% window from here
.param tskew=10n                      $ PWM behind CLK: a realistic skew at the integrator
.include $ROOT/benches/board.inc
.include $ROOT/rtl/bsd_cal.spice
.include $ROOT/cells/bsd_core.spice
.include $ROOT/cells/bsd_top.spice
.model bsd_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bsd_cal.vvp"]
* pwm: three pulse sources in series, each 0 outside its burst, 100 ohm
vpwm50 pwm_a 0 pulse(0 {vdd} {tskew} 0.5n 0.5n 124.5n 250n {t10/250n})    $ 50%, tskew late
vpwm10 pwm_b pwm_a pulse(0 {vdd} {t10} 0.5n 0.5n 24.5n 250n 20)    $ 10%, 5 us, trim held
vpwm90 pwm_src pwm_b pulse(0 {vdd} {t90} 0.5n 0.5n 224.5n 250n 24)    $ 90%, 6 us
rpwm pwm_src pwm 100
* clk: 4 MHz, 0.5 ns edges, 100 ohm
vclk clk_src 0 pulse(0 {vdd} 0 0.5n 0.5n 124.5n 250n)
rclk clk_src clk 100
vrst rst_src 0 pwl(0 0 1u 0 1.0005u {vdd})    $ reset released at 1 us
rrst rst_src rst_n 100
xdut out pwm clk rst_n done err vddh vio vdd 0 bsd_top
* loaded start near steady state: the load capacitor at half VDDH, the bias rails at their levels
.ic v(lmid)={vddh/2} v(xdut.xcore.vmid)={vddh-vio} v(xdut.xcore.vcas)={vddh-vio/2} v(xdut.xcore.vnb)={max(vio,vddh/3)}
* the sensor filled, as the calibration interface asks (PWM running before RST_N rises): every
* divider and filter node at its 50% average
.ic v(xdut.xcore.xd.s_a1)={vddh*14/30} v(xdut.xcore.xd.s_a2)={vddh*13/30}
+ v(xdut.xcore.xd.s_a3)={vddh*12/30} v(xdut.xcore.xd.s_a4)={vddh*11/30}
+ v(xdut.xcore.xd.s_a5)={vddh*10/30} v(xdut.xcore.xd.s_a6)={vddh*9/30}
+ v(xdut.xcore.xd.s_a7)={vddh*8/30} v(xdut.xcore.xd.s_a8)={vddh*7/30}
+ v(xdut.xcore.xd.s_a9)={vddh*6/30} v(xdut.xcore.xd.s1)={vddh/6}
+ v(xdut.xcore.xd.s_b1)={vddh*4/30} v(xdut.xcore.xd.s_b2)={vddh*3/30}
+ v(xdut.xcore.xd.s_b3)={vddh*2/30} v(xdut.xcore.xd.s_b4)={vddh*1/30}
+ v(xdut.xcore.xd.r_a1)={vddh*23/24} v(xdut.xcore.xd.r_a2)={vddh*22/24}
+ v(xdut.xcore.xd.r_a3)={vddh*21/24} v(xdut.xcore.xd.r_a4)={vddh*20/24}
+ v(xdut.xcore.xd.r_a5)={vddh*19/24} v(xdut.xcore.xd.r_a6)={vddh*18/24}
+ v(xdut.xcore.xd.r_a7)={vddh*17/24} v(xdut.xcore.xd.r_a8)={vddh*16/24}
+ v(xdut.xcore.xd.r_a9)={vddh*15/24} v(xdut.xcore.xd.r_a10)={vddh*14/24}
+ v(xdut.xcore.xd.r_a11)={vddh*13/24} v(xdut.xcore.xd.r_a12)={vddh*12/24}
+ v(xdut.xcore.xd.r_a13)={vddh*11/24} v(xdut.xcore.xd.r_a14)={vddh*10/24}
+ v(xdut.xcore.xd.r_a15)={vddh*9/24} v(xdut.xcore.xd.r_a16)={vddh*8/24}
+ v(xdut.xcore.xd.r_a17)={vddh*7/24} v(xdut.xcore.xd.r_a18)={vddh*6/24}
+ v(xdut.xcore.xd.r_a19)={vddh*5/24} v(xdut.xcore.xd.r1)={vddh/6}
+ v(xdut.xcore.xd.r_b1)={vddh*3/24} v(xdut.xcore.xd.r_b2)={vddh*2/24}
+ v(xdut.xcore.xd.r_b3)={vddh*1/24} v(xdut.xcore.xd.s_c1)={vddh/6}
+ v(xdut.xcore.xd.r_c1)={vddh/6} v(xdut.xcore.xd.s_c2)={vddh/6} v(xdut.xcore.xd.r_c2)={vddh/6}
+ v(xdut.xcore.xd.s_c3)={vddh/6} v(xdut.xcore.xd.r_c3)={vddh/6} v(xdut.xcore.sense)={vddh/6}
+ v(xdut.xcore.ref)={vddh/6}
.control
* Workaround: ngspice lowers trtol from 7 to 1 for the whole circuit when any A device is
* present (the logic's bridges and d_cosim); this keeps the analog benches' value (doc/simulation.md).
set xtrtol=7
save v(out) v(vddh) v(vdd) v(done) v(err) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1) v(xdut.t0)
+ v(xdut.th) v(xdut.xcore.vmid) v(xdut.xcore.sense) v(xdut.xcore.ref) v(xdut.dec) v(xdut.cmpclk) v(lmid) v(pwm)
* Workaround: a 1 ns largest step stopped the run on 'timestep too small' at ff_cold and fs_hot
* as stage b's trip inverter of the level shifter began to switch; 0.5 ns, as the stress and
* lshift benches (doc/simulation.md).
tran 0.5n 35u
meas tran hvdd avg v(vdd) from=1u to=2u
* done_us from the reset release
meas tran t_done when v(done)=0.6 rise=1
let done_us = (t_done - 1u) * 1e6
print done_us
* a calibration not ended by t10 - 1.6 us leaves no duty figure: the run fails
if t_done gt 22.4u
  echo cal: calibration still running 1.6 us before the 10% window, no duty figure
  quit 1
end
* trim code and ERR after DONE
meas tran b4 find v(xdut.t4) at=22.45u
meas tran b3 find v(xdut.t3) at=22.45u
meas tran b2 find v(xdut.t2) at=22.45u
meas tran b1 find v(xdut.t1) at=22.45u
meas tran b0 find v(xdut.t0) at=22.45u
meas tran v_err find v(err) at=22.45u
let h = hvdd / 2
let trim_code = -16 * (b4 gt h) + 8 * (b3 gt h) + 4 * (b2 gt h) + 2 * (b1 gt h) + (b0 gt h)
let err = v_err gt h
print trim_code
print err
* duty error of a window: mean(OUT)/mean(VDDH pin) - duty, signed
* 50%: the 1.5 us before t10, after DONE
* 10%, 90%: the last 1 us (4 periods) of each, 4 and 5 load time constants (1 us each) after
* its duty step
meas tran o50 avg v(out) from=22.5u to=24u
meas tran h50 avg v(vddh) from=22.5u to=24u
meas tran o10 avg v(out) from=28u to=29u
meas tran h10 avg v(vddh) from=28u to=29u
meas tran o90 avg v(out) from=34u to=35u
meas tran h90 avg v(vddh) from=34u to=35u
let e50 = 100 * (o50 / h50 - 0.5)
let e10 = 100 * (o10 / h10 - 0.1)
let e90 = 100 * (o90 / h90 - 0.9)
print e50
print e10
print e90
* duty_err_pct: the largest magnitude of the three
let duty_err_pct = max(abs(e50), max(abs(e10), abs(e90)))
print duty_err_pct
* VMID over the run after start
meas tran vmid_min_v min v(xdut.xcore.vmid) from=2u to=35u
meas tran vmid_avg_v avg v(xdut.xcore.vmid) from=2u to=35u
.endc
.end
