BedsideStackDriver duty: bsd_duty settling, ripple and strobe error at 4 MHz
.param x=0.005                        $ duty 50.5%
.param tper=250n                      $ 4 MHz; strobes at 125 ns + k*tper
* tdrv: the driver's CLK-to-OUT delay less the comparator's own
.param tdrv=21n
.param dtr=4n                         $ 8 trim steps, the second bit
.param trel=3u                        $ reset release
.param tstep=11u                      $ trim step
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

* OUT: 0/VDDH, 0.5 ns edges, duty 50% + x between the 50% points
VOUT out_m 0 PULSE(0 {vddh} {125n + tdrv} 0.5n 0.5n {thi} {tper})
* trim step: from tstep on, OUT is held low for dtr after each rising edge of VOUT
VTR  out_s out_m PULSE(0 {-vddh} {tstep + 125n + tdrv} 0.5n 0.5n {dtr - 0.5n} {tper})
ROUT out_s OUT 6                      $ like the switches

* RST_N: low until trel, through 100 ohm
VRST rst_s 0 PWL(0 0 {trel} 0 {trel + 0.5n} {vdd})
RRST rst_s RST_N 100

* scale references for the figures
VA3 a3n 0 {vddh/3}
VXX xn 0 {x}

XD OUT VDDH 0 RST_N SENSE REF VDD VIO bsd_duty
* its load: the comparator with its clock held low (in the whole circuit it strobes once a bit)
XC SENSE REF 0 DEC VDD VIO 0 bsd_comp
CWS SENSE 0 20f
CWR REF 0 20f

* the chains start at their averages and run 3 us (about 4 slow time constants) in reset;
* the tied SENSE = REF sits between the two means
.ic v(xd.s1)={(0.5+x)*vddh/3} v(xd.r1)={vddh/6} v(SENSE)={(1+x)*vddh/6} v(REF)={(1+x)*vddh/6}
.ic v(xd.s_a1)={(0.5+x)*vddh*14/15} v(xd.s_a2)={(0.5+x)*vddh*13/15} v(xd.s_a3)={(0.5+x)*vddh*12/15} v(xd.s_a4)={(0.5+x)*vddh*11/15}
.ic v(xd.s_a5)={(0.5+x)*vddh*10/15} v(xd.s_a6)={(0.5+x)*vddh*9/15} v(xd.s_a7)={(0.5+x)*vddh*8/15} v(xd.s_a8)={(0.5+x)*vddh*7/15}
.ic v(xd.s_a9)={(0.5+x)*vddh*6/15} v(xd.s_b1)={(0.5+x)*vddh*4/15} v(xd.s_b2)={(0.5+x)*vddh*3/15} v(xd.s_b3)={(0.5+x)*vddh*2/15}
.ic v(xd.s_b4)={(0.5+x)*vddh*1/15} v(xd.s_c1)={(0.5+x)*vddh/3} v(xd.s_c2)={(0.5+x)*vddh/3} v(xd.s_c3)={(0.5+x)*vddh/3}

.control
save v(SENSE) v(REF) i(VHS) i(VOUT) v(a3n) v(xn)
tran 0.25n 18u
* strobe samples on a 0.25 ns grid: index 501 + 1000*k is 125.25 ns + k*250 ns
linearize v(SENSE) v(REF) i(VHS) i(VOUT) v(a3n) v(xn)
let a3 = v(a3n)[0]
let xx = v(xn)[0]
let d = v(SENSE) - v(REF)
let ns = 71
let dk = vector(ns)
let dkp = vector(ns)
let dkm = vector(ns)
let k = 0
while k lt ns
  let dk[k] = d[501 + 1000*k]
  let dkp[k] = d[505 + 1000*k]
  let dkm[k] = d[497 + 1000*k]
  let k = k + 1
end
* before the trim step: strobes k = 36..43 (9.125-10.875 us); first strobe after the release k = 12
let dfin = mean(dk[36,43])
* settle_us: release to the strobe from which SENSE-REF stays within 0.05% of VDDH/3
* (1/4 LSB of a 0.2% trim step) of dfin; settle40_us: within dfin/40 (10 steps to 1/4 step)
let thr = 0.0005*a3
let klast = 11
let klast40 = 11
let k = 12
while k lt 44
  if abs(dk[k] - dfin) gt thr
    let klast = k
  end
  if abs(dk[k] - dfin) gt abs(dfin)/40
    let klast40 = k
  end
  let k = k + 1
end
let settle_us = (125.25n + (klast + 1)*250n - 3u)*1e6
let settle40_us = (125.25n + (klast40 + 1)*250n - 3u)*1e6
* strobe error in % duty, less x; its slope per ns of strobe delay
let strobe_err_pct = 100*(dfin/a3 - xx)
let strobe_slope_pct_ns = 100*mean(dkp[36,43] - dkm[36,43])/(2*a3)
* SENSE-REF at the first strobe after the release
let diff0_pct = 100*dk[12]/a3
* after the trim step: the first strobe with the new edge is k = 44 (11.125 us); final value
* from the last 8 strobes
let dend = mean(dk[ns-8,ns-1])
let dstep = abs(dend - dfin)
let k4 = 43
let k8 = 43
let k16 = 43
let k32 = 43
let k = 44
while k lt ns
  let ee = abs(dk[k] - dend)
  if ee gt dstep/4
    let k4 = k
  end
  if ee gt dstep/8
    let k8 = k
  end
  if ee gt dstep/16
    let k16 = k
  end
  if ee gt dstep/32
    let k32 = k
  end
  let k = k + 1
end
* stepN_us: trim step to the strobe from which SENSE-REF stays within 1/N of the step of dend
let step4_us = (125.25n + (k4 + 1)*250n - 11u)*1e6
let step8_us = (125.25n + (k8 + 1)*250n - 11u)*1e6
let step16_us = (125.25n + (k16 + 1)*250n - 11u)*1e6
let step32_us = (125.25n + (k32 + 1)*250n - 11u)*1e6
* ripple: SENSE peak-to-peak, 10-11 us, % of VDDH/3
let s = v(SENSE)
let sl = s[40000,44000]
let ripple_pct = 100*(vecmax(sl) - vecmin(sl))/a3
* iq: mean current from VDDH and OUT, 7-11 us
let ih = i(VHS)
let io = i(VOUT)
let iq_ua = -1e6*(mean(ih[28000,44000]) + mean(io[28000,44000]))
echo "settle_us = $&settle_us"
echo "settle40_us = $&settle40_us"
echo "ripple_pct = $&ripple_pct"
echo "strobe_err_pct = $&strobe_err_pct"
echo "strobe_slope_pct_ns = $&strobe_slope_pct_ns"
echo "step4_us = $&step4_us"
echo "step8_us = $&step8_us"
echo "step16_us = $&step16_us"
echo "step32_us = $&step32_us"
echo "iq_ua = $&iq_ua"
echo "diff0_pct = $&diff0_pct"
.endc
.end
