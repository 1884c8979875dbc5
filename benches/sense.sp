BedsideStackDriver sense: static decision point of bsd_duty and bsd_comp
* supplies through 0.2 ohm, board decoupling
VDDS vdd_s 0 {vdd}
RDD  vdd_s VDD 0.2
CDD  VDD 0 100n
VIOS vio_s 0 {vio}
RIO  vio_s VIO 0.2
CIO  VIO 0 100n
VHS  vh_s 0 {vddh}
RHS  vh_s VDDH 0.2
CHS  VDDH 0 100n

* OUT at DC: no ripple in the filter
VOUT out_s 0 DC {vddh/2}
ROUT out_s OUT 6                      $ like the switches

* one strobe: CLK rises at 20 ns with a 0.5 ns edge through 100 ohm; DEC read at 55 ns
VCK ck_s 0 PULSE(0 {vdd} 20n 0.5n 0.5n 60n 200n)
RCK ck_s CLK 100
VRST rst_s 0 DC {vdd}                 $ tie switch open
RRST rst_s RST_N 100

XD OUT VDDH 0 RST_N SENSE REF VDD VIO bsd_duty
XC SENSE REF CLK DEC VDD VIO 0 bsd_comp
* wire loads between the blocks, as in bsd_top
CWS SENSE 0 20f
CWR REF 0 20f
* the output latch holds a state between decisions: every transient starts it in one (an
* operating point left it mid-rail at one seed, and its start stopped the run)
.ic v(xc.q)={vdd} v(xc.qb)=0

.control
* dividers' ratio from the operating point at OUT = VDDH/2
op
let t1 = v(VDDH)
set vh = "$&t1"
let t1 = v(SENSE)
set vs0 = "$&t1"
let t1 = v(REF)
set vr0 = "$&t1"
let t1 = v(VDD)
set vdh = "$&t1"
* 12-step binary search: set OUT, one strobe with a real CLK edge, read DEC
* search over OUT/VDDH - 0.5 in [-2%, +2%]; loop state in variables (vectors die with a plot)
set lo = -0.02
set hi = 0.02
let k = 0
set kk = 0
while $kk lt 12
  let mid = ($lo + $hi)/2
  set md = "$&mid"
  let vo = $vh*(0.5 + mid)
  alter vout dc = $&vo
  tran 0.1n 55n
  let dv = v(DEC)[length(v(DEC)) - 1]
  if dv gt $vdh/2
    set hi = $md
  else
    set lo = $md
  end
  let k = $kk + 1
  set kk = "$&k"
end
* flip point: the last interval's middle; SENSE-REF there from an operating point
let mid = ($lo + $hi)/2
let vo = $vh*(0.5 + mid)
alter vout dc = $&vo
op
let vfl = v(SENSE) - v(REF)
* decision point: OUT/VDDH at the flip less 50%, in % duty, signed
let dpoint_pct = 100*(v(OUT)/v(VDDH) - 0.5)
let dpoint_abs_pct = abs(dpoint_pct)
* dividers alone: REF against SENSE at OUT = VDDH/2, in % duty
let div_pct = 50*($vr0 - $vs0)/$vs0
* comparator offset with its kickback: SENSE-REF at the flip
* div_pct + comp_pct restates dpoint_pct
let comp_mv = 1000*vfl
let comp_pct = 50*vfl/$vs0
echo "dpoint_pct = $&dpoint_pct"
echo "dpoint_abs_pct = $&dpoint_abs_pct"
echo "div_pct = $&div_pct"
echo "comp_mv = $&comp_mv"
echo "comp_pct = $&comp_pct"
.endc
.end
