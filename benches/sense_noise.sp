BedsideStackDriver sense_noise: bsd_duty output noise, SENSE-REF
VDDS VDD 0 {vdd}
VIOS VIO 0 {vio}
VHS  vh_s 0 {vddh}
RHS  vh_s VDDH 0.2
CHS  VDDH 0 100n
VOUT out_s 0 DC {vddh/2} AC 0         $ OUT at VDDH/2, 6 ohm
ROUT out_s OUT 6
VRST RST_N 0 DC {vdd}
XD OUT VDDH 0 RST_N SENSE REF VDD VIO bsd_duty
* comparator load, clock low
XC SENSE REF 0 DEC VDD VIO 0 bsd_comp
CWS SENSE 0 20f
CWR REF 0 20f
.nodeset v(xc.q)={vdd} v(xc.qb)=0     $ latch in one state

.control
set sqrnoise
op
let t1 = v(REF)
set vr = "$&t1"
* An estimate: ngspice has no periodic noise analysis, so the switching of OUT and the
* comparator's clocked noise are not in it.
noise v(SENSE,REF) VOUT dec 20 1k 1g
setplot noise1
* spot noise at 1 kHz
let sp = onoise_spectrum[0]
set spv = "$&sp"
setplot noise2
* rms over 1 kHz to 1 GHz, in uV and in % duty
let noise_uv = 1e6*sqrt(onoise_total)
let noise_pct = 50*sqrt(onoise_total)/$vr
let spot_nv = 1e9*sqrt($spv)
echo "noise_uv = $&noise_uv"
echo "noise_pct = $&noise_pct"
echo "spot_nv = $&spot_nv"
.endc
.end
