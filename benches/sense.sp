* sense: bsd_duty and bsd_comp together at 4 MHz, duty 50.4% and 49.6%
* Two sensor-comparator pairs on the same supplies: OUT_HI at 50.4%, OUT_LO at 49.6%, each a
* 0/VDDH square wave through 6 ohm, rising on CLK's rising edges (125 ns + k*250 ns).
* RST_N released at 1 us; the comparators strobe on every CLK rising edge (kickback every
* period). Figures: dec_hi, dec_lo = DEC (1/0) at 7.2 us, after the strobe at 7.125 us, i.e.
* 24 CLK periods after the release; they must read 1 and 0. diff_hi_mv, diff_lo_mv:
* SENSE-REF at that strobe (expected +-0.4% of VDDH/3 = +-10.4 mV at tt).

.param tper=250n
.param thi_hi={0.004*tper + tper/2 - 0.5n}
.param thi_lo={-0.004*tper + tper/2 - 0.5n}

VDDS vdd_s 0 {vdd}
RDD  vdd_s VDD 0.2
CDD  VDD 0 100n
VIOS vio_s 0 {vio}
RIO  vio_s VIO 0.2
CIO  VIO 0 100n
VHS  vh_s 0 {vddh}
RHS  vh_s VDDH 0.2
CHS  VDDH 0 100n

VOH oh_s 0 PULSE(0 {vddh} 125n 0.5n 0.5n {thi_hi} {tper})
ROH oh_s OUT_HI 6
VOL ol_s 0 PULSE(0 {vddh} 125n 0.5n 0.5n {thi_lo} {tper})
ROL ol_s OUT_LO 6

VCK ck_s 0 PULSE(0 {vdd} 125n 0.5n 0.5n 124.5n {tper})
RCK ck_s CLK 100
VRST rst_s 0 PWL(0 0 1u 0 1.0005u {vdd})
RRST rst_s RST_N 100

XDH OUT_HI VDDH 0 RST_N SENSE_HI REF_HI VDD VIO bsd_duty
XCH SENSE_HI REF_HI CLK DEC_HI VDD VIO 0 bsd_comp
XDL OUT_LO VDDH 0 RST_N SENSE_LO REF_LO VDD VIO bsd_duty
XCL SENSE_LO REF_LO CLK DEC_LO VDD VIO 0 bsd_comp

* long reset: filter nodes start at VDDH/6
.ic v(xdh.s1)={vddh/6} v(xdh.r1)={vddh/6} v(SENSE_HI)={vddh/6} v(REF_HI)={vddh/6}
.ic v(xdl.s1)={vddh/6} v(xdl.r1)={vddh/6} v(SENSE_LO)={vddh/6} v(REF_LO)={vddh/6}

.control
save v(DEC_HI) v(DEC_LO) v(VDD) v(SENSE_HI) v(REF_HI) v(SENSE_LO) v(REF_LO)
tran 0.1n 7.2u
let half = v(VDD)[0]/2
meas tran vhi find v(DEC_HI) at=7.2u
meas tran vlo find v(DEC_LO) at=7.2u
let dh = v(SENSE_HI) - v(REF_HI)
let dl = v(SENSE_LO) - v(REF_LO)
meas tran dhv find dh at=7.125u
meas tran dlv find dl at=7.125u
let diff_hi_mv = 1000*dhv
let diff_lo_mv = 1000*dlv
let dec_hi = vhi gt half
let dec_lo = vlo gt half
echo "dec_hi = $&dec_hi"
echo "dec_lo = $&dec_lo"
echo "diff_hi_mv = $&diff_hi_mv"
echo "diff_lo_mv = $&diff_lo_mv"
.endc
.end
