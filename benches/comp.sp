BedsideStackDriver comp: bsd_comp offset, decision delay and kickback at 4 MHz
.param vcm={vddh/6}                   $ sensor common mode
.param dlo=-0.010 dhi=0.010           $ ramp ends, INP-INN

* supplies through 0.2 ohm with board decoupling
VDDS vdd_s 0 {vdd}
RDD  vdd_s VDD 0.2
CDD  VDD 0 100n
VIOS vio_s 0 {vio}
RIO  vio_s VIO 0.2
CIO  VIO 0 100n

* clk: 4 MHz, core level, 0.5 ns edges, 100 ohm; first rise at 125 ns
VCK  ck_s 0 PULSE(0 {vdd} 125n 0.5n 0.5n 124.5n 250n)
RCK  ck_s CLK 100

* differential ramp: -10 mV to +10 mV to -10 mV, 0.25 mV a CLK period
VP  p_s 0 PWL(0 {vcm+dlo/2} 2u {vcm+dlo/2} 22u {vcm+dhi/2} 42u {vcm+dlo/2} 44u {vcm+dlo/2})
VN  n_s 0 PWL(0 {vcm-dlo/2} 2u {vcm-dlo/2} 22u {vcm-dhi/2} 42u {vcm-dlo/2} 44u {vcm-dlo/2})

* sensor filter impedance, comparator side: 166k, 2.2 pF, twin-T, 506k, 0.25 pF
RP1 p_s p1 166k
CP1 p1 0 2.2p
RPT1 p1 pt 247k                       $ twin-T, 247k and 178 fF
RPT2 pt p2 247k
CPT3 pt 0 356f
CPT1 p1 pn 178f
CPT2 pn p2 178f
RPT3 pn 0 123.5k
RP2 p2 INP 506k
CP2 INP 0 0.25p
RN1 n_s n1 166k
CN1 n1 0 2.2p
RNT1 n1 nt 247k
RNT2 nt n2 247k
CNT3 nt 0 356f
CNT1 n1 nn 178f
CNT2 nn n2 178f
RNT3 nn 0 123.5k
RN2 n2 INN 506k
CN2 INN 0 0.25p
* undisturbed copies, kickback reference
RQ1 p_s q1 166k
CQ1 q1 0 2.2p
RQT1 q1 qt 247k
RQT2 qt q2 247k
CQT3 qt 0 356f
CQT1 q1 qn 178f
CQT2 qn q2 178f
RQT3 qn 0 123.5k
RQ2 q2 INPR 506k
CQ2 INPR 0 0.25p
RM1 n_s m1 166k
CM1 m1 0 2.2p
RMT1 m1 mt 247k
RMT2 mt m2 247k
CMT3 mt 0 356f
CMT1 m1 mn 178f
CMT2 mn m2 178f
RMT3 mn 0 123.5k
RM2 m2 INNR 506k
CM2 INNR 0 0.25p

XC INP INN CLK DEC VDD VIO 0 bsd_comp

* DEC starts at 1 while the input is -10 mV: the first edge must clear it
.ic v(xc.q)={vdd} v(xc.qb)=0 v(xc.s)=0 v(xc.r)=0 v(xc.on1)=0 v(xc.on2)=0

.control
save v(INP) v(INN) v(INPR) v(INNR) v(DEC) v(CLK) v(VDD)
tran 0.1n 44u
let half = v(VDD)[0]/2
* DEC 50% crossings: first fall (10 mV input), up flip, down flip
meas tran tfall1 when v(DEC)=$&half fall=1
meas tran tup when v(DEC)=$&half rise=1
meas tran tdn when v(DEC)=$&half fall=2
* strobing edge: last CLK rising edge (125 ns + k*250 ns) before each flip
let kup = floor((tup - 125n)/250n)
let kdn = floor((tdn - 125n)/250n)
let tsu = 125.25n + kup*250n
let tsd = 125.25n + kdn*250n
let dv = v(INP) - v(INN)
* flip points: INP-INN at the strobing edge
meas tran vup find dv at=$&tsu
meas tran vdn find dv at=$&tsd
* offset: mean of the up and down flip points; hysteresis: up minus down
let offset_mv = 1000*(vup + vdn)/2
let hyst_mv = 1000*(vup - vdn)
* CLK rise to DEC 50%, 10 mV input
let t_decide_ns = (tfall1 - 125.25n)*1e9
* kick_mv: largest disturbance of one input; kick_diff_mv: differential
let kp = abs(v(INP) - v(INPR))
let kn = abs(v(INN) - v(INNR))
let kd = abs(v(INP) - v(INN) - v(INPR) + v(INNR))
let kpm = vecmax(kp)
let knm = vecmax(kn)
let kick_mv = 1000*(kpm + knm + abs(kpm - knm))/2
let kick_diff_mv = 1000*vecmax(kd)
echo "offset_mv = $&offset_mv"
echo "hyst_mv = $&hyst_mv"
echo "t_decide_ns = $&t_decide_ns"
echo "kick_mv = $&kick_mv"
echo "kick_diff_mv = $&kick_diff_mv"
.endc
.end
