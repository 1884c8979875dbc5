* bsd_bias: VMID, VCAS and VNB bias rails of the output stage
* VMS is the VMID loop's sense input (a gate); the parent joins it to VMID.
.subckt bsd_bias VDDH VIO VSS VMID VCAS VNB VMS
* junction areas of every device: computed by the kit's model from w, l and ng

* vnb = max(VIO, VDDH/3)
* VIO to VNB through two PMOS in series, wells at VNB, the higher end when VIO is absent.
* Hazard: a pass gated from VIO lets VNB follow a falling VIO. MPA1's gate sits at
* gf = t2 - |Vgs(MDF)|, so it opens by itself once VIO falls under t2 and VNB stops at the
* fallback level (doc/failures.md, VNB followed a falling VIO down to 1.25 V).
XMPA1 np gf VIO VNB sg13_hv_pmos w=100u l=0.5u ng=10    $ pass, about 250 ohm with MPA2
XMPA2 VNB ga np VNB sg13_hv_pmos w=100u l=0.5u ng=10    $ blocks VNB to VIO, VIO absent
XMNGA ga VIO VSS VSS sg13_hv_nmos w=1u l=20u ng=1       $ weak ga pull-down, W/L 1/20
XMPB ga VIO VNB VNB sg13_hv_pmos w=10u l=0.5u ng=1      $ opens MPA2; source VNB, not t2
XRGA VNB ga VSS rhigh w=0.5e-6 l=1543e-6                $ 5 Mohm: holds MPA2 open
* fallback tap t2 near VDDH/3, about 4.5 uA: tn = t2 + Vgs(MDN), gf = t2 - |Vgs(MDF)|
XRF1 VDDH tn VSS rhigh w=0.5e-6 l=267e-6                $ 865 k: tap follows a 2 us ramp
XMDN tn tn t2 VSS sg13_hv_nmos w=3u l=1u ng=1           $ n diode: MNS gate level
XMDF gf gf t2 t2 sg13_hv_pmos w=3u l=1u ng=1            $ p diode: MPF, MPA1 gate level
XRF2 gf VSS VSS rhigh w=0.5e-6 l=108e-6                 $ 350 k: t2 near VDDH/3
* Hazard: no capacitor on tn; from VDDH (a compensated tap) it took tn below VSS when VDDH fell.
XCF2 gf VSS cap_cmim w=25.8e-6 l=25.8e-6                $ 1 pF: against MPA1 gate charge
* class-AB fallback follower, about sqrt(13/3) x the tap current while VIO is absent, off
* while VIO is up (VNB = VIO sits above t2). It must source as well as sink: the n-switch's
* self-bias current pulls VNB down (doc/failures.md, Open: start-up stress 6.06 V).
XMNS VMID tn VNB VSS sg13_hv_nmos w=40u l=1u ng=4       $ sources 60 pF up a 2 us ramp
XMPF nf gf VNB VNB sg13_hv_pmos w=1u l=1u ng=1          $ sink follower, gate gf
XMPS VSS VIO nf nf sg13_hv_pmos w=4u l=0.5u ng=1        $ sink on only while VIO absent
XCNB VNB VSS cap_cmim w=200e-6 l=200e-6                 $ 60 pF: MN2 gate charge

* vmid reference: vr = VDDH - VNB*RT/RB
XRA VDDH g VSS rhigh w=0.5e-6 l=494e-6                  $ 1.6 Mohm: branch A, about 2 uA
XMR g g VNB VSS sg13_hv_nmos w=10u l=2u ng=1            $ diode at VNB
* RT = 0.984 RB puts VMID just above VDDH - VIO, with room for the ripple under the
* VDDH - VMID <= VIO + 0.1 V bound (doc/failures.md, VMID 8-40 mV under VDDH-VIO).
XRT VDDH vr VSS rhigh w=0.5e-6 l=486e-6                 $ 1.575 Mohm: 0.984 RB
XMC vr g u VSS sg13_hv_nmos w=10u l=2u ng=1             $ MR replica: u at VNB
XRB u VSS VSS rhigh w=0.5e-6 l=494e-6                   $ 1.6 Mohm: VNB/RB in branch B
* branch C: the same VNB/RB into MDP, the loop's current reference (not branch A: the
* loop's currents spread over the corners)
XMDP d1 d1 VDDH VDDH sg13_hv_pmos w=4u l=2u ng=2        $ mirror diode, two units
XRD d1 dc VSS rhigh w=0.5e-6 l=247e-6                   $ 800 k = 0.5 RB: off MC2's drain
XMC2 dc g u2 VSS sg13_hv_nmos w=10u l=2u ng=1           $ MR replica
XRB2 u2 VSS VSS rhigh w=0.5e-6 l=494e-6                 $ 1.6 Mohm, as RB

* vmid loop: error pair, integrating node, class-AB followers
XMT1 s d1 VDDH VDDH sg13_hv_pmos w=12u l=2u ng=6        $ tail 6 uA: a slews 1 V/us
XRSA s sa VSS rhigh w=0.5e-6 l=62e-6                    $ 200 k degeneration: crossover
XRSB s sb VSS rhigh w=0.5e-6 l=62e-6                    $ 200 k, as RSA
XMA da vr sa sa sg13_hv_pmos w=10u l=1u ng=1            $ senses vr
XMB db VMS sb sb sg13_hv_pmos w=10u l=1u ng=1           $ senses VMS, as MA
XMAC ya vcp da da sg13_hv_pmos w=10u l=1u ng=1          $ cascode at 0.55 VMID
XMBC yb vcp db db sg13_hv_pmos w=10u l=1u ng=1          $ cascode, as MAC
XMDA ya ya VSS VSS sg13_hv_nmos w=2u l=6u ng=1          $ mirror diode, as MK
XMDB yb yb VSS VSS sg13_hv_nmos w=2u l=6u ng=1          $ MB's load, as MDA
XMK k ya VSS VSS sg13_hv_nmos w=2u l=6u ng=1            $ pulls chain down; L 6: offset
XMKC b vcp k VSS sg13_hv_nmos w=2u l=1u ng=1            $ cascode at vcp
XMT2 a d1 VDDH VDDH sg13_hv_pmos w=6u l=2u ng=3         $ 3 uA, half: balance at MA = MB
* ramp boost: C_R's charging current C_R*dVDDH/dt flows through the diode MDR while VDDH
* rises, and MTB mirrors it onto a; while VDDH is steady or falls both are off (xr at or
* above VDDH; a fall discharges C_R through MDR's drain junction into its well).
* Without it a slews at about 1.5 V/us against a 4.2 V/us ramp and VDDH - VMID reached
* 3.77-4.03 V at the end of a 2 us VIO-first ramp (bias bench). A lag detector (R*C on
* MTB's gate) worked at sf_cold but not at ff_cold: its drive followed rhigh's corner and
* temperature and the PMOS threshold.
XCR xr VSS cap_cmim w=18.3e-6 l=18.3e-6                 $ 0.5 pF: 2.1 uA at 4.2 V/us
XMDR xr xr VDDH VDDH sg13_hv_pmos w=1u l=2u ng=1        $ ramp diode
XMTB a xr VDDH VDDH sg13_hv_pmos w=1u l=2u ng=1         $ 1:1 onto a; none while steady
* chain a - m - b: follower replicas at 1/5, same body bias (m sits at VMID)
XDN a a m VSS sg13_hv_nmos w=20u l=1u ng=8              $ MNO/5, 2.5 um fingers
XDP b b m m sg13_hv_pmos w=40u l=1u ng=8                $ MPO/5, 5 um fingers
* CC: the loop's dominant pole (a and b move together), 2/3 from a to VDDH so that a follows
* 2/3 of a VDDH ramp as VMID does, 1/3 from b to VSS to keep b above VSS when VDDH falls.
* RZ: a zero near the followers' no-load pole (VMID's 484 pF over about 1.3 mS).
XCC1 VDDH za cap_cmim w=29.8e-6 l=29.8e-6               $ 1.33 pF: 2/3 to VDDH
XRZ1 za a VSS rhigh w=0.5e-6 l=139e-6                   $ 450 k zero
XCC2 zb VSS cap_cmim w=21.1e-6 l=21.1e-6                $ 0.67 pF: 1/3 to VSS
XRZ2 b zb VSS rhigh w=0.5e-6 l=139e-6                   $ 450 k zero
* followers, 5x the chain (about 15 uA). Hazard: with fingers unlike the chain's or L 0.5 um
* (DIBL at 3 V against the diodes' 1 V) the quiescent leaves the ratio (doc/failures.md,
* Follower quiescent 35-74 uA instead of the designed 22 uA).
XMNO VDDH a VMID VSS sg13_hv_nmos w=100u l=1u ng=40     $ sources from VDDH, 5x DN
XMPO c b VMID VMID sg13_hv_pmos w=200u l=1u ng=40       $ sinks through MPOC, 5x DP
XMPOC VSS vcq c c sg13_hv_pmos w=100u l=0.5u ng=10      $ cascode at 0.4 VMID: c in 3.5 V
* cascode gates 0.55 and 0.4 VMID, about 2 uA
XRV1 VMID vcp VSS rhigh w=0.5e-6 l=347e-6               $ 1.125 M: vcp 0.55 VMID, MA's Vds
XRV2 vcp vcq VSS rhigh w=0.5e-6 l=116e-6                $ 0.375 M
XRV3 vcq VSS VSS rhigh w=0.5e-6 l=309e-6                $ 1.0 M: vcq 0.4 VMID
* VMID decoupling 304 pF to VDDH (>= 300 pF) and 180 pF to VSS: the 0.63 split holds VMID
* near 2/3 of VDDH through a VDDH ramp with the loop off.
* Hazard: all of it on VDDH takes VMID below VSS when VDDH falls with VIO absent.
XCM1 VDDH VMID cap_cmim w=225e-6 l=225e-6               $ 76 pF to VDDH
XCM2 VDDH VMID cap_cmim w=225e-6 l=225e-6               $ 76 pF to VDDH
XCM3 VDDH VMID cap_cmim w=225e-6 l=225e-6               $ 76 pF to VDDH
XCM4 VDDH VMID cap_cmim w=225e-6 l=225e-6               $ 76 pF to VDDH
XCM5 VMID VSS cap_cmim w=245e-6 l=245e-6                $ 90 pF to VSS
XCM6 VMID VSS cap_cmim w=245e-6 l=245e-6                $ 90 pF to VSS

* vcas = (VDDH + VMID)/2, compensated through a ramp
XRC1 VDDH VCAS VSS rhigh w=0.5e-6 l=247e-6              $ 800 k, 2 uA
XRC2 VCAS VMID VSS rhigh w=0.5e-6 l=247e-6              $ 800 k, as RC1
XCCAS1 VDDH VCAS cap_cmim w=58e-6 l=58e-6               $ 5 pF to VDDH
XCCAS2 VCAS VMID cap_cmim w=58e-6 l=58e-6               $ 5 pF to VMID: compensates

* estimated wire loads until drawn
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
cw_xr xr VSS 2f
.ends bsd_bias
