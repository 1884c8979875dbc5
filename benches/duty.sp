* duty: bsd_duty settling after reset, ripple, strobe error and VDDH current at 4 MHz
* OUT: 0/VDDH square wave through 6 ohm (like the switches), 4 MHz, duty 50.5% (x = 0.5%),
* rising edges at 125 ns + k*250 ns, the instants where the comparator strobes (CLK rising).
* RST_N (core level) is released at 1 us; the filter nodes start near their periodic state.
* Figures:
*  settle_us      time after the release until SENSE-REF at every later strobe is within
*                 0.05% of VDDH/3 (1/4 LSB of a 0.2% trim step) of its final value
*  ripple_pct     peak-to-peak of SENSE over the last 4 periods, % of VDDH/3
*  strobe_err_pct SENSE-REF at the strobes (mean of the last 8), in % duty, minus x
*  iq_ua          mean current drawn from VDDH and from OUT by the block, last 4 us
*  diff0_pct      SENSE-REF at the first strobe after the release, in % duty

.param x=0.005
.param tper=250n
.param thi={x*tper + tper/2 - 0.5n}

VDDS vdd_s 0 {vdd}
RDD  vdd_s VDD 0.2
CDD  VDD 0 100n
VIOS vio_s 0 {vio}
RIO  vio_s VIO 0.2
CIO  VIO 0 100n
VHS  vh_s 0 {vddh}
RHS  vh_s VDDH 0.2
CHS  VDDH 0 100n

* OUT through 6 ohm; 0.5 ns edges, duty 50% + x between the 50% points
VOUT out_s 0 PULSE(0 {vddh} 125n 0.5n 0.5n {thi} {tper})
ROUT out_s OUT 6

* RST_N: low until 1 us, through 100 ohm
VRST rst_s 0 PWL(0 0 1u 0 1.0005u {vdd})
RRST rst_s RST_N 100

* scale references for the figures
VA3 a3n 0 {vddh/3}
VXX xn 0 {x}

XD OUT VDDH 0 RST_N SENSE REF VDD VIO bsd_duty
* its load: the comparator with its clock held low (in the whole circuit it strobes once a bit)
XC SENSE REF 0 DEC VDD VIO 0 bsd_comp
CWS SENSE 0 20f
CWR REF 0 20f

* long reset: the chains start near their periodic state. OUT's divider nodes at their mean
* ((0.5+x)*VDDH*(15-k)/15 after k units), S1 at the top of its triangle (OUT has just fallen at
* t = 0; pk-pk 7.1% of VDDH/3 for tau1 = 0.88 us), the tied SENSE = REF between the two means.
.param s1ic={(0.5+x+0.0355)*vddh/3}
.ic v(xd.s1)={s1ic} v(xd.r1)={vddh/6} v(SENSE)={(1+x)*vddh/6} v(REF)={(1+x)*vddh/6}
.ic v(xd.s_a1)={(0.5+x)*vddh*14/15} v(xd.s_a2)={(0.5+x)*vddh*13/15} v(xd.s_a3)={(0.5+x)*vddh*12/15} v(xd.s_a4)={(0.5+x)*vddh*11/15}
.ic v(xd.s_a5)={(0.5+x)*vddh*10/15} v(xd.s_a6)={(0.5+x)*vddh*9/15} v(xd.s_a7)={(0.5+x)*vddh*8/15} v(xd.s_a8)={(0.5+x)*vddh*7/15}
.ic v(xd.s_a9)={(0.5+x)*vddh*6/15} v(xd.s_b1)={(0.5+x)*vddh*4/15} v(xd.s_b2)={(0.5+x)*vddh*3/15} v(xd.s_b3)={(0.5+x)*vddh*2/15}
.ic v(xd.s_b4)={(0.5+x)*vddh*1/15} v(xd.s_c1)={(0.5+x)*vddh/3} v(xd.s_c2)={(0.5+x)*vddh/3} v(xd.s_c3)={(0.5+x)*vddh/3}

.control
save v(SENSE) v(REF) i(VHS) i(VOUT) v(a3n) v(xn)
tran 0.25n 17u
* strobe samples on a 0.25 ns grid: index 501 + 1000*k is 125.25 ns + k*250 ns
linearize v(SENSE) v(REF) i(VHS) i(VOUT) v(a3n) v(xn)
let a3 = v(a3n)[0]
let xx = v(xn)[0]
let d = v(SENSE) - v(REF)
let ns = 67
let dk = vector(ns)
let k = 0
while k lt ns
  let dk[k] = d[501 + 1000*k]
  let k = k + 1
end
* final value: mean of the last 8 strobes
let dfin = mean(dk[ns-8,ns-1])
let thr = 0.0005*a3
* first strobe after the release is k = 4 (1.125 us); find the last one outside thr
let klast = 3
let k = 4
while k lt ns
  if abs(dk[k] - dfin) gt thr
    let klast = k
  end
  let k = k + 1
end
let settle_us = (125.25n + (klast + 1)*250n - 1u)*1e6
let strobe_err_pct = 100*(dfin/a3 - xx)
let diff0_pct = 100*dk[4]/a3
* ripple of SENSE over the last 4 periods (16 us .. 17 us)
let s = v(SENSE)
let sl = s[64000,68000]
let ripple_pct = 100*(vecmax(sl) - vecmin(sl))/a3
* current from VDDH and from OUT, mean over 13 us .. 17 us
let ih = i(VHS)
let io = i(VOUT)
let iq_ua = -1e6*(mean(ih[52000,68000]) + mean(io[52000,68000]))
echo "settle_us = $&settle_us"
echo "ripple_pct = $&ripple_pct"
echo "strobe_err_pct = $&strobe_err_pct"
echo "iq_ua = $&iq_ua"
echo "diff0_pct = $&diff0_pct"
.endc
.end
