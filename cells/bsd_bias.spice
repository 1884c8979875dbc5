* bsd_bias: VMID, VCAS and VNB bias rails of the output stage
* VMS is the VMID loop's sense input (a gate); the parent joins it to VMID.
* rhigh: 3.24 kohm per um of length at w = 0.5 um (DC run of the kit model, tt).
.subckt bsd_bias VDDH VIO VSS VMID VCAS VNB VMS

* --- VNB = max(VIO, VDDH/3) --------------------------------------------------------------
* VIO -> VNB through two 100 um PMOS in series (about 250 ohm at tt), wells at VNB, the
* higher end when VIO is absent. MPA1's gate sits at gf = t2 - |Vgs(MDF)|: it opens by
* itself once VIO falls under about t2, so VNB stops at the fallback level. With one pass
* gated from VIO, VNB followed a falling VIO down to 1.25-2.0 V and MC saw 4.1-4.9 V.
XMPA1 np gf VIO VNB sg13_hv_pmos w=100u l=0.5u ng=10
* MPA2 blocks the path while VIO is absent (MPA1 alone leaks VNB into VIO there):
* gate ga pulled to VSS by MNGA (W/L 1/20) while VIO is up
XMPA2 VNB ga np VNB sg13_hv_pmos w=100u l=0.5u ng=10
XMNGA ga VIO VSS VSS sg13_hv_nmos w=1u l=20u ng=1
* MPB: opens MPA2 once VIO falls under VNB - |Vth|: ga pulled to VNB. Its source was
* the tap t2, which it dragged down by 1 V while VIO fell.
XMPB ga VIO VNB VNB sg13_hv_pmos w=10u l=0.5u ng=1
* RGA: 5 Mohm, holds MPA2 open (ga = VNB) while VIO is absent
XRGA VNB ga VSS rhigh w=0.5e-6 l=1543e-6
* fallback tap t2 near VDDH/3: RF1, diodes MDN and MDF, RF2 (about 4.5 uA)
* tn = t2 + Vgs(MDN), gf = t2 - |Vgs(MDF)|: the followers' gates. At 1.5 uA the tap
* lagged a 2 us VDDH ramp (gf behind 2.3 pF) and MC saw 5.1 V while VNB caught up.
XRF1 VDDH tn VSS rhigh w=0.5e-6 l=267e-6
XMDN tn tn t2 VSS sg13_hv_nmos w=3u l=1u ng=1
XMDF gf gf t2 t2 sg13_hv_pmos w=3u l=1u ng=1
XRF2 gf VSS VSS rhigh w=0.5e-6 l=108e-6
* gf decoupling, 1 pF: MPA1's gate charge no longer drags gf and t2 down with a falling
* VIO (without it gf fell from 1.9 to 0.2 V and VNB to 1.34 V). None on tn: 1 pF from
* VDDH (a compensated tap) took tn to -0.5 to -0.9 V when VDDH fell.
XCF2 gf VSS cap_cmim w=25.8e-6 l=25.8e-6
* class-AB fallback follower, about sqrt(13/3) x the tap current while VIO is absent:
* MNS sources from VMID into VNB, wide enough to carry VNB's 60 pF up a 2 us VDDH ramp
* (at 4 um VNB lagged t2 by 0.5 V and MC saw 4.2 V); MPF sinks through MPS. Both are
* off while VIO is up (VNB = VIO sits above t2). A sink-only fallback let VNB fall to
* 1.2 V under the n-switch's 8 uA self-bias current.
XMNS VMID tn VNB VSS sg13_hv_nmos w=40u l=1u ng=4
XMPF nf gf VNB VNB sg13_hv_pmos w=1u l=1u ng=1
* MPS: off while VIO is up (gate VIO, source nf <= VIO), on while VIO is absent
XMPS VSS VIO nf nf sg13_hv_pmos w=4u l=0.5u ng=1
* VNB decoupling 60 pF: MN2's gate charge returns into VNB at each turn-off
XCNB VNB VSS cap_cmim w=200e-6 l=200e-6

* --- VMID reference: vr = VDDH - VNB*RT/RB -----------------------------------------------
* branch A: MR diode at VNB, RA = 1.6 Mohm: (VDDH - Vgs(MR) - VNB)/RA, about 2 uA
XRA VDDH g VSS rhigh w=0.5e-6 l=494e-6
XMR g g VNB VSS sg13_hv_nmos w=10u l=2u ng=1
* branch B: MC is MR's replica, so its source u sits at VNB and RB carries VNB/RB.
* RT = 0.984 RB: VMID sits 0-60 mV above VDDH - VIO over the corners, room for the
* ripple under the VDDH - VMID <= VIO + 0.1 V bound.
XRT VDDH vr VSS rhigh w=0.5e-6 l=486e-6
XMC vr g u VSS sg13_hv_nmos w=10u l=2u ng=1
XRB u VSS VSS rhigh w=0.5e-6 l=494e-6
* branch C: the same VNB/RB into the mirror diode MDP, the loop's current reference
* (fed from branch A instead, the loop's currents spread 0.8-2.2 uA over the corners)
* RD (0.5 RB) takes VNB/2 off MC2's drain: with MDP's drain on MC2 it saw 3.6-4.4 V.
XMDP d1 d1 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=2
XRD d1 dc VSS rhigh w=0.5e-6 l=247e-6
XMC2 dc g u2 VSS sg13_hv_nmos w=10u l=2u ng=1
XRB2 u2 VSS VSS rhigh w=0.5e-6 l=494e-6

* --- VMID loop: error pair, integrating node, class-AB followers -------------------------
* tail 6 uA (MDP mirror, six units); MA senses vr, MB senses VMS. The chain's 3 uA and
* the tail's 6 uA slew a at 1 V/us either way: with 1 and 2 uA, VMID lagged a 2 us
* VDDH ramp and VDDH - VMID reached 3.95 V.
XMT1 s d1 VDDH VDDH sg13_hv_pmos w=12u l=2u ng=6
* 200 k degeneration each side: MK's share about 2.4 uS, sets the crossover with CC
* (with 120 k the margin was 51 deg at fs_hot)
XRSA s sa VSS rhigh w=0.5e-6 l=62e-6
XRSB s sb VSS rhigh w=0.5e-6 l=62e-6
XMA da vr sa sa sg13_hv_pmos w=10u l=1u ng=1
XMB db VMS sb sb sg13_hv_pmos w=10u l=1u ng=1
* cascodes at vcp = 0.55 VMID hold the pair's drains near 0.55 VMID + 0.9 V
XMAC ya vcp da da sg13_hv_pmos w=10u l=1u ng=1
XMBC yb vcp db db sg13_hv_pmos w=10u l=1u ng=1
XMDA ya ya VSS VSS sg13_hv_nmos w=2u l=6u ng=1
XMDB yb yb VSS VSS sg13_hv_nmos w=2u l=6u ng=1
* MK: MA's current pulls the chain down; cascode MKC at vcp
XMK k ya VSS VSS sg13_hv_nmos w=2u l=6u ng=1
XMKC b vcp k VSS sg13_hv_nmos w=2u l=1u ng=1
* MT2: three units, half the tail, feeds the chain: balance at MA = MB
XMT2 a d1 VDDH VDDH sg13_hv_pmos w=6u l=2u ng=3
* chain a - m - b: replicas of the followers at 1/5 (same body bias: m sits at VMID)
XDN a a m VSS sg13_hv_nmos w=20u l=1u ng=8
XDP b b m m sg13_hv_pmos w=40u l=1u ng=8
* CC: the loop's dominant pole (a and b move together), 1.33 pF a to VDDH and 0.67 pF b
* to VSS: a follows 2/3 of a VDDH ramp as VMID does; b's share keeps it above VSS when
* VDDH falls (with none, MPO's gate charge took b to -0.38 V; with 3/4 on VDDH, a reached
* -0.31 V). RZ (450 k each) puts a zero near the followers' no-load pole (VMID's 484 pF
* over about 1.3 mS); without it the loop crossed at 90 kHz for 60 deg and VMID took
* 6 us to settle once switching started. With 1.5 pF and 600 k: 58 deg at fs_hot.
XCC1 VDDH za cap_cmim w=29.8e-6 l=29.8e-6
XRZ1 za a VSS rhigh w=0.5e-6 l=139e-6
XCC2 zb VSS cap_cmim w=21.1e-6 l=21.1e-6
XRZ2 b zb VSS rhigh w=0.5e-6 l=139e-6
* followers, 5x the chain (about 15 uA), fingers as wide as the chain's (2.5 and 5 um),
* L = 1 um: with 10 um fingers or L = 0.5 um (DIBL at 3 V against the diodes' 1 V) the
* quiescent came out 2-3x the ratio. MNO sources from VDDH, MPO sinks through MPOC.
XMNO VDDH a VMID VSS sg13_hv_nmos w=100u l=1u ng=40
XMPO c b VMID VMID sg13_hv_pmos w=200u l=1u ng=40
* MPOC at vcq = 0.4 VMID: c about 0.4 VMID + 1 V, within 3.5 V at VMID 5.6 V
XMPOC VSS vcq c c sg13_hv_pmos w=100u l=0.5u ng=10
* cascode gates: 0.55 and 0.4 VMID (1.125 M, 0.375 M, 1.0 M; about 2 uA). At 0.5 VMID
* MA saw 3.53 V with VMID at 2/3 of 8.4 V (VIO absent).
XRV1 VMID vcp VSS rhigh w=0.5e-6 l=347e-6
XRV2 vcp vcq VSS rhigh w=0.5e-6 l=116e-6
XRV3 vcq VSS VSS rhigh w=0.5e-6 l=309e-6
* decoupling VMID-VDDH 4 x 76 pF = 304 pF (>= 300 pF), VMID-VSS 2 x 90 pF.
* The split (0.63 to VDDH) holds VMID near 2/3 of VDDH through a ramp of VDDH with the
* loop off; with all of it to VDDH, VMID fell to -0.8 V when VDDH fell with VIO absent,
* and at 2/3 exactly it still reached -0.30 V at fs_hot.
XCM1 VDDH VMID cap_cmim w=225e-6 l=225e-6
XCM2 VDDH VMID cap_cmim w=225e-6 l=225e-6
XCM3 VDDH VMID cap_cmim w=225e-6 l=225e-6
XCM4 VDDH VMID cap_cmim w=225e-6 l=225e-6
XCM5 VMID VSS cap_cmim w=245e-6 l=245e-6
XCM6 VMID VSS cap_cmim w=245e-6 l=245e-6

* --- VCAS = (VDDH + VMID)/2 --------------------------------------------------------------
* 2 x 800 k, 2 uA; 5 pF to VDDH and 5 pF to VMID: a compensated divider through a ramp
XRC1 VDDH VCAS VSS rhigh w=0.5e-6 l=247e-6
XRC2 VCAS VMID VSS rhigh w=0.5e-6 l=247e-6
XCCAS1 VDDH VCAS cap_cmim w=58e-6 l=58e-6
XCCAS2 VCAS VMID cap_cmim w=58e-6 l=58e-6

* --- estimated wire loads (block not drawn) ----------------------------------------------
cw_d1 d1 VSS 5f
cw_dc dc VSS 3f
cw_g g VSS 5f
cw_vr vr VSS 5f
cw_s s VSS 3f
cw_da da VSS 3f
cw_db db VSS 3f
cw_ya ya VSS 3f
cw_yb yb VSS 3f
cw_k k VSS 2f
cw_a a VSS 10f
cw_za za VSS 3f
cw_zb zb VSS 3f
cw_sa sa VSS 2f
cw_sb sb VSS 2f
cw_b b VSS 10f
cw_m m VSS 5f
cw_c c VSS 10f
cw_vcp vcp VSS 5f
cw_vcq vcq VSS 5f
cw_tn tn VSS 3f
cw_t2 t2 VSS 5f
cw_gf gf VSS 3f
cw_nf nf VSS 2f
cw_ga ga VSS 3f
cw_np np VSS 5f
cw_u u VSS 3f
cw_u2 u2 VSS 3f
.ends bsd_bias
