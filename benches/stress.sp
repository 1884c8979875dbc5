BedsideStackDriver stress: every sg13_hv device during a 10 MHz square wave, trim 0, and the swing
* Whole circuit held in reset (trim 0: lshift, switches, bias, sensor and comparator all
* present), PWM 10 MHz 50% through 100 ohm with 0.5 ns edges, loaded start. The run writes
* the flattened device list (devices.txt) and every node (stress.raw) into its folder;
* tools/stress.py (the bench's post script) judges every sg13_hv device over 1.0-1.2 us:
* steady_max_v, peak_max_v, junction_max_v. The deck prints swing_pct (peak-to-peak of OUT
* over the mean VDDH pin, 1.0-1.2 us) and VMID's minimum and mean.
.include $ROOT/benches/board.inc
.include $ROOT/rtl/bsd_cal.spice
.include $ROOT/cells/bsd_top.spice
.model bsd_cal_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/bsd_cal.vvp"]
vpwm pwm_src 0 pulse(0 {vdd} 0 0.5n 0.5n 49.5n 100n)
rpwm pwm_src pwm 100
vclk clk 0 0
vrst rst_n 0 0
xdut out pwm clk rst_n done err vddh vio vdd 0 bsd_top
.ic v(lmid)={vddh/2} v(xdut.vmid)={vddh-vio} v(xdut.vcas)={vddh-vio/2} v(xdut.vnb)={max(vio,vddh/3)}
.control
set filetype=binary
listing e > devices.txt
tran 0.2n 1.2u
write stress.raw all
meas tran omax max v(out) from=1.0u to=1.2u
meas tran omin min v(out) from=1.0u to=1.2u
meas tran hmean avg v(vddh) from=1.0u to=1.2u
let swing_pct = 100 * (omax - omin) / hmean
print swing_pct
meas tran vmid_min_v min v(xdut.vmid) from=0.2u to=1.2u
meas tran vmid_avg_v avg v(xdut.vmid) from=0.2u to=1.2u
.endc
.end
