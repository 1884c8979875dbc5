* bsd_duty: duty sensor of BedsideStackDriver.
* OUT/3 and VDDH/6 dividers of one rppd unit segment, each followed by the same two-section
* RC filter; SENSE and REF go to bsd_comp (common mode VDDH/6 = 1.2-1.4 V).
* While RST_N (core level, active low) is low, SENSE is tied to REF, so the first decision starts from a zero difference (precharge), not from an
* empty filter. The tie switches pass ~1.3 V, so their gates come from a core->VIO up-shifter.
*
* Sizing (kit model, DC and AC runs at tt / sf_cold / fs_hot):
*  unit Ru: rppd w=0.5u l=97.5u = 49.7 kohm tt (sf_cold +9%, fs_hot -9%). w=0.5 um (not 1 um):
*  a quarter of the area, a third of the distributed capacitance, whose lag along the 500 kohm
*  top of the OUT divider moved the ripple's mean crossing away from the strobe.
*  OUT divider 10 Ru over 5 Ru (ratio 1/3, 745 kohm), REF divider 20 Ru over 4 Ru (ratio 1/6,
*  1.19 Mohm): both have the same source resistance Rs = 10/3 Ru = 166 kohm, so the two chains
*  have the same dynamics.
*  Current from VDDH: 11.8 uA at 50.5% duty (duty bench, tt); OUT static high, by Ohm's law,
*  7.8/745k + 7.8/1.19M = 17 uA (<= 20 uA budget), 18 uA at 8.4 V.
*  Section 1: Rs * C1 = 166k * 5.3 pF = 0.88 us. Section 2: R2 * (C2 + comparator gate)
*  = 557k * 1.58 pF = 0.88 us. Loading (Rs * C2 = 0.26 us) splits them into about 1.5 us and
*  0.5 us at tt: the slow pole is ~105 kHz tt, below the 150 kHz target at sf_cold.
*  Ripple pk-pk at SENSE 0.25% of VDDH/3 at tt (duty bench). The strobe (CLK rising) falls
*  ~12 ns before the ripple's mean crossing (lag of the resistors' own capacitance):
*  SENSE-REF at the strobe is +0.045% duty off the true average at tt (duty bench).
*  C2 = 1.43 pF at each comparator input (1.58 pF with the comparator gate): R2 stays one section apart from the first, and its
*  distributed lag (~R2^2) stays small; the comparator's kickback is common mode (duty/comp).
*
* Ports: OUT VDDH VSS RST_N SENSE REF VDD VIO
.subckt bsd_duty OUT VDDH VSS RST_N SENSE REF VDD VIO

* --- OUT/3 divider: 10 units over 5 units (same unit as the REF divider: ratio matching) ---
XRS1  OUT  s_a1 VSS rppd w=0.5u l=97.5u b=0
XRS2  s_a1 s_a2 VSS rppd w=0.5u l=97.5u b=0
XRS3  s_a2 s_a3 VSS rppd w=0.5u l=97.5u b=0
XRS4  s_a3 s_a4 VSS rppd w=0.5u l=97.5u b=0
XRS5  s_a4 s_a5 VSS rppd w=0.5u l=97.5u b=0
XRS6  s_a5 s_a6 VSS rppd w=0.5u l=97.5u b=0
XRS7  s_a6 s_a7 VSS rppd w=0.5u l=97.5u b=0
XRS8  s_a7 s_a8 VSS rppd w=0.5u l=97.5u b=0
XRS9  s_a8 s_a9 VSS rppd w=0.5u l=97.5u b=0
XRS10 s_a9 S1   VSS rppd w=0.5u l=97.5u b=0
XRS11 S1   s_b1 VSS rppd w=0.5u l=97.5u b=0
XRS12 s_b1 s_b2 VSS rppd w=0.5u l=97.5u b=0
XRS13 s_b2 s_b3 VSS rppd w=0.5u l=97.5u b=0
XRS14 s_b3 s_b4 VSS rppd w=0.5u l=97.5u b=0
XRS15 s_b4 VSS  VSS rppd w=0.5u l=97.5u b=0

* --- VDDH/6 divider: 20 units over 4 units ---
XRR1  VDDH r_a1  VSS rppd w=0.5u l=97.5u b=0
XRR2  r_a1 r_a2  VSS rppd w=0.5u l=97.5u b=0
XRR3  r_a2 r_a3  VSS rppd w=0.5u l=97.5u b=0
XRR4  r_a3 r_a4  VSS rppd w=0.5u l=97.5u b=0
XRR5  r_a4 r_a5  VSS rppd w=0.5u l=97.5u b=0
XRR6  r_a5 r_a6  VSS rppd w=0.5u l=97.5u b=0
XRR7  r_a6 r_a7  VSS rppd w=0.5u l=97.5u b=0
XRR8  r_a7 r_a8  VSS rppd w=0.5u l=97.5u b=0
XRR9  r_a8 r_a9  VSS rppd w=0.5u l=97.5u b=0
XRR10 r_a9 r_a10 VSS rppd w=0.5u l=97.5u b=0
XRR11 r_a10 r_a11 VSS rppd w=0.5u l=97.5u b=0
XRR12 r_a11 r_a12 VSS rppd w=0.5u l=97.5u b=0
XRR13 r_a12 r_a13 VSS rppd w=0.5u l=97.5u b=0
XRR14 r_a13 r_a14 VSS rppd w=0.5u l=97.5u b=0
XRR15 r_a14 r_a15 VSS rppd w=0.5u l=97.5u b=0
XRR16 r_a15 r_a16 VSS rppd w=0.5u l=97.5u b=0
XRR17 r_a16 r_a17 VSS rppd w=0.5u l=97.5u b=0
XRR18 r_a17 r_a18 VSS rppd w=0.5u l=97.5u b=0
XRR19 r_a18 r_a19 VSS rppd w=0.5u l=97.5u b=0
XRR20 r_a19 R1    VSS rppd w=0.5u l=97.5u b=0
XRR21 R1    r_b1  VSS rppd w=0.5u l=97.5u b=0
XRR22 r_b1  r_b2  VSS rppd w=0.5u l=97.5u b=0
XRR23 r_b2  r_b3  VSS rppd w=0.5u l=97.5u b=0
XRR24 r_b3  VSS   VSS rppd w=0.5u l=97.5u b=0

* --- Section 1: the divider's own source resistance (166 kohm) into C1 ---
XC1S S1 VSS cap_cmim w=59.4u l=59.4u   ; 5.3 pF: 166k * 5.3p = 0.88 us
XC1R R1 VSS cap_cmim w=59.4u l=59.4u   ; same as the SENSE chain

* --- Section 2: R2 = 4 x 139 kohm (rppd, low TC; w=0.5u, l=273u: 138.8k each) into C2 ---
XR2S1 S1   s_c1 VSS rppd w=0.5u l=273u b=0   ; 557k * 1.58 pF = 0.88 us
XR2S2 s_c1 s_c2 VSS rppd w=0.5u l=273u b=0
XR2S3 s_c2 s_c3 VSS rppd w=0.5u l=273u b=0
XR2S4 s_c3 SENSE VSS rppd w=0.5u l=273u b=0
XR2R1 R1   r_c1 VSS rppd w=0.5u l=273u b=0   ; same as the SENSE chain
XR2R2 r_c1 r_c2 VSS rppd w=0.5u l=273u b=0
XR2R3 r_c2 r_c3 VSS rppd w=0.5u l=273u b=0
XR2R4 r_c3 REF  VSS rppd w=0.5u l=273u b=0
XC2S SENSE VSS cap_cmim w=30.9u l=30.9u ; 1.43 pF: with the comparator gate (~0.15 pF) 1.58 pF, as before the pair doubled
XC2R REF   VSS cap_cmim w=30.9u l=30.9u ; same as SENSE

* --- Tie switch (on while RST_N low): SENSE to REF; Ron 3.7 kohm at 1.3 V, tt (<< R2 = 557k) ---
* Only the comparator nodes are tied: the first sections run free during reset and hold the
* true average with their ripple in phase, so the release instant does not matter and the
* first decision sees a one-pole step from zero (a tie of the first sections as well left a
* release-phase-dependent error of -0.23% duty at the first strobe).
XMT SENSE TIE REF VSS sg13_hv_nmos w=1u l=0.6u ng=1   ; Vgs reaches VIO at power-up: L 0.6; symmetric, its charge splits equally

* --- RST_N up-shifter: core (0/VDD) -> VIO, static, no quiescent current ---
XMI1P RSTB RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; core inverter, minimum size
XMI1N RSTB RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMI2P RSTD RSTB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; second core inverter: true input
XMI2N RSTD RSTB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMLA  LY  RSTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1   ; Vgs <= VDD: 37 uA/um at 1.08 V, 74 uA
XMLB  LX  RSTD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1   ; against 12 uA of the load: flips at 1.08 V
XMLC  LX  LY   VIO VIO sg13_hv_pmos w=0.3u l=2u ng=1    ; weak cross-coupled load, ~12 uA at Vgs -3.3
XMLD  LY  LX   VIO VIO sg13_hv_pmos w=0.3u l=2u ng=1
XMBP  TIE LY   VIO VIO sg13_hv_pmos w=1u l=0.5u ng=1     ; VIO buffer: TIE high (VIO) while RST_N low
XMBN  TIE LY   VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1   ; drives the 1x0.6 um tie gate

* --- estimated wire loads (about 0.2 fF/um): 1 fF at each joint of unit segments, equal in
* both chains; the segments carry their own capacitance to the substrate ---
CWSA1 s_a1 VSS 1f
CWSA2 s_a2 VSS 1f
CWSA3 s_a3 VSS 1f
CWSA4 s_a4 VSS 1f
CWSA5 s_a5 VSS 1f
CWSA6 s_a6 VSS 1f
CWSA7 s_a7 VSS 1f
CWSA8 s_a8 VSS 1f
CWSA9 s_a9 VSS 1f
CWSB1 s_b1 VSS 1f
CWSB2 s_b2 VSS 1f
CWSB3 s_b3 VSS 1f
CWSB4 s_b4 VSS 1f
CWSC1 s_c1 VSS 1f
CWSC2 s_c2 VSS 1f
CWSC3 s_c3 VSS 1f
CWRA1 r_a1 VSS 1f
CWRA2 r_a2 VSS 1f
CWRA3 r_a3 VSS 1f
CWRA4 r_a4 VSS 1f
CWRA5 r_a5 VSS 1f
CWRA6 r_a6 VSS 1f
CWRA7 r_a7 VSS 1f
CWRA8 r_a8 VSS 1f
CWRA9 r_a9 VSS 1f
CWRA10 r_a10 VSS 1f
CWRA11 r_a11 VSS 1f
CWRA12 r_a12 VSS 1f
CWRA13 r_a13 VSS 1f
CWRA14 r_a14 VSS 1f
CWRA15 r_a15 VSS 1f
CWRA16 r_a16 VSS 1f
CWRA17 r_a17 VSS 1f
CWRA18 r_a18 VSS 1f
CWRA19 r_a19 VSS 1f
CWRB1 r_b1 VSS 1f
CWRB2 r_b2 VSS 1f
CWRB3 r_b3 VSS 1f
CWRC1 r_c1 VSS 1f
CWRC2 r_c2 VSS 1f
CWRC3 r_c3 VSS 1f
CWS1 S1 VSS 2f
CWR1 R1 VSS 2f
CWTIE TIE VSS 3f
CWRSTB RSTB VSS 2f
CWRSTD RSTD VSS 2f
CWLX LX VSS 2f
CWLY LY VSS 2f

.ends bsd_duty
