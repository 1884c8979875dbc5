* bsd_bias: fixed biases of the output stage.
*   VNB  = max(VIO, VDDH/3): VIO through the pass PMOS MPA; with VIO absent MPA opens and the
*          PMOS follower MPF (enabled by MPS, whose gate is VIO) holds VNB near VDDH/3.
*   VMID = VDDH - VNB, i.e. VDDH-VIO, and 2*VDDH/3 with VIO absent:
*          reference GP = VDDH - |Vgs(MDP)| - VNB*RT/RB (RT = 0.99 RB, matched rhigh): RB carries
*          VNB/RB because MC's source U sits at VNB (MR is MC's replica, its source at VNB);
*          output stage: M1 (replica of MDP, same current density) puts VMID at
*          GP + |Vgs| = VDDH - VNB; any current into VMID raises M1's Vsg and current, node y
*          rises and the sink MO/MOC takes it (output resistance about 1/(gm1*RY*gmo)).
*          RPU supplies the quiescent current; 304 pF to VDDH carries each edge's charge.
*          It sinks (MP1's gate charge) far more than it sources (RPU, 15 uA): not class AB.
* Bias runs (benches/bias.sp): VMID - (VDDH-VIO) = +17 mV tt, +9 ff_cold, -21 fs_hot; shift
* with 0.5 mA sunk 29 mV tt, 42 mV fs_hot; quiescent 32.8 uA tt, 53 uA fs_hot; VIO absent:
* VNB 2.57 V, VMID 5.23 V at tt.
*   VCAS = (VDDH + VMID)/2 = VDDH - VIO/2, divider decoupled to VDDH.
* Ports: VDDH VIO VSS VMID VCAS VNB
* Currents (design, tt): RPU 15 uA (M1 6, sink 7, vc divider 2), references 2 x 2 uA,
* dividers 1.7 + 2 uA, RNB 4.5 uA, VNB pull-up 0.7 uA: about 28 uA (33 uA in the bias run,
* which counts VIO's and VDDH's currents by magnitude).
* rhigh: 3.24 kohm per um of length at w = 0.5 um (DC run of the kit model, tt).
.subckt bsd_bias VDDH VIO VSS VMID VCAS VNB

* --- VNB ----------------------------------------------------------------------------------
* RNB: 1 Mohm from VDDH, 4.5 uA into VNB (into VIO through MPA while VIO is up). With VIO
* absent it is VNB's only source besides branch A: without it VNB followed VIO down to
* 1-2 V and stayed there (bias run, 60 pF on VNB).
XRNB VDDH VNB VSS rhigh w=0.5e-6 l=309e-6
* MPA: VIO -> VNB while VIO is up (gate pulled to VSS by MNGA); 50 um, about 120 ohm (VNB
* 3.20-3.40 V over a 10 MHz period at tt, stage run). Well at VNB, the higher end when VIO
* is absent.
XMPA VNB ga VIO VNB sg13_hv_pmos w=50u l=0.5u ng=5
* MNGA: weak pull-down of ga (W/L 1/20) while VIO is up
XMNGA ga VIO VSS VSS sg13_hv_nmos w=1u l=20u ng=1
* MPB: opens MPA once VIO falls under t2 - |Vth| (about 2 V): ga is pulled to the VDDH/3 tap
* t2, overriding MNGA. With MNGA alone (or MPB's source at VNB, which follows VIO through
* MPA), MPA stayed on while VIO fell to 0.8 V: VNB followed VIO down to 0.6 V and MC saw
* 5.6-5.8 V (bias run, VIO dropped at 8.4 V).
XMPB ga VIO t2 t2 sg13_hv_pmos w=10u l=0.5u ng=1
* RGA: 5 Mohm, holds MPA open (ga = VNB) when VIO is absent; 0.7 uA while VIO is up
XRGA VNB ga VSS rhigh w=0.5e-6 l=1543e-6
* fallback tap: t2 = VDDH - RF1*(VDDH-|Vgs(MDF)|)/(RF1+RF2) = VDDH/3 at |Vgs| = 1 V,
* gf = t2 - |Vgs(MDF)|; RF1 = 3 Mohm, RF2 = 0.9 Mohm (1.7 uA)
XRF1 VDDH t2 VSS rhigh w=0.5e-6 l=926e-6
XMDF gf gf t2 t2 sg13_hv_pmos w=1u l=1u ng=1
XRF2 gf VSS VSS rhigh w=0.5e-6 l=278e-6
* MPF: 4x MDF, sinks what flows into VNB while VIO is absent (VNB about VDDH/3)
XMPF nf gf VNB VNB sg13_hv_pmos w=4u l=1u ng=1
* MPS: off while VIO is up (gate VIO, source nf <= VIO), on while VIO is absent
XMPS VSS VIO nf nf sg13_hv_pmos w=4u l=0.5u ng=1
* VNB decoupling, 60 pF: MN2's gate charge (3.4 pF x 2.5 V) returns into VNB at each
* turn-off of the n-switch; with 20 pF VNB jumped to 3.69 V at ff_cold (stage run)
XCNB VNB VSS cap_cmim w=200e-6 l=200e-6

* --- VMID reference -----------------------------------------------------------------------
* branch A: MR diode at VNB, RA = 1.7 Mohm: (VDDH-VNB-Vgs)/RA = 2 uA, equal to branch B
XRA VDDH g VSS rhigh w=0.5e-6 l=525e-6
XMR g g VNB VSS sg13_hv_nmos w=10u l=2u ng=1
* branch B: MDP diode from VDDH, RT = 0.99 RB (RB = 1.6 Mohm, same unit), MC's source U = VNB.
* RT 1% short lifts VMID by 33 mV: with RT = RB, VMID sat 8-40 mV under VDDH-VIO (bias runs)
* and the p-side on-gates saw 3.51 V at ff_cold (stage run).
XMDP d1 d1 VDDH VDDH sg13_hv_pmos w=10u l=1u ng=1
XRT d1 gp VSS rhigh w=0.5e-6 l=489e-6
XMC gp g u VSS sg13_hv_nmos w=10u l=2u ng=1
XRB u VSS VSS rhigh w=0.5e-6 l=494e-6

* --- VMID output: follower with a shunt sink ----------------------------------------------
* M1: replica of MDP at the same current density (3x W, about 3x current: 6 uA), well at its
* source VMID (no body effect): VMID = GP + |Vgs(M1)|. Any current into VMID raises M1's Vsg;
* M1's current into RY raises y and the sink MO/MOC takes the current. RY (not a current
* source) keeps y proportional, so VMID (304 pF) is the loop's only slow pole. With a current
* source there (2-6 uA) y slewed, the sink overshot and VMID swung 4.3-4.75 V (stage run).
XM1 y1 gp VMID VMID sg13_hv_pmos w=30u l=1u ng=3
* M1C: cascode, gate at vc2 = 0.5 VMID: splits VMID between M1 (about 1.3-2 V) and itself
* (<= 3.1 V); with its gate at 0.65 VMID it saw 3.64 V at sf_cold (stage run)
XM1C y vc2 y1 y1 sg13_hv_pmos w=10u l=1u ng=1
* RY: 133 k, y = 0.7 V at 5.3 uA (MO's Vgs at its 7 uA quiescent)
XRY y VSS VSS rhigh w=0.5e-6 l=41e-6
* sink: MOC (gate vc = 0.75 VMID) over MO (gate y), 80 um each: the wider MO, the less y
* (and VMID) moves from 7 uA to 0.5 mA; at 40 um the shift reached 51 mV at fs_hot (bias run)
XMOC VMID vc mo VSS sg13_hv_nmos w=80u l=0.6u ng=8
XMO mo y VSS VSS sg13_hv_nmos w=80u l=0.6u ng=8
* vc = 0.75 VMID, vc2 = 0.5 VMID (625 k, 625 k, 1.25 M; 1.8 uA). With vc at 0.65 VMID,
* MOC saw 3.58 V drain-source at sf_cold (stage run): its source sits 1.7 V under its gate.
XRV1 VMID vc VSS rhigh w=0.5e-6 l=193e-6
XRV2 vc vc2 VSS rhigh w=0.5e-6 l=193e-6
XRV3 vc2 VSS VSS rhigh w=0.5e-6 l=386e-6
* RPU: 220 k from VDDH, (VDDH-VMID)/RPU = 15 uA quiescent (M1 6, dividers 2, sink 7); VMID
* only ever needs to sink on average (MP1's gate charge)
XRPU VDDH VMID VSS rhigh w=0.5e-6 l=68e-6
* decoupling VMID-VDDH, 4 x 76 pF = 304 pF (>= 300 pF, D8)
XCM1 VDDH VMID cap_cmim w=225e-6 l=225e-6
XCM2 VDDH VMID cap_cmim w=225e-6 l=225e-6
XCM3 VDDH VMID cap_cmim w=225e-6 l=225e-6
XCM4 VDDH VMID cap_cmim w=225e-6 l=225e-6

* --- VCAS -------------------------------------------------------------------------------
* 2 x 800 k between VDDH and VMID: 2 uA. 10 pF of decoupling, split 5 pF to VDDH and 5 pF to
* VMID (a compensated divider, R1*C1 = R2*C2): VCAS stays at (VDDH+VMID)/2 through a supply
* ramp. With all 10 pF on VDDH it followed the ramp to 7.26 V against 6.0 V and settled over
* tau = 4 us: the upper latch's static path (XSA2/XSB2) saw 3.7-3.8 V (startup bench).
XRC1 VDDH VCAS VSS rhigh w=0.5e-6 l=247e-6
XRC2 VCAS VMID VSS rhigh w=0.5e-6 l=247e-6
XCCAS1 VDDH VCAS cap_cmim w=58e-6 l=58e-6
XCCAS2 VCAS VMID cap_cmim w=58e-6 l=58e-6
.ends bsd_bias
