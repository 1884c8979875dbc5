BedsideStackDriver stress: sg13_hv devices at 10 MHz from a long idle, trim 0, and the swing
.include $ROOT/benches/board.inc
.include $ROOT/cells/bsd_core.spice
* Each run starts from PWM held for 100 us (the transient operating point, steps up to
* 100 ns), then 100 ns more; the load starts from that idle too (10 nF at 0 V or at VDDH),
* so the first edges switch the full load current.
* Hazard: Newton fails on the whole circuit, and ngspice's default 10 us fallback left g3
* and g3p short of their idle levels (doc/failures.md).
* PWM's high share and period: 50% at 10 MHz for the rows; the duty extremes at 4 MHz run
* outside CI (--at duty=0.1 --at per=250e-9), since the level shifter drops pulses under its
* rising-edge delay (about 17 ns)
.param duty=0.5 per=100n
vpwm pwm_src 0 pulse(0 {vdd} 100n 0.5n 0.5n {duty*per-0.5n} {per})    $ 0.5 ns edges
vdty dty 0 {duty}                     $ read back for run 2
vper perv 0 {per/1n}                  $ read back for run 2, in ns
rpwm pwm_src pwm 100
vrst rst_n 0 0                        $ held in reset, trim 0
* the logic in reset: its outputs tied at their reset levels (trim 0, TH 0, no strobe)
xdut out pwm rst_n 0 0 0 0 0 0 0 dec vddh vio vdd 0 bsd_core
.control
* two runs of the same netlist: idle low, then idle high
optran 1 1 1 100n 100u 0
* every node and the device list for tools/stress.py, both runs
set filetype=binary
listing e > devices.txt
* run 1: idle low
tran 0.5n 6.5u
write stress_0.raw all
* swing over the last 2 periods
meas tran omax0 max v(out) from=6.3u to=6.5u
meas tran omin0 min v(out) from=6.3u to=6.5u
meas tran hmean0 avg v(vddh) from=6.3u to=6.5u
* VMID, and VDDH - VMID over VIO, over the switching
meas tran vmn0 min v(xdut.vmid) from=0.1u to=6.5u
meas tran vmv0 avg v(xdut.vmid) from=0.1u to=6.5u
let hd0 = v(vddh) - v(xdut.vmid) - v(vio)
meas tran hdm0 max hd0 from=0.1u to=6.5u
* dead time, last period: MN1 gate and MP1 gate through 0.7 V of their off rail
let vgp0 = v(vddh) - v(xdut.xp.gp)
meas tran tnoff0 when v(xdut.xn.gn)=0.7 fall=last
meas tran tpon0 when vgp0=0.7 rise=last
meas tran tpoff0 when vgp0=0.7 fall=last
meas tran tnon0 when v(xdut.xn.gn)=0.7 rise=last
let sw0 = 100 * (omax0 - omin0) / hmean0
let dnp0 = (tpon0 - tnoff0) * 1e9
let dpn0 = (tnon0 - tpoff0) * 1e9
set sw0 = "$&sw0"
set vmn0 = "$&vmn0"
set vmv0 = "$&vmv0"
set hdm0 = "$&hdm0"
set dnp0 = "$&dnp0"
set dpn0 = "$&dpn0"
* run 2: idle high, the source altered
let vhi = v(vdd_reg)[0]
let per2 = v(perv)[0] * 1n
let pw2 = (1 - v(dty)[0]) * per2 - 0.5n
alter @vpwm[pulse] = [ $&vhi 0 100n 0.5n 0.5n $&pw2 $&per2 ]
tran 0.5n 6.5u
write stress_1.raw all
meas tran omax1 max v(out) from=6.3u to=6.5u
meas tran omin1 min v(out) from=6.3u to=6.5u
meas tran hmean1 avg v(vddh) from=6.3u to=6.5u
meas tran vmn1 min v(xdut.vmid) from=0.1u to=6.5u
meas tran vmv1 avg v(xdut.vmid) from=0.1u to=6.5u
let hd1 = v(vddh) - v(xdut.vmid) - v(vio)
meas tran hdm1 max hd1 from=0.1u to=6.5u
let vgp1 = v(vddh) - v(xdut.xp.gp)
meas tran tnoff1 when v(xdut.xn.gn)=0.7 fall=last
meas tran tpon1 when vgp1=0.7 rise=last
meas tran tpoff1 when vgp1=0.7 fall=last
meas tran tnon1 when v(xdut.xn.gn)=0.7 rise=last
let sw1 = 100 * (omax1 - omin1) / hmean1
let dnp1 = (tpon1 - tnoff1) * 1e9
let dpn1 = (tnon1 - tpoff1) * 1e9
set sw1 = "$&sw1"
set vmn1 = "$&vmn1"
set vmv1 = "$&vmv1"
set hdm1 = "$&hdm1"
set dnp1 = "$&dnp1"
set dpn1 = "$&dpn1"
* the two runs' figures, carried across their plots as variables
* swing_pct, VMID: the worse run; dead_min_ns: the least of four
let swing_pct = min($sw0, $sw1)
let vmid_min_v = min($vmn0, $vmn1)
let vmid_avg_v = min($vmv0, $vmv1)
let vddh_vmid_over_vio_mv = 1e3 * max($hdm0, $hdm1)
let dead_min_ns = min(min($dnp0, $dpn0), min($dnp1, $dpn1))
let dead_np_idle_low_ns = $dnp0
let dead_pn_idle_low_ns = $dpn0
let dead_np_idle_high_ns = $dnp1
let dead_pn_idle_high_ns = $dpn1
print swing_pct
print vmid_min_v
print vmid_avg_v
print vddh_vmid_over_vio_mv
print dead_min_ns
print dead_np_idle_low_ns
print dead_pn_idle_low_ns
print dead_np_idle_high_ns
print dead_pn_idle_high_ns
.endc
.end
