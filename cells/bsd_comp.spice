* bsd_comp: clocked comparator of the duty sensor, DEC = 1 when INP > INN
* decides on CLK's rising edge and holds DEC until the next; dynamic current only
.subckt bsd_comp INP INN CLK DEC VDD VIO VSS
* junction areas of every device: computed by the kit's model from w, l and ng

* CLK up-shift: core inverters, cross-coupled hv latch, VIO buffers
XMC1P CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ core inverter: drives 6 um hv gate
XMC1N CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ half the PMOS
XMC2P CKD CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1    $ as XMC1P
XMC2N CKD CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1  $ as XMC1N
XMLA  XA  CKD VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2    $ Vgs <= VDD: L 0.45; 220 uA at 1.08 V
XMLB  XB  CKB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2    $ as XMLA
XMLC  XA  XB  VIO VIO sg13_hv_pmos w=0.5u l=0.5u ng=1   $ weak load, ~85 uA: NMOS wins by 2.5x
XMLD  XB  XA  VIO VIO sg13_hv_pmos w=0.5u l=0.5u ng=1   $ as XMLC
* XA falls fast on CLK's rising edge (strong NMOS); two VIO inverters buffer it to CKR.
XMB1P CKV XA  VIO VIO sg13_hv_pmos w=2u l=0.5u ng=1     $ first buffer, light load on XA
XMB1N CKV XA  VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1     $ L 0.6: Vgs to VIO
XMB2P CKR CKV VIO VIO sg13_hv_pmos w=6u l=0.5u ng=2     $ CKR: tail gate and 4 resets
XMB2N CKR CKV VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1     $ half the PMOS; L 0.6

* StrongARM latch on VIO, PMOS input for the 1.2-1.4 V common mode; outputs reset to VSS
* Hazard: with a strong tail the pair gives no gain before the latch and the latch pairs
* set the offset (doc/failures.md, Comparator offset about 8 mV sigma).
XMT  TL  CKR VIO VIO sg13_hv_pmos w=1u l=2u ng=1        $ weak tail: gain before the latch
* Hazard: with the tail off (CLK stopped, reset) TL floated and followed the inputs down to
* -0.44 V, XMT then held 3.6 V drain-source; the keeper holds TL a pair Vgs above the inputs.
XMTK TL  VSS VIO VIO sg13_hv_pmos w=0.3u l=20u ng=1      $ tl keeper, about 1 uA
XM1  D1  INP TL  TL  sg13_hv_pmos w=32u l=1u ng=8       $ W*L 32 um2: offset 1.1 mV sigma
XM2  D2  INN TL  TL  sg13_hv_pmos w=32u l=1u ng=8       $ as XM1; well on the common source
XM3  ON1 ON2 D1  D1  sg13_hv_pmos w=2u l=0.5u ng=1      $ cross-coupled PMOS, well on source
XM4  ON2 ON1 D2  D2  sg13_hv_pmos w=2u l=0.5u ng=1      $ as XM3
XM5  ON1 ON2 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1      $ cross-coupled NMOS; L 0.6: Vgs VIO
XM6  ON2 ON1 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1      $ as XM5
XMR1 ON1 CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      $ reset while CLK low
XMR2 ON2 CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      $ as XMR1
XMR3 D1  CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      $ as XMR1
XMR4 D2  CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      $ as XMR1
* INP > INN: M2 carries more current, ON2 rises: ON2 is the set side.

* skewed VIO inverters, threshold about 2.0 V, above the common rise of both outputs
* before regeneration (doc/failures.md, 30 ps glitches on DEC near the offset)
XMK1P SVB ON2 VIO VIO sg13_hv_pmos w=2u l=0.5u ng=1     $ strong pull-up: (W/L)p = 4
XMK1N SVB ON2 VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1   $ weak pull-down 0.33: threshold 2.0 V
XMK2P RVB ON1 VIO VIO sg13_hv_pmos w=2u l=0.5u ng=1     $ same load on ON1 as on ON2
XMK2N RVB ON1 VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1   $ as XMK1N

* VIO to core down-shift: hv inverters on VDD, gate 0/VIO, output 0/VDD
XMD1P S  SVB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1      $ Vgs from -VDD to +2.4 V
XMD1N S  SVB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      $ Vgs reaches VIO: L 0.6
XMD2P R  RVB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1      $ as XMD1P
XMD2N R  RVB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1      $ as XMD1N

* NOR SR latch (core): Q = NOR(R, QB), QB = NOR(S, Q); holds while S = R = 0
XMS1P q1 R   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ two PMOS in series: twice the width
XMS2P Q  QB  q1  VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ as XMS1P
XMS1N Q  R   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   $ minimum
XMS2N Q  QB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS3P q2 S   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ as XMS1P
XMS4P QB Q   q2  VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ as XMS1P
XMS3N QB S   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS4N QB Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMO1P QI Q   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   $ output buffer, two inverters
XMO1N QI Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMO2P DEC QI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1     $ drives DEC
XMO2N DEC QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* estimated wire loads until drawn, about 0.2 fF per um, equal on each side of the latch
CWCKB CKB VSS 2f
CWCKD CKD VSS 2f
CWXA  XA  VSS 3f
CWXB  XB  VSS 3f
CWCKV CKV VSS 3f
CWCKR CKR VSS 6f                                        $ tail and four reset gates, 30 um
CWTL  TL  VSS 4f
CWD1  D1  VSS 3f
CWD2  D2  VSS 3f
CWON1 ON1 VSS 3f
CWON2 ON2 VSS 3f
CWSVB SVB VSS 2f
CWRVB RVB VSS 2f
CWS   S   VSS 3f                                        $ VIO to core, about 15 um
CWR   R   VSS 3f                                        $ as CWS
CWQ1  q1  VSS 1f
CWQ2  q2  VSS 1f
CWQ   Q   VSS 2f
CWQB  QB  VSS 2f
CWQI  QI  VSS 2f
.ends bsd_comp
