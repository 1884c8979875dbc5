BedsideStackDriver lshift: trimmed delay, trim steps and dead time at the switch gates
* supplies of the level shifter
VSD vdds 0 {vdd}
RSD vdds vdd 0.2
CSD vdd 0 100n
VSI vios 0 PWL(0 {vio} 2700n {vio} 2800n 0)  $ VIO removed at 2.7-2.8 us
RSI vios vio 0.2
CSI vio 0 100n
VSH vddhs 0 {vddh}
RSH vddhs vddh 0.2
CSH vddh 0 100n
* bias rails from bench sources, bsd_bias in the driver
VSM vmids 0 PWL(0 {vddh-vio} 2700n {vddh-vio} 2800n {2*vddh/3})  $ VDDH - VIO, then 2 VDDH/3
RSM vmids vmid 0.5
CSM vmid vddh 300p
VSC vcass 0 PWL(0 {vddh-vio/2} 2700n {vddh-vio/2} 2800n {5*vddh/6})  $ (VDDH + VMID)/2
RSC vcass vcas 0.5
CSC vcas 0 10p

* supplies of the switch blocks: same values, own sources,
* so that iq counts the level shifter alone
VSIS viosw 0 PWL(0 {vio} 2700n {vio} 2800n 0)
RSIS viosw vio_sw 0.2
CSIS vio_sw 0 100n
VSHS vddhsw 0 {vddh}
RSHS vddhsw vddh_sw 0.2
CSHS vddh_sw 0 100n
VSMS vmidsw 0 PWL(0 {vddh-vio} 2700n {vddh-vio} 2800n {2*vddh/3})
RSMS vmidsw vmid_sw 0.5
CSMS vmid_sw vddh_sw 300p
VSNS vnbsw 0 PWL(0 {max(vio, vddh/3)} 2700n {max(vio, vddh/3)} 2800n {vddh/3})
RSNS vnbsw vnb_sw 0.5
CSNS vnb_sw 0 60p

* stimulus
VPW pws 0 PWL(0 {vdd} 1u {vdd})      $ held high for the first op
RPW pws pwm 100                      $ 100 ohm source
* trim bits through 100 ohm, code 0 until the sweep
VT4 t4s 0 PULSE(0 0 0 1n 1n 1u 2u)
RT4 t4s t4 100
VT3 t3s 0 PULSE(0 0 0 1n 1n 1u 2u)
RT3 t3s t3 100
VT2 t2s 0 PULSE(0 0 0 1n 1n 1u 2u)
RT2 t2s t2 100
VT1 t1s 0 PULSE(0 0 0 1n 1n 1u 2u)
RT1 t1s t1 100
VT0 t0s 0 PULSE(0 0 0 1n 1n 1u 2u)
RT0 t0s t0 100
VTH ths 0 PULSE(0 0 0 1n 1n 1u 2u)
RTH ths th 100

* device under test and its loads
X1 pwm t4 t3 t2 t1 t0 th nin pin vdd vio vddh vmid vcas 0 bsd_lshift
CWN nin 0 30f                        $ wire, as in bsd_top
CWP pin vddh_sw 30f                  $ wire, as in bsd_top
XN out nin vio_sw 0 vnb_sw bsd_nswitch  $ real n-switch block
XP out pin vddh_sw vmid_sw 0 bsd_pswitch  $ real p-switch block
CPAD out 0 20p                       $ pin
RL out outc 100                      $ load, 100 ohm + 10 nF
CL outc 0 10n

.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4
* op, PWM held high (the PWL's first value)
* op_high_*: latch nodes
op
let opv = v(nin)
echo op_high_nin_v = $&opv
let opv = v(pin)
echo op_high_pin_v = $&opv
let opv = v(x1.ua)
echo op_high_ua_v = $&opv
let opv = v(x1.ub)
echo op_high_ub_v = $&opv
let opv = v(x1.q1)
echo op_high_q1_v = $&opv
let opv = v(x1.q2)
echo op_high_q2_v = $&opv
* op, PWM held low; the later runs start from it
alter @vpw[pwl] = [ 0 0 1u 0 ]
op
* Levels taken from the PWM-low op, so that a failed PWM-high op voids only its op_high_* lines.
* core level; 50% points of PWM, NIN, PIN, OUT; MP1 gate threshold
let lv_core = v(vdds)
set vcore = "$&lv_core"
let lv_nmid = v(vios)/2
let lv_pmid = v(vddhs) - v(vios)/2
let lv_cmid = v(vdds)/2
let lv_omid = v(vddhs)/2
let lv_gpth = v(vddhsw) - 0.6
set nmid = "$&lv_nmid"
set pmid = "$&lv_pmid"
set cmid = "$&lv_cmid"
set omid = "$&lv_omid"
set gpth = "$&lv_gpth"
* op_low_*: latch nodes
let opv = v(nin)
echo op_low_nin_v = $&opv
let opv = v(pin)
echo op_low_pin_v = $&opv
let opv = v(x1.ua)
echo op_low_ua_v = $&opv
let opv = v(x1.ub)
echo op_low_ub_v = $&opv
let opv = v(x1.q1)
echo op_low_q1_v = $&opv
let opv = v(x1.q2)
echo op_low_q2_v = $&opv

* figures kept in the const plot across the runs
setplot const
let delay_rise_ns = 0
let delay_fall_ns = 0
let out_skew_ns = 0
let dead_p_ns = 0
let dead_n_ns = 0
let iq_high_ua = 0
let iq_low_ua = 0
let points_per_period = 0
let vt = 0
let dcode = vector(33)
let k = 0

* trim sweep, one run of 33 windows
* Settling pulse at code -16 first, 5-30 ns: the first PIN edge after the op comes late.
* window k: 80 ns from 60 + 80k ns
* PWM high 5-45 ns into each window
alter @vpw[pwl] = [ 0 0 5n 0 5.5n $vcore 30n $vcore 30.5n 0 65n 0 65.5n $vcore 105n $vcore 105.5n 0 145n 0 145.5n $vcore 185n $vcore 185.5n 0 225n 0 225.5n $vcore 265n $vcore 265.5n 0 305n 0 305.5n $vcore 345n $vcore 345.5n 0 385n 0 385.5n $vcore 425n $vcore 425.5n 0 465n 0 465.5n $vcore 505n $vcore 505.5n 0 545n 0 545.5n $vcore 585n $vcore 585.5n 0 625n 0 625.5n $vcore 665n $vcore 665.5n 0 705n 0 705.5n $vcore 745n $vcore 745.5n 0 785n 0 785.5n $vcore 825n $vcore 825.5n 0 865n 0 865.5n $vcore 905n $vcore 905.5n 0 945n 0 945.5n $vcore 985n $vcore 985.5n 0 1025n 0 1025.5n $vcore 1065n $vcore 1065.5n 0 1105n 0 1105.5n $vcore 1145n $vcore 1145.5n 0 1185n 0 1185.5n $vcore 1225n $vcore 1225.5n 0 1265n 0 1265.5n $vcore 1305n $vcore 1305.5n 0 1345n 0 1345.5n $vcore 1385n $vcore 1385.5n 0 1425n 0 1425.5n $vcore 1465n $vcore 1465.5n 0 1505n 0 1505.5n $vcore 1545n $vcore 1545.5n 0 1585n 0 1585.5n $vcore 1625n $vcore 1625.5n 0 1665n 0 1665.5n $vcore 1705n $vcore 1705.5n 0 1745n 0 1745.5n $vcore 1785n $vcore 1785.5n 0 1825n 0 1825.5n $vcore 1865n $vcore 1865.5n 0 1905n 0 1905.5n $vcore 1945n $vcore 1945.5n 0 1985n 0 1985.5n $vcore 2025n $vcore 2025.5n 0 2065n 0 2065.5n $vcore 2105n $vcore 2105.5n 0 2145n 0 2145.5n $vcore 2185n $vcore 2185.5n 0 2225n 0 2225.5n $vcore 2265n $vcore 2265.5n 0 2305n 0 2305.5n $vcore 2345n $vcore 2345.5n 0 2385n 0 2385.5n $vcore 2425n $vcore 2425.5n 0 2465n 0 2465.5n $vcore 2505n $vcore 2505.5n 0 2545n 0 2545.5n $vcore 2585n $vcore 2585.5n 0 2625n 0 2625.5n $vcore 2665n $vcore 2665.5n 0 ]
* window k holds code k - 16, k = 0..31
alter @vt0[pulse] = [ 0 $vcore 140n 1n 1n 79n 160n ]
alter @vt1[pulse] = [ 0 $vcore 220n 1n 1n 159n 320n ]
alter @vt2[pulse] = [ 0 $vcore 380n 1n 1n 319n 640n ]
alter @vt3[pulse] = [ 0 $vcore 700n 1n 1n 639n 1280n ]
alter @vt4[pulse] = [ $vcore 0 1340n 1n 1n 10u 20u ]
* window 32: code 0 with TH
alter @vth[pulse] = [ 0 $vcore 2620n 1n 1n 10u 20u ]
save v(pwm) v(pin)
* ends as VIO starts to go, 2700 ns
* Largest step 0.5 ns: at 1 ns the sweep stopped on 'timestep too small' as a trip inverter
* began to switch after a slow ramp.
tran 0.1n 2700n 0 0.5n
set sweepplot = $curplot
setplot const
* dcode[k]: PWM rise k + 2 to PIN falling, window k
while k < 33
  let kk = k + 2
  setplot $sweepplot
  meas tran dk trig v(pwm) val=$cmid rise=$&kk targ v(pin) val=$pmid fall=$&kk
  let const.dcode[const.k] = dk
  setplot const
  let k = k + 1
end
setplot const
* second run, code 0
save all
alter @vt0[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vt1[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vt2[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vt3[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vt4[pulse] = [ 0 0 0 1n 1n 1u 2u ]
alter @vth[pulse] = [ 0 0 0 1n 1n 1u 2u ]
* 4 MHz 50%, four periods from 20 ns
* third period: up 520 ns, down 645 ns
* held high 1020-1320 ns, then low
alter @vpw[pwl] = [ 0 0 20n 0 20.5n $vcore 145n $vcore 145.5n 0 270n 0 270.5n $vcore 395n $vcore 395.5n 0 520n 0 520.5n $vcore 645n $vcore 645.5n 0 770n 0 770.5n $vcore 895n $vcore 895.5n 0 1020n 0 1020.5n $vcore 1320n $vcore 1320.5n 0 ]
* to 3100 ns: VIO removed at 2.7-2.8 us, held 300 ns
* Largest step 0.5 ns, as in the sweep: at 2 ns the run stopped on 'timestep too small' at
* ss_hot as stage a's trip inverter began to switch.
tran 0.1n 3100n 0 0.5n
* for tools/stress.py, from 520 ns
write stress.raw all
listing e > devices.txt
* delays at code 0, third edges
* rise: PWM 50% to PIN 50% falling
* fall: PWM 50% to NIN 50% rising
meas tran delay_rise trig v(pwm) val=$cmid rise=3 targ v(pin) val=$pmid fall=3
meas tran delay_fall trig v(pwm) val=$cmid fall=3 targ v(nin) val=$nmid rise=3
* output skew: OUT rising less falling
meas tran out_rise trig v(pwm) val=$cmid rise=3 targ v(out) val=$omid rise=3
meas tran out_fall trig v(pwm) val=$cmid fall=3 targ v(out) val=$omid fall=3
* gate non-overlap on the 2nd to 4th edges of each kind
* dead_p: MN1 gate falling through 0.6 V to MP1 gate through VDDH - 0.6 V
meas tran dp2 trig v(xn.gn) val=0.6 fall=2 targ v(xp.gp) val=$gpth fall=2
meas tran dp3 trig v(xn.gn) val=0.6 fall=3 targ v(xp.gp) val=$gpth fall=3
meas tran dp4 trig v(xn.gn) val=0.6 fall=4 targ v(xp.gp) val=$gpth fall=4
* dead_n: MP1 gate rising through VDDH - 0.6 V to MN1 gate through 0.6 V
meas tran dn2 trig v(xp.gp) val=$gpth rise=2 targ v(xn.gn) val=0.6 rise=2
meas tran dn3 trig v(xp.gp) val=$gpth rise=3 targ v(xn.gn) val=0.6 rise=3
meas tran dn4 trig v(xp.gp) val=$gpth rise=4 targ v(xn.gn) val=0.6 rise=4
* static currents, last 50 ns of each 300 ns hold
* PWM high 1020-1320 ns
meas tran ihd avg i(vsd) from=1270n to=1320n
meas tran ihi avg i(vsi) from=1270n to=1320n
meas tran ihh avg i(vsh) from=1270n to=1320n
meas tran ihm avg i(vsm) from=1270n to=1320n
meas tran ihc avg i(vsc) from=1270n to=1320n
* PWM low 1320-1620 ns
meas tran ild avg i(vsd) from=1570n to=1620n
meas tran ili avg i(vsi) from=1570n to=1620n
meas tran ilh avg i(vsh) from=1570n to=1620n
meas tran ilm avg i(vsm) from=1570n to=1620n
meas tran ilc avg i(vsc) from=1570n to=1620n
* time points, third period
let inper = (time ge 520e-9) and (time lt 770e-9)
let const.points_per_period = mean(inper)*length(inper)
* sum of the five supply magnitudes (VDD, VIO, VDDH, VMID, VCAS)
let iq_high = abs(ihd) + abs(ihi) + abs(ihh) + abs(ihm) + abs(ihc)
let iq_low = abs(ild) + abs(ili) + abs(ilh) + abs(ilm) + abs(ilc)
let const.delay_rise_ns = delay_rise*1e9
let const.delay_fall_ns = delay_fall*1e9
let const.out_skew_ns = (out_rise - out_fall)*1e9
* least of three edges
let dpa = (dp2 + dp3 - abs(dp2 - dp3))/2
let const.dead_p_ns = 1e9*(dpa + dp4 - abs(dpa - dp4))/2
let dna = (dn2 + dn3 - abs(dn2 - dn3))/2
let const.dead_n_ns = 1e9*(dna + dn4 - abs(dna - dn4))/2
let const.iq_high_ua = 1e6*iq_high
let const.iq_low_ua = 1e6*iq_low

* 31 code steps
let steps = dcode[1,31] - dcode[0,30]
let step_min_ns = 1e9*vecmin(steps)
let step_max_ns = 1e9*vecmax(steps)
* TH at code 0
let th_step_ns = 1e9*(dcode[32] - dcode[16])
* code 15 less code -16
let range_ns = 1e9*(dcode[31] - dcode[0])
* 1 if a step is not positive
let nonmonotonic_steps = 0
if vecmin(steps) <= 0
  let nonmonotonic_steps = 1
end
* the larger static state
let iq_ua = iq_high_ua
if iq_low_ua > iq_high_ua
  let iq_ua = iq_low_ua
end
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo out_skew_ns = $&out_skew_ns
echo dead_p_ns = $&dead_p_ns
echo dead_n_ns = $&dead_n_ns
echo step_min_ns = $&step_min_ns
echo step_max_ns = $&step_max_ns
echo th_step_ns = $&th_step_ns
echo range_ns = $&range_ns
echo nonmonotonic_steps = $&nonmonotonic_steps
echo iq_ua = $&iq_ua
echo iq_high_ua = $&iq_high_ua
echo iq_low_ua = $&iq_low_ua
echo points_per_period = $&points_per_period
rusage totcputime
.endc
.end
