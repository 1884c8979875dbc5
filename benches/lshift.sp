* bsd_lshift bench: trimmed delay, trim step over the 32 codes, dead time, static current, stress
*
* One bsd_lshift with its loads: 50 fF switch-buffer input + 10 fF wire on NIN and on PIN.
* Supplies from {vdd}, {vio}, {vddh} through 0.2 ohm with board decoupling; VMID = VDDH - VIO
* and VCAS = VDDH - VIO/2 are bench sources (bsd_bias stands in their place in the driver).
* PWM: 1.2 V-class source through 100 ohm with 0.5 ns edges, 4 MHz 50% for four periods,
* then held high 300 ns and low 300 ns (static current in both states).
* Figures (ns, uA): delay_rise_ns (PWM 50% -> PIN 50% falling), delay_fall_ns (PWM 50% ->
* NIN 50% rising), both at code 0; dead_rise_ns (NIN falling -> PIN falling), dead_fall_ns
* (PIN rising -> NIN rising); step_min_ns, step_max_ns over the 31 code steps (-16..15),
* th_step_ns (TH at code 0), range_ns (code 15 - code -16); iq_ua: the larger of the two static
* states, each the sum of the magnitudes of the five supply currents.
* The 4 MHz run is written to stress.raw with the device listing (devices.txt) for
* tools/stress.py (--period 250e-9 --t0 520e-9).

* ---- supplies
VSD vdds 0 {vdd}
RSD vdds vdd 0.2
CSD vdd 0 100n
VSI vios 0 {vio}
RSI vios vio 0.2
CSI vio 0 100n
VSH vddhs 0 {vddh}
RSH vddhs vddh 0.2
CSH vddh 0 100n
VSM vmids 0 {vddh-vio}
RSM vmids vmid 0.5
CSM vmid vddh 300p
VSC vcass 0 {vddh-vio/2}
RSC vcass vcas 0.5
CSC vcas 0 10p

* ---- stimulus
VPW pws 0 PWL(0n 0 20n 0 20.5n {vdd} 145n {vdd} 145.5n 0 270n 0 270.5n {vdd} 395n {vdd}
+ 395.5n 0 520n 0 520.5n {vdd} 645n {vdd} 645.5n 0 770n 0 770.5n {vdd} 895n {vdd} 895.5n 0
+ 1020n 0 1020.5n {vdd} 1320n {vdd} 1320.5n 0)
RPW pws pwm 100
* trim code: bench sources through 100 ohm, code 0 unless the loop below alters them
VT4 t4s 0 0
RT4 t4s t4 100
VT3 t3s 0 0
RT3 t3s t3 100
VT2 t2s 0 0
RT2 t2s t2 100
VT1 t1s 0 0
RT1 t1s t1 100
VT0 t0s 0 0
RT0 t0s t0 100
VTH ths 0 0
RTH ths th 100

* ---- device under test and its loads
X1 pwm t4 t3 t2 t1 t0 th nin pin vdd vio vddh vmid vcas 0 bsd_lshift
CNIN nin 0 60f
CPIN pin 0 60f

.control
set num_threads=1
set filetype=binary
option method=gear reltol=1e-4
* levels for the measures and the trim sources, from the operating point
op
let lv_core = v(vdds)
let lv_nmid = v(vios)/2
let lv_pmid = v(vddhs) - v(vios)/2
let lv_cmid = v(vdds)/2
set vcore = "$&lv_core"
set nmid = "$&lv_nmid"
set pmid = "$&lv_pmid"
set cmid = "$&lv_cmid"

* figures kept in the const plot across the runs
setplot const
let delay_rise_ns = 0
let delay_fall_ns = 0
let dead_rise_ns = 0
let dead_fall_ns = 0
let iq_high_ua = 0
let iq_low_ua = 0
let vt = 0
let dcode = vector(33)
let k = 0

* ---- 4 MHz run at code 0; third period: PWM rises at 520 ns and falls at 645 ns
tran 0.02n 1620n
write stress.raw all
listing e > devices.txt
meas tran delay_rise trig v(pwm) val=$cmid rise=3 targ v(pin) val=$pmid fall=3
meas tran delay_fall trig v(pwm) val=$cmid fall=3 targ v(nin) val=$nmid rise=3
meas tran nin_fall trig v(pwm) val=$cmid rise=3 targ v(nin) val=$nmid fall=3
meas tran pin_rise trig v(pwm) val=$cmid fall=3 targ v(pin) val=$pmid rise=3
* static currents at the end of each hold (PWM high 1020-1320 ns, low 1320-1620 ns)
meas tran ihd avg i(vsd) from=1270n to=1320n
meas tran ihi avg i(vsi) from=1270n to=1320n
meas tran ihh avg i(vsh) from=1270n to=1320n
meas tran ihm avg i(vsm) from=1270n to=1320n
meas tran ihc avg i(vsc) from=1270n to=1320n
meas tran ild avg i(vsd) from=1570n to=1620n
meas tran ili avg i(vsi) from=1570n to=1620n
meas tran ilh avg i(vsh) from=1570n to=1620n
meas tran ilm avg i(vsm) from=1570n to=1620n
meas tran ilc avg i(vsc) from=1570n to=1620n
let iq_high = abs(ihd) + abs(ihi) + abs(ihh) + abs(ihm) + abs(ihc)
let iq_low = abs(ild) + abs(ili) + abs(ilh) + abs(ilm) + abs(ilc)
let const.delay_rise_ns = delay_rise*1e9
let const.delay_fall_ns = delay_fall*1e9
let const.dead_rise_ns = (delay_rise - nin_fall)*1e9
let const.dead_fall_ns = (delay_fall - pin_rise)*1e9
let const.iq_high_ua = 1e6*iq_high
let const.iq_low_ua = 1e6*iq_low

* ---- trim sweep: PWM period 60 ns (rises at 5 and 65 ns); second rising edge to PIN falling,
* codes -16..15, then code 0 with TH
alter @vpw[pwl] = [ 0 0 5n 0 5.5n $vcore 35n $vcore 35.5n 0 65n 0 65.5n $vcore ]
setplot const
while k < 33
  * u = code + 16: T4 = NOT bit 4 of u, T3..T0 = bits 3..0 of u; run 32 is code 0 with TH
  let u = k - 16*floor(k/32)
  let const.vt = $vcore*(1 - floor(u/16))
  alter vt4 dc = const.vt
  let const.vt = $vcore*(floor(u/8) - 2*floor(u/16))
  alter vt3 dc = const.vt
  let const.vt = $vcore*(floor(u/4) - 2*floor(u/8))
  alter vt2 dc = const.vt
  let const.vt = $vcore*(floor(u/2) - 2*floor(u/4))
  alter vt1 dc = const.vt
  let const.vt = $vcore*(u - 2*floor(u/2))
  alter vt0 dc = const.vt
  let const.vt = $vcore*floor(k/32)
  alter vth dc = const.vt
  save v(pwm) v(pin)
  tran 0.02n 100n
  meas tran dk trig v(pwm) val=$cmid rise=2 targ v(pin) val=$pmid fall=2
  let const.dcode[const.k] = dk
  setplot const
  let k = k + 1
end
let steps = dcode[1,31] - dcode[0,30]
let step_min_ns = 1e9*vecmin(steps)
let step_max_ns = 1e9*vecmax(steps)
let th_step_ns = 1e9*(dcode[32] - dcode[16])
let range_ns = 1e9*(dcode[31] - dcode[0])
let nonmonotonic_steps = 0
if vecmin(steps) <= 0
  let nonmonotonic_steps = 1
end
let iq_ua = iq_high_ua
if iq_low_ua > iq_high_ua
  let iq_ua = iq_low_ua
end
echo delay_rise_ns = $&delay_rise_ns
echo delay_fall_ns = $&delay_fall_ns
echo dead_rise_ns = $&dead_rise_ns
echo dead_fall_ns = $&dead_fall_ns
echo step_min_ns = $&step_min_ns
echo step_max_ns = $&step_max_ns
echo th_step_ns = $&th_step_ns
echo range_ns = $&range_ns
echo nonmonotonic_steps = $&nonmonotonic_steps
echo iq_ua = $&iq_ua
echo iq_high_ua = $&iq_high_ua
echo iq_low_ua = $&iq_low_ua
.endc
.end
