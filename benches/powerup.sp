BedsideStackDriver powerup: supplies from zero, PWM running, reset released, calibration, duty at 50%
.include $ROOT/rtl/bsd_cal.spice
.include $ROOT/cells/bsd_core.spice
.include $ROOT/cells/bsd_top.spice
.model bsd_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bsd_cal.vvp"]
* board as in board.inc, supplies ramped in the startup bench's first order: VDD, VIO, VDDH
vsup_vdd vdd_reg 0 pwl(0 0 0.5u {vdd})
rsup_vdd vdd_reg vdd 0.2
cdec_vdd vdd_esr 0 1u
resr_vdd vdd vdd_esr 10m
vsup_vio vio_reg 0 pwl(0 0 0.5u 0 1.5u {vio})
rsup_vio vio_reg vio 0.2
cdec_vio vio_esr 0 1u
resr_vio vio vio_esr 10m
vsup_vddh vddh_reg 0 pwl(0 0 2u 0 4u {vddh})
rsup_vddh vddh_reg vddh 0.2
cdec_vddh vddh_esr 0 1u
resr_vddh vddh vddh_esr 10m
* specification load, empty at power-up
rload out lmid 100
cload lmid 0 10n
cpin out 0 20p
* pwm and clk: 4 MHz, in phase, from the end of the VDD ramp; PWM 50% throughout
vpwm pwm_src 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 124.5n 250n)
rpwm pwm_src pwm 100
vclk clk_src 0 pulse(0 {vdd} 0.5u 0.5n 0.5n 124.5n 250n)
rclk clk_src clk 100
* reset released at 12 us: VDDH up at 4 us, then the sensor's 8 us fill (the .control reads 12u too)
vrst rst_src 0 pwl(0 0 12u 0 12.0005u {vdd})
rrst rst_src rst_n 100
xdut out pwm clk rst_n done err vddh vio vdd 0 bsd_top
.control
set xtrtol=7
save v(out) v(vddh) v(vio) v(vdd) v(done) v(err) v(xdut.t4) v(xdut.t3) v(xdut.t2) v(xdut.t1)
+ v(xdut.t0) v(xdut.xcore.vmid) v(xdut.xcore.vnb) v(xdut.xcore.sense) v(xdut.xcore.ref) v(lmid)
* Workaround: with a 1 ns largest step the solver stopped ('timestep too small') as stage b's
* trip inverter of the level shifter began to switch; 0.5 ns, as the cal bench (doc/simulation.md).
tran 0.5n 37.5u
let wait_us = (12u - 4u) * 1e6
print wait_us
meas tran hvdd avg v(vdd) from=2u to=3u
meas tran t_done when v(done)=0.6 rise=1
let done_us = (t_done - 12u) * 1e6
print done_us
* a calibration not ended 1.6 us before the window leaves no duty figure: the run fails
if t_done gt 35.5u
  echo powerup: calibration still running at 35.5 us, no duty figure
  quit 1
end
meas tran b4 find v(xdut.t4) at=35.9u
meas tran b3 find v(xdut.t3) at=35.9u
meas tran b2 find v(xdut.t2) at=35.9u
meas tran b1 find v(xdut.t1) at=35.9u
meas tran b0 find v(xdut.t0) at=35.9u
meas tran v_err find v(err) at=35.9u
let h = hvdd / 2
let trim_code = -16 * (b4 gt h) + 8 * (b3 gt h) + 4 * (b2 gt h) + 2 * (b1 gt h) + (b0 gt h)
let err = v_err gt h
print trim_code
print err
* duty error at 50% after DONE, over the last 1.5 us
meas tran o50 avg v(out) from=36u to=37.5u
meas tran h50 avg v(vddh) from=36u to=37.5u
let e50 = 100 * (o50 / h50 - 0.5)
print e50
.endc
.end
