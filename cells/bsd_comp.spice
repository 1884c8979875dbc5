* bsd_comp: clocked comparator of BedsideStackDriver's duty sensor.
* CLK (core) up-shifted to VIO; sg13_hv StrongARM latch on VIO with a PMOS input pair for the
* 1.2-1.4 V common mode (outputs reset low while CLK is low, one rises after CLK's rising
* edge); both outputs down-shifted to core level and held in a NOR SR latch until the next
* rising edge. DEC = 1 when INP > INN. Only dynamic current (no bias).
*
* Sizing (kit model at tt unless stated):
*  Input pair: hv PMOS mismatch sigma(Vth) = 4.5 mV/sqrt(W*L[um2]) (kit mismatch file); pair
*  W*L = 32 um2 -> 1.1 mV sigma of the pair. Gate area 32 um2 ~ 140 fF beside the 1.5 pF filter
*  capacitor at each input.
*  Weak tail (1/2 um): high gm/I of the pair, so D1-D2 grows before the latch starts and the
*  latch pairs' mismatch (6.4 mV each) is divided by that gain; with an 8/0.5 um tail the
*  latch set the offset (8 mV sigma).
*  CLK up-shifter: hv NMOS at Vgs = VDD gives 37 uA/um (1.08 V); 6 um = 220 uA against the
*  0.5/0.5 um PMOS load (~85 uA tt, ~100 uA sf_cold at Vgs -3.3).
*
* Ports: INP INN CLK DEC VDD VIO VSS
.subckt bsd_comp INP INN CLK DEC VDD VIO VSS

* --- CLK up-shift: core inverters, cross-coupled hv latch, VIO buffers ---
XMC1P CKB CLK VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1      ; core inverter: drives 6 um hv gate
XMC1N CKB CLK VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMC2P CKD CKB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMC2N CKD CKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMLA  XA  CKD VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2      ; Vgs <= VDD: L 0.45; 220 uA at 1.08 V
XMLB  XB  CKB VSS VSS sg13_hv_nmos w=6u l=0.45u ng=2
XMLC  XA  XB  VIO VIO sg13_hv_pmos w=0.5u l=0.5u ng=1     ; weak load, ~85 uA: NMOS wins by 2.5x
XMLD  XB  XA  VIO VIO sg13_hv_pmos w=0.5u l=0.5u ng=1
* XA falls fast on CLK's rising edge (strong NMOS); two VIO inverters buffer it to CKR.
XMB1P CKV XA  VIO VIO sg13_hv_pmos w=2u l=0.5u ng=1       ; first buffer, light load on XA
XMB1N CKV XA  VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMB2P CKR CKV VIO VIO sg13_hv_pmos w=6u l=0.5u ng=2       ; CKR = NOT CLK at VIO: tail gate + 4 resets
XMB2N CKR CKV VSS VSS sg13_hv_nmos w=3u l=0.6u ng=1

* --- StrongARM latch on VIO, PMOS input (flipped: outputs reset to VSS) ---
XMT  TL  CKR VIO VIO sg13_hv_pmos w=1u l=2u ng=1          ; weak tail: high gm/I of the pair (offset)
XM1  D1  INP TL  TL  sg13_hv_pmos w=32u l=1u ng=8         ; input pair W*L = 32 um2 (offset), high gm/I
XM2  D2  INN TL  TL  sg13_hv_pmos w=32u l=1u ng=8         ; well tied to the common source (no body effect)
XM3  ON1 ON2 D1  D1  sg13_hv_pmos w=2u l=0.5u ng=1        ; cross-coupled PMOS, well on its source
XM4  ON2 ON1 D2  D2  sg13_hv_pmos w=2u l=0.5u ng=1
XM5  ON1 ON2 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1        ; cross-coupled NMOS, Vgs = VIO: L 0.6
XM6  ON2 ON1 VSS VSS sg13_hv_nmos w=4u l=0.6u ng=1
XMR1 ON1 CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1        ; resets while CLK low
XMR2 ON2 CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMR3 D1  CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
XMR4 D2  CKR VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1
* INP > INN: M2 carries more current, ON2 rises: ON2 is the set side.

* --- Skewed VIO inverters: threshold ~2.0 V, so the common rise of both outputs before
* regeneration (1.1 V at tt, 0.5 mV input) does not reach the latch ---
XMK1P SVB ON2 VIO VIO sg13_hv_pmos w=2u l=0.5u ng=1       ; strong pull-up: (W/L)p = 4
XMK1N SVB ON2 VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1     ; weak pull-down: (W/L)n = 0.33, threshold 2.0 V
XMK2P RVB ON1 VIO VIO sg13_hv_pmos w=2u l=0.5u ng=1       ; same load on ON1 as on ON2
XMK2N RVB ON1 VSS VSS sg13_hv_nmos w=0.5u l=1.5u ng=1

* --- VIO -> core down-shift: hv inverters on VDD (gate at 0/VIO, output 0/VDD) ---
XMD1P S  SVB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1        ; Vgs from -VDD to +2.4 V
XMD1N S  SVB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1        ; Vgs reaches VIO: L 0.6
XMD2P R  RVB VDD VDD sg13_hv_pmos w=2u l=0.5u ng=1
XMD2N R  RVB VSS VSS sg13_hv_nmos w=1u l=0.6u ng=1

* --- NOR SR latch (core): Q = NOR(R, QB), QB = NOR(S, Q); holds while S = R = 0 ---
XMS1P q1 R   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1       ; two PMOS in series: twice the width
XMS2P Q  QB  q1  VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMS1N Q  R   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS2N Q  QB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS3P q2 S   VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMS4P QB Q   q2  VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMS3N QB S   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMS4N QB Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMO1P QI Q   VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1     ; output buffer, two inverters
XMO1N QI Q   VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMO2P DEC QI VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMO2N DEC QI VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* --- estimated wire loads (about 0.2 fF/um), equal on each side of the latch ---
CWCKB CKB VSS 2f
CWCKD CKD VSS 2f
CWXA  XA  VSS 3f
CWXB  XB  VSS 3f
CWCKV CKV VSS 3f
CWCKR CKR VSS 6f    ; tail and four reset gates, about 30 um
CWTL  TL  VSS 4f
CWD1  D1  VSS 3f
CWD2  D2  VSS 3f
CWON1 ON1 VSS 3f
CWON2 ON2 VSS 3f
CWSVB SVB VSS 2f
CWRVB RVB VSS 2f
CWS   S   VSS 3f    ; VIO to core, about 15 um
CWR   R   VSS 3f
CWQ1  q1  VSS 1f
CWQ2  q2  VSS 1f
CWQ   Q   VSS 2f
CWQB  QB  VSS 2f
CWQI  QI  VSS 2f

.ends bsd_comp
