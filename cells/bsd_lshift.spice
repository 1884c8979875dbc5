* bsd_lshift: level shifter with a trimmed rising-edge delay and dead time
* currents quoted by row name: tools/size_lshift.py (tt, 27 C); trim code in doc/bsd_lshift.md
.subckt bsd_lshift PWM T4 T3 T2 T1 T0 TH NIN PIN VDD VIO VDDH VMID VCAS VSS
* junction areas of every device: computed by the kit's model from w, l and ng

* core input buffer
XI0 PWM pw_b VDD VSS bsd_lshift_invl wn=0.5u wp=1u  $ ~2 fF on the 100 ohm source
XI1 pw_b pw VDD VSS bsd_lshift_invl wn=1u wp=2u     $ drives both stage a gates
CWPWB pw_b VSS 1f                                  $ wire estimate, 0.2 fF/um
CWPW pw VSS 2f                                     $ wire estimate
* T4's leg is on while T4 is low
XIT4 T4 t4n VDD VSS bsd_lshift_invl wn=0.5u wp=1u   $ drives 10 um of leg gates
CWT4 t4n VSS 1f                                    $ wire estimate

* delay bias: rppd from VIO into a diode NMOS
* Taken from VIO, not VDD, so the current holds at VDD 1.08 while the trip swing falls; this
* offsets the R*C corners in the step (doc/failures.md, **Trim step 0.336-0.746 ns over the
* corners with the delay bias from VDD**).
XRB VIO nb VSS rppd w=0.5u l=56u b=19              $ 4.8 uA (bias_ref), low-TC poly
XMB nb nb VSS VSS sg13_lv_nmos w=1u l=2u           $ L 2u: legs hold over xa's 0.6 V fall
CWNB nb VSS 5f                                     $ runs along four starved stages

* stage a: trimmed rising edge
XMAP xa pw VDD VDD sg13_lv_pmos w=1u l=0.13u       $ fast precharge on PWM falling
XMAS xa pw ya VSS sg13_lv_nmos w=1u l=0.13u        $ switch above the mirror leg
XMAC ya nb VSS VSS sg13_lv_nmos w=1u l=2u          $ 1:1 mirror (starve_n)
CWYA ya VSS 1f                                     $ wire estimate
* binary legs: TH half a unit, T0..T3 1, 2, 4, 8 units, not T4 16 units
* MIM strip length = weight x 1.81 um + 0.125 um: the 0.125 um offsets each leg's fixed
* plate parasitic (holder, wire), so a leg adds weight x 3.47 fF at tt (tools/size_lshift.py).
* The offset is set on the lshift bench's carry steps at tt (0.015 um under the charge table's).
XAH xa TH d VDD VSS bsd_lshift_leg lc=1.08u  ws=0.25u wg=0.15u  $ TH: half unit; pass at minimum
XA0 xa T0 d VDD VSS bsd_lshift_leg lc=1.936u ws=0.5u wg=0.15u   $ T0: 1 unit
XA1 xa T1 d VDD VSS bsd_lshift_leg lc=3.744u ws=1u wg=0.3u      $ T1: 2 units
XA2 xa T2 d VDD VSS bsd_lshift_leg lc=7.366u ws=2u wg=0.6u      $ T2: 4 units
XA3 xa T3 d VDD VSS bsd_lshift_leg lc=14.609u ws=4u wg=1.2u     $ T3: 8 units
XA4 xa t4n d VDD VSS bsd_lshift_leg lc=29.093u ws=8u wg=2.4u    $ not T4: 16 units
CWXA xa VSS 5f                                     $ spans six legs, 85 um2 of MIM
XIA1 xa a1 VDD VSS bsd_lshift_invl wn=1u wp=0.3u   $ strong NMOS: trips near Vth
XIA2 a1 a2 VDD VSS bsd_lshift_invl wn=0.5u wp=1u   $ a2: not PWM, trimmed rise
* Hazard: with 1 fF on the trip nodes the solver stopped ('timestep too small') as a starved
* node's trip inverter switched at ff_cold (doc/failures.md); 5 fF, about 25 um of wire with
* the next gate's tab, on each trip and delay output node.
CWA1 a1 VSS 5f                                     $ wire estimate, 25 um
CWA2 a2 VSS 5f                                     $ wire estimate, 25 um

* stage b: matched falling edge
* Stage a at code 0 (16 units on, 15.5 off) plus one unit: the PIN path is longer than the
* NIN path, so this equalises the two delays at code 0. A MIM for the on legs and two
* devices that carry stage a's off-leg junctions at code 0, in place of a replica.
XMBP xb a2 VDD VDD sg13_lv_pmos w=1u l=0.13u       $ as XMAP
XMBS xb a2 yb VSS sg13_lv_nmos w=1u l=0.13u        $ as XMAS
XMBC yb nb VSS VSS sg13_lv_nmos w=1u l=2u          $ as XMAC
CWYB yb VSS 1f                                     $ wire estimate
XBC xb VSS cap_cmim w=1.5u l=34.24u                $ 17 units on, stage a's wires; tuned at tt
XBN xb VSS VSS VSS sg13_lv_nmos w=9.4u l=0.13u     $ off switches and holders, as stage a
XBP xb VSS xb VDD sg13_lv_pmos w=2.4u l=0.13u      $ off passes, channel on, as stage a
CWXB xb VSS 3f                                     $ one strip and two devices
XIB1 xb b1 VDD VSS bsd_lshift_invl wn=1u wp=0.3u   $ as XIA1
XIB2 b1 d VDD VSS bsd_lshift_invl wn=0.5u wp=1u    $ d: PWM, both edges delayed
CWB1 b1 VSS 5f                                     $ wire estimate, 25 um
CWD d VSS 5f                                       $ wire estimate, 25 um

* dead-time delay: dd is d, rise via stage c, fall via stage e
* Each the least that keeps the switch gates 1 ns apart at every corner and duty (pretrim_duty
* bench at 10% and 90%, dead_p_ns and dead_n_ns): stage c before MP1 turns on (least at
* ff_cold), stage e before MN1 turns on (least at fs_hot). Each dead time adds to the duty
* error at 10% and 90% (doc/failures.md, duty error at 10% and 90%).
XMCP xc d VDD VDD sg13_lv_pmos w=1u l=0.13u        $ as XMAP
XMCS xc d yc VSS sg13_lv_nmos w=1u l=0.13u         $ as XMAS
XMCC yc nb VSS VSS sg13_lv_nmos w=1.8u l=2u        $ 1.8x bias: shorter p dead time
CWYC yc VSS 1f                                     $ wire estimate
CWXC xc VSS 2f                                     $ wire only: p dead time
XIC1 xc c1 VDD VSS bsd_lshift_invl wn=1u wp=0.3u   $ as XIA1
XIC2 c1 c2 VDD VSS bsd_lshift_invl wn=0.5u wp=1u   $ as XIA2
CWC1 c1 VSS 5f                                     $ wire estimate, 25 um
CWC2 c2 VSS 5f                                     $ wire estimate, 25 um
XMEP xe c2 VDD VDD sg13_lv_pmos w=1u l=0.13u       $ as XMAP
XMES xe c2 ye VSS sg13_lv_nmos w=1u l=0.13u        $ as XMAS
XMEC ye nb VSS VSS sg13_lv_nmos w=1u l=2u          $ 1:1 mirror, as XMAC
CWYE ye VSS 1f                                     $ wire estimate
XCE xe VSS cap_cmim w=1.75u l=2.6u                 $ n dead time >= 1 ns at fs_hot
CWXE xe VSS 2f                                     $ wire estimate
XIE1 xe e1 VDD VSS bsd_lshift_invl wn=1u wp=0.3u   $ as XIA1
XIE2 e1 dd VDD VSS bsd_lshift_invl wn=0.5u wp=1u   $ as XIA2
CWE1 e1 VSS 5f                                     $ wire estimate, 25 um
CWDD dd VSS 5f                                     $ wire estimate, 25 um

* dead-time split: ncm = nor(d, dd), pcm = nand(d, dd)
XNRP1 nrm d VDD VDD sg13_lv_pmos w=2u l=0.13u      $ series pmos pair, 2x width
XNRP2 ncm dd nrm VDD sg13_lv_pmos w=2u l=0.13u     $ as XNRP1
XNRN1 ncm d VSS VSS sg13_lv_nmos w=0.5u l=0.13u    $ parallel nmos, unit width
XNRN2 ncm dd VSS VSS sg13_lv_nmos w=0.5u l=0.13u   $ as XNRN1
XNDP1 pcm d VDD VDD sg13_lv_pmos w=1u l=0.13u      $ parallel pmos, unit width
XNDP2 pcm dd VDD VDD sg13_lv_pmos w=1u l=0.13u     $ as XNDP1
XNDN1 pcm d ndm VSS sg13_lv_nmos w=1u l=0.13u      $ series nmos pair, 2x width
XNDN2 ndm dd VSS VSS sg13_lv_nmos w=1u l=0.13u     $ as XNDN1
* latch drives: make before break
* Each pull-down gate rises fast and falls late (weak-PMOS first stage), so a latch node is
* released only once the opposite PMOS is on; released early, the 4 um gate's overlap pushes
* it below VSS (doc/failures.md, **A VIO latch node undershot to -0.55 V**).
XNI1 ncm ncmb VDD VSS bsd_lshift_invl wn=0.5u wp=1u $ complement, light load
XNC1 ncm ncx VDD VSS bsd_lshift_invs               $ weak pull-up: late release
XNC2 ncx nc VDD VSS bsd_lshift_invl wn=1u wp=2u    $ drives a 4u hv gate (~6 fF)
XNC3 ncmb ncbx VDD VSS bsd_lshift_invs             $ as XNC1
XNC4 ncbx ncb VDD VSS bsd_lshift_invl wn=1u wp=2u  $ as XNC2
XPI1 pcm pcmb VDD VSS bsd_lshift_invl wn=0.5u wp=1u $ as XNI1
XPC1 pcm pcx VDD VSS bsd_lshift_invs               $ as XNC1
XPC2 pcx pc VDD VSS bsd_lshift_invl wn=1u wp=2u    $ as XNC2
XPC3 pcmb pcbx VDD VSS bsd_lshift_invs             $ as XNC1
XPC4 pcbx pcb VDD VSS bsd_lshift_invl wn=1u wp=2u  $ as XNC2

* core-to-vio latch, n path: q1 follows ncm
XL1P q1 q1b VIO VIO sg13_hv_pmos w=0.3u l=1u       $ 30 uA (vio_pair_p): 5x below pull-down
XL1Q q1b q1 VIO VIO sg13_hv_pmos w=0.3u l=1u       $ as XL1P
XL1N q1b nc VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ 145 uA (vio_pd_n_low); L 0.45: Vgs <= 1.32
XL1M q1 ncb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as XL1N
XNO q1b NIN VIO VSS VSS bsd_lshift_invh wn=1u wp=2u $ NIN = q1, 60 fF load

* core-to-vio latch, p path: q2 follows pcm
XL2P q2 q2b VIO VIO sg13_hv_pmos w=0.3u l=1u       $ as XL1P
XL2Q q2b q2 VIO VIO sg13_hv_pmos w=0.3u l=1u       $ as XL1P
XL2N q2b pc VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as XL1N
XL2M q2 pcb VSS VSS sg13_hv_nmos w=4u l=0.45u ng=2 $ as XL1N
XSA q2b sa VIO VSS VSS bsd_lshift_invh wn=0.5u wp=1u  $ sa = q2: 30 fF coupling mim
XSB q2 sab VIO VSS VSS bsd_lshift_invh wn=0.5u wp=1u  $ sab = not q2, as XSA

* vio to [VMID, VDDH] latch: ua/ub held low at VCAS - Vth
* strong pulsed path: each sa edge kicks ua/ub by VIO*Cc/(Cc+Cnode)
XCKA ua sa cap_cmim w=4.5u l=4.5u                 $ ~31 fF on ~10 fF: ~2.5 V kick
XCKB ub sab cap_cmim w=4.5u l=4.5u                $ as XCKA
* weak cross pair: weaker than the static path, which restores
XPUA ua ub VDDH VDDH sg13_hv_pmos w=0.15u l=8u     $ 1.84 uA (latch_pair_p), L >= 0.5
XPUB ub ua VDDH VDDH sg13_hv_pmos w=0.15u l=8u     $ as XPUA
* clamp followers: pulled-down node stops at VCAS - Vth(body), ~VMID + 0.3 V
XFUA VDDH VCAS ua VSS sg13_hv_nmos w=0.5u l=0.45u  $ Vgs <= 1.7 V; static current (follower_n)
XFUB VDDH VCAS ub VSS sg13_hv_nmos w=0.5u l=0.45u  $ as XFUA
* weak static path, three deep: gates VCAS (D2), vmg, static level
XSA3 ua VCAS sa2 VSS sg13_hv_nmos w=0.3u l=0.45u   $ top: off Vds ~ VIO/2 + Vth
XSA2 sa2 vmg sa1 VSS sg13_hv_nmos w=0.3u l=0.6u    $ middle: gate 0.45 VDDH
XSA1 sa1 sab VSS VSS sg13_hv_nmos w=0.15u l=10u    $ bottom: static current (static_m1_n)
* XSA1's channel charge on turn-on makes the small node sa1 jump (doc/failures.md, **A floating
* long-channel drain jumped to 9.6 V (tt).**); the MIM absorbs it.
XCSA sa1 VSS cap_cmim w=2.5u l=2.5u               $ ~10 fF charge sink
XSB3 ub VCAS sb2 VSS sg13_hv_nmos w=0.3u l=0.45u   $ as XSA3
XSB2 sb2 vmg sb1 VSS sg13_hv_nmos w=0.3u l=0.6u    $ as XSA2
XSB1 sb1 sa VSS VSS sg13_hv_nmos w=0.15u l=10u     $ as XSA1
XCSB sb1 VSS cap_cmim w=2.5u l=2.5u               $ as XCSA
* at power-up with VIO absent: p off (D3)
* vab = vdr = 0.40 VDDH while VIO is absent, 0 while VIO is up. Its own divider: the
* crossover current as VIO rises pulled vmg down by 1 V when vab hung on the vmg divider.
XRVA1 VDDH vdr VSS rhigh w=0.5e-6 l=1144e-6        $ 3.7 M
XRVA2 vdr VSS VSS rhigh w=0.5e-6 l=763e-6          $ 2.47 M: 0.40, 1.4 uA at 8.4 V
XCVA1 VDDH vdr cap_cmim w=5.2u l=5.2u              $ 40 fF: 0.40 of a ramp
XCVA2 vdr VSS cap_cmim w=6.3u l=6.3u               $ 60 fF, as the divider
XVAP vab VIO vdr vdr sg13_hv_pmos w=0.5u l=1u      $ on with VIO absent: Vsg = vdr <= 3.4 V
XVAN vab VIO VSS VSS sg13_hv_nmos w=0.5u l=0.6u    $ vab to 0 with VIO up
* vw: low (clamped as ua) while VIO is absent, VDDH while VIO is up. With ub low too (the
* latch not written) XPG and XPV lift ua; a written p-on state (ub high) is left as it is.
* Hazard: XPUA alone (0.15/8) lifted ua from its clamp too slowly on a cold VDDH-first ramp:
* ua and ub sat at the clamp, read as p on, and OUT followed VDDH from 2.6 V.
XPG pg ub VDDH VDDH sg13_hv_pmos w=0.5u l=0.5u     $ as XPUA, 50x; small gate on ub
XPV ua vw pg VDDH sg13_hv_pmos w=0.5u l=0.5u       $ p-off preset, off with VIO up
* vw and vq: a level shifter of VIO's presence, cross-coupled pull-ups and cascoded stacks
* as the latch's; vq is low while VIO is up, at VDDH while VIO is absent.
* Hazard: with 5 Mohm as vw's pull-up, its own 70 fF held vw low for ~0.4 us after a supply
* step with VIO up; the preset fought a written p-on state meanwhile, and the whole circuit's
* transient operating point stopped as the p-switch came on at full VDDH (stress, ff_cold and
* fs_hot; doc/failures.md). A weak PMOS from VMID or 2 Mohm there lost to the stack.
XPR vw vq VDDH VDDH sg13_hv_pmos w=0.15u l=8u       $ as XPUA: weaker than the stack
XPQ vq vw VDDH VDDH sg13_hv_pmos w=0.15u l=8u       $ as XPUA
XCQ VDDH vq cap_cmim w=3u l=3u                     $ ~14 fF: vq follows VDDH, preset on
XFQ VDDH VCAS vq VSS sg13_hv_nmos w=0.5u l=0.45u   $ clamp, as XFUA
XQ3 vq VCAS vq2 VSS sg13_hv_nmos w=0.3u l=0.45u    $ as XSA3
XQ2 vq2 vmg vq1 VSS sg13_hv_nmos w=0.3u l=0.6u     $ as XSA2
XQ1 vq1 VIO vq0 VSS sg13_hv_nmos w=1u l=1u         $ as XW1, on with VIO up
XRQ vq0 VSS VSS rhigh w=0.5e-6 l=154e-6            $ 0.5 M, as XRW
XDQ2 vq2 VCAS VCAS VCAS sg13_hv_pmos w=0.3u l=1u   $ vq2 discharge, as XDA2
XFW VDDH VCAS vw VSS sg13_hv_nmos w=0.5u l=0.45u   $ clamp, as XFUA
XW3 vw VCAS vw2 VSS sg13_hv_nmos w=0.3u l=0.45u    $ as XSA3
XW2 vw2 vmg vw1 VSS sg13_hv_nmos w=0.3u l=0.6u     $ as XSA2
* wide for drive at VDDH 2 V (vab 0.8 V); the source resistor caps it once VDDH is up
XW1 vw1 vab vw0 VSS sg13_hv_nmos w=1u l=1u         $ on while VIO absent
XRW vw0 VSS VSS rhigh w=0.5e-6 l=154e-6            $ 0.5 M: about 5 uA at 8.4 V
XDW2 vw2 VCAS VCAS VCAS sg13_hv_pmos w=0.3u l=1u   $ vw2 discharge, as XDA2
* middle gate vmg = 0.45 VDDH, with VIO present or absent: the stack splits about evenly,
* sa1 near VDDH/3 and sa2 near VCAS - Vth. With the gate on VNB the middle device held
* VCAS - VNB, up to VDDH/2, with VIO absent (doc/failures.md).
XRMG1 VDDH vmg VSS rhigh w=0.5e-6 l=1049e-6        $ 3.4 M: 0.55 of the divider
XRMG2 vmg VSS VSS rhigh w=0.5e-6 l=858e-6          $ 2.78 M: 1.4 uA at 8.4 V
XCMG1 VDDH vmg cap_cmim w=8.2u l=8.2u              $ 101 fF: 0.45 of a ramp, as the divider
XCMG2 vmg VSS cap_cmim w=9u l=9u                   $ 122 fF: holds vmg on an edge
* Hazard: sa2 and sb2 are left charged when the supplies fall (no path while XSA3 and XSA2
* are off), which put 4.5-5.1 V across XSA3 with every supply at 0. The PMOS, off while
* sa2 sits under VCAS, lets the node fall with VCAS: sa2 <= VCAS + |Vtp|.
XDA2 sa2 VCAS VCAS VCAS sg13_hv_pmos w=0.3u l=1u   $ sa2 discharge, well at VCAS
XDB2 sb2 VCAS VCAS VCAS sg13_hv_pmos w=0.3u l=1u   $ as XDA2
* PIN buffer in [VMID, VDDH]: PIN follows ua
XPB1 ua pm VDDH VMID VSS bsd_lshift_invh wn=0.6u wp=0.5u  $ nmos Vth ~1.3 V at Vsb ~4.5 V
XPB2 pm PIN VDDH VMID VSS bsd_lshift_invh wn=3u wp=2u     $ 60 fF load
* wire estimates, 0.2 fF/um, unplaced
CWNRM nrm VSS 0.5f
CWNCM ncm VSS 2f
CWPCM pcm VSS 2f
CWNDM ndm VSS 0.5f
CWNCMB ncmb VSS 1f
CWNCX ncx VSS 1f
CWNC nc VSS 2f
CWNCBX ncbx VSS 1f
CWNCB ncb VSS 2f
CWPCMB pcmb VSS 1f
CWPCX pcx VSS 1f
CWPC pc VSS 2f
CWPCBX pcbx VSS 1f
CWPCB pcb VSS 2f
CWQ1 q1 VSS 2f
CWQ1B q1b VSS 2f
CWQ2 q2 VSS 2f
CWQ2B q2b VSS 2f
CWSA sa VSS 2f
CWSAB sab VSS 2f
CWUA ua VSS 2f
CWUB ub VSS 2f
CWSA2 sa2 VSS 0.5f
CWSB2 sb2 VSS 0.5f
CWPM pm VSS 1f
CWVMG vmg VSS 2f
CWVDR vdr VSS 1f
CWVAB vab VSS 1f
CWPG pg VSS 0.5f
CWVW vw VSS 1f
CWVW2 vw2 VSS 0.5f
CWVW1 vw1 VSS 0.5f
CWVW0 vw0 VSS 0.5f
CWVQ vq VSS 1f
CWVQ2 vq2 VSS 0.5f
CWVQ1 vq1 VSS 0.5f
CWVQ0 vq0 VSS 0.5f
.ends bsd_lshift

* lv inverter on the core rail
.subckt bsd_lshift_invl in out vdd vss wn=0.5u wp=1u
XP out in vdd vdd sg13_lv_pmos w={wp} l=0.13u       $ width per instance
XN out in vss vss sg13_lv_nmos w={wn} l=0.13u       $ width per instance
.ends bsd_lshift_invl

* lv inverter with a weak pull-up: late rising output
.subckt bsd_lshift_invs in out vdd vss
XP out in vdd vdd sg13_lv_pmos w=0.15u l=0.5u       $ weak: late rising edge
XN out in vss vss sg13_lv_nmos w=0.5u l=0.13u       $ fast falling edge
.ends bsd_lshift_invs

* hv inverter between vhi and vlo; nmos body at vsub, pmos well at vhi
.subckt bsd_lshift_invh in out vhi vlo vsub wn=0.5u wp=1u
XP out in vhi vhi sg13_hv_pmos w={wp} l=0.5u        $ L 0.5: gate swing to VIO
XN out in vlo vsub sg13_hv_nmos w={wn} l=0.6u       $ L 0.6: gate swing to VIO
.ends bsd_lshift_invh

* trim leg: MIM strip from x to plate p, p grounded while on and following x while off
* Every device and the strip scale with the leg's weight except the holder, so its plate
* parasitics scale too (doc/failures.md, **Trim steps not linear**).
* An off plate must not float: the pass ties it to x while x is high, the holder while x is
* low (doc/failures.md, **Operating point failed on floating trim-leg plates**).
.subckt bsd_lshift_leg x on hold vdd vss lc=2u ws=0.5u wg=0.15u
XC x p cap_cmim w=1.5u l={lc}                      $ 1.5 um strip: perimeter scales
XS p on vss vss sg13_lv_nmos w={ws} l=0.13u        $ 0.5 um a unit: Ron x C < 10 ps
XG p on x vdd sg13_lv_pmos w={wg} l=0.13u          $ pass while off, 0.15 um a unit
XH p hold x vss sg13_lv_nmos w=0.15u l=0.5u        $ holder: gate d, high once x is low
CWP p vss {2e-16 + 6e-17*(1.5 + lc*1e6)}          $ wire estimate: 0.2 fF + 0.03 fF/um edge
.ends bsd_lshift_leg
