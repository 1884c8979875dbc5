* bsd_pswitch: p-switch block, three stacked sg13_hv PMOS with a self-biased cascode
* widths: triode Ron of the kit model, tools/size_switch.py --rp 5 (5 ohm at tt, three devices)
* each PMOS in its own n-well tied to its source; substrate ties and returns go to the VSS port
.subckt bsd_pswitch OUT PIN VDDH VMID VSS

* tapered buffer on [VMID, VDDH], non-inverting, taper about 3.8
* NMOS 4-5 V above their grounded body (Vth near 1.8 V): as wide as the PMOS
XB1P b1 PIN VDDH VDDH sg13_hv_pmos w=8u l=0.5u ng=1     $ input 44 fF
XB1N b1 PIN VMID VSS sg13_hv_nmos w=8u l=0.6u ng=1
XB2P b2 b1 VDDH VDDH sg13_hv_pmos w=30u l=0.5u ng=3     $ taper 3.8
XB2N b2 b1 VMID VSS sg13_hv_nmos w=30u l=0.6u ng=3
XB3P b3 b2 VDDH VDDH sg13_hv_pmos w=114u l=0.5u ng=6    $ taper 3.8
XB3N b3 b2 VMID VSS sg13_hv_nmos w=114u l=0.6u ng=6
* Hazard: MP1's turn-on sets the slew of a hard-switched rising edge (first edges after an
* idle low, the duty extremes). With a 210 um pull-down p2 ran ahead of OUT and MP3 saw
* 4.32 V drain-source on the first edge after an idle low (stage run, ff models;
* doc/failures.md, hard-switched first edges).
XB4P gp b3 VDDH VDDH sg13_hv_pmos w=420u l=0.5u ng=21   $ strong turn-off into 8.8 pF
XB4N gp b3 VMID VSS sg13_hv_nmos w=60u l=0.6u ng=3      $ weak turn-on: hard-edge slew

* output stack, 180 fingers of 20 um each
XMP1 p1 gp VDDH VDDH sg13_hv_pmos w=3600u l=0.5u ng=180  $ Ron 1.7 ohm tt, 5962 ohm*um
XMP2 p2 VMID p1 p1 sg13_hv_pmos w=3600u l=0.5u ng=180    $ gate VMID: same drive as MP1
XMP3 OUT g3p p2 p2 sg13_hv_pmos w=3600u l=0.5u ng=180    $ self-biased cascode, gate 8.8 pF

* self-bias of g3p: static off level VMID - k*(VMID - OUT), k = R2/(R1+R2) = 0.57
XR1 OUT g3p VSS rhigh w=0.5e-6 l=126e-6  $ 408 k: on-state (VDDH-VMID)/R1 8 uA
XR2 g3p r2p VSS rhigh w=0.5e-6 l=167e-6  $ 541 k: k 0.57, no body effect
* C1, C2 by charge balance (D1): c = C1/(C1+C2) = 0.31; R1*C1 5.8 us <= R2*C2 16.8 us
* Hazard: C2 split between VDDH and the substrate (both AC ground at an edge, c unchanged),
* so g3p follows 0.24 of a VDDH ramp, its static share; all of C2 on VDDH drove MP3 to 6 V
* at the first turn-on after power-up (doc/failures.md).
XC1 g3p OUT cap_cmim w=97e-6 l=97e-6       $ 14.1 pF: c 0.31
XC2A VDDH g3p cap_cmim w=85.4e-6 l=85.4e-6 $ 10.9 pF: ramp share 0.24
XC2B g3p VSS cap_cmim w=116e-6 l=116e-6    $ 20.2 pF: C1+C2 5.1x MP3 gate
XM5P r2p p2 VMID VMID sg13_hv_pmos w=2u l=1u ng=1  $ R2 return while off
XM4P VMID p2 g3p VSS sg13_hv_nmos w=2u l=1u ng=1   $ g3p to VMID while on; Vth 1.8 V: off while off
* Hazard: while off, only MP1's leakage fed p1 and p2 (MP3 pulls p2 down to g3p + |Vtp|);
* a leak of 1 pA a volt took p2 to 1.2 V and MP2 to 4.55 V drain-source on the first turn-on
* after an idle low (stage bench, ss_cold). The feed sets p1 at VMID + |Vtp| through MP2
* and MP3, about 1 uA while off, none while on.
XRPF VDDH p1 VSS rhigh w=0.5e-6 l=617e-6  $ 2 M: p1 fed while off

* estimated wire loads until drawn, about 0.2 fF per um; junction areas from w, l, ng
cw_b1 b1 VSS 5f      $ 25 um
cw_b2 b2 VSS 10f     $ 50 um
cw_b3 b3 VSS 20f     $ 100 um
cw_gp gp VSS 180f    $ gate bus over 180 fingers
cw_p1 p1 VSS 60f     $ strap MP1-MP2, 300 um
cw_p2 p2 VSS 60f     $ strap MP2-MP3, 300 um
cw_g3p g3p VSS 30f   $ MP3 gate to C1/C2, 150 um
cw_r2p r2p VSS 4f    $ 20 um
.ends bsd_pswitch
