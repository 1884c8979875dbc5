* bsd_duty: duty sensor, OUT/3 against VDDH/6, each through RC, twin-T notch and RC
* SENSE tied to REF while RST_N (core level, active low) is low; the tie gate swings VIO.
.subckt bsd_duty OUT VDDH VSS RST_N SENSE REF VDD VIO
* junction areas of every device: computed by the kit's model from w, l and ng

* OUT/3 divider: 10 Ru over 5 Ru, 745 k; the REF divider's unit (ratio matching)
* unit Ru w 0.5 um, not 1 um: a third of the distributed capacitance, whose lag along the
* divider's top moves the ripple's mean crossing off the strobe (doc/failures.md, Strobe
* 37 ns off the ripple's mean crossing).
XRS1  OUT  s_a1 VSS rppd w=0.5u l=97.5u b=0             $ unit Ru 49.7 k, low distributed C
XRS2  s_a1 s_a2 VSS rppd w=0.5u l=97.5u b=0
XRS3  s_a2 s_a3 VSS rppd w=0.5u l=97.5u b=0
XRS4  s_a3 s_a4 VSS rppd w=0.5u l=97.5u b=0
XRS5  s_a4 s_a5 VSS rppd w=0.5u l=97.5u b=0
XRS6  s_a5 s_a6 VSS rppd w=0.5u l=97.5u b=0
XRS7  s_a6 s_a7 VSS rppd w=0.5u l=97.5u b=0
XRS8  s_a7 s_a8 VSS rppd w=0.5u l=97.5u b=0
XRS9  s_a8 s_a9 VSS rppd w=0.5u l=97.5u b=0
XRS10 s_a9 S1   VSS rppd w=0.5u l=97.5u b=0             $ tap S1: source 166 k
XRS11 S1   s_b1 VSS rppd w=0.5u l=97.5u b=0
XRS12 s_b1 s_b2 VSS rppd w=0.5u l=97.5u b=0
XRS13 s_b2 s_b3 VSS rppd w=0.5u l=97.5u b=0
XRS14 s_b3 s_b4 VSS rppd w=0.5u l=97.5u b=0
XRS15 s_b4 VSS  VSS rppd w=0.5u l=97.5u b=0

* VDDH/6 divider: 20 Ru over 4 Ru, 1.19 M; both dividers' source resistance is 10/3 Ru
* (166 k), so the two chains have the same dynamics
XRR1  VDDH r_a1  VSS rppd w=0.5u l=97.5u b=0            $ unit Ru, as the OUT divider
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
XRR20 r_a19 R1    VSS rppd w=0.5u l=97.5u b=0           $ tap R1: source 166 k
XRR21 R1    r_b1  VSS rppd w=0.5u l=97.5u b=0
XRR22 r_b1  r_b2  VSS rppd w=0.5u l=97.5u b=0
XRR23 r_b2  r_b3  VSS rppd w=0.5u l=97.5u b=0
XRR24 r_b3  VSS   VSS rppd w=0.5u l=97.5u b=0

* section 1: the divider's source resistance (166 k) into C1
XC1S S1 VSS cap_cmim w=38.3u l=38.3u                    $ 2.2 pF: 166k * 2.2p = 0.37 us
XC1R R1 VSS cap_cmim w=38.3u l=38.3u                    $ as XC1S

* twin-T notch at the carrier: Rt = 247 k, Ct = 178 fF (3.7 MHz at tt, 3.0-4.5 MHz over corners)
* Hazard: the comparator strobes 17-27 ns before OUT's edges, far from the ripple's mean
* crossing; the notch takes out the fundamental, so the strobe's phase hardly matters
* (doc/bsd_duty.md, Ripple at the strobe).
XRTS1 S1   s_c1 VSS rppd w=0.5u l=485.8u b=0            $ Rt 247 k
XRTS2 s_c1 s_c2 VSS rppd w=0.5u l=485.8u b=0            $ Rt
XCTS3 s_c1 VSS cap_cmim w=10.9u l=10.9u                 $ 2 Ct: two Ct units for the ratio
XCTS4 s_c1 VSS cap_cmim w=10.9u l=10.9u
XCTS1 S1   s_n1 cap_cmim w=10.9u l=10.9u                $ Ct 178 fF; bottom plate on s_n1
XCTS2 s_c2 s_n1 cap_cmim w=10.9u l=10.9u                $ Ct; bottom plate on s_n1
XRTS3 s_n1 VSS VSS rppd w=0.5u l=242.9u b=0             $ Rt/2: half of XRTS1's length
XRTR1 R1   r_c1 VSS rppd w=0.5u l=485.8u b=0            $ REF chain as the SENSE chain
XRTR2 r_c1 r_c2 VSS rppd w=0.5u l=485.8u b=0
XCTR3 r_c1 VSS cap_cmim w=10.9u l=10.9u
XCTR4 r_c1 VSS cap_cmim w=10.9u l=10.9u
XCTR1 R1   r_n1 cap_cmim w=10.9u l=10.9u
XCTR2 r_c2 r_n1 cap_cmim w=10.9u l=10.9u
XRTR3 r_n1 VSS VSS rppd w=0.5u l=242.9u b=0

* section 2: R2 = 2 x 253 k rppd into C2 and the comparator gate
XR2S1 s_c2 s_c3  VSS rppd w=0.5u l=497.6u b=0           $ 506k * 0.4 pF = 0.2 us
XR2S2 s_c3 SENSE VSS rppd w=0.5u l=497.6u b=0
XR2R1 r_c2 r_c3  VSS rppd w=0.5u l=497.6u b=0           $ as XR2S1
XR2R2 r_c3 REF   VSS rppd w=0.5u l=497.6u b=0
XC2S SENSE VSS cap_cmim w=12.8u l=12.8u                 $ 0.25 pF, 0.4 pF with comparator gate
XC2R REF   VSS cap_cmim w=12.8u l=12.8u                 $ as XC2S; kickback common mode

* tie switch, on while RST_N is low: SENSE to REF
* Only the comparator nodes are tied: the first sections run free during reset and hold the
* true average, so the release instant does not matter (doc/failures.md, First decision
* depended on where in the PWM cycle reset was released).
XMT SENSE TIE REF VSS sg13_hv_nmos w=1u l=0.6u ng=1     $ Ron 3.7 k << R2; L 0.6: Vgs to VIO

* RST_N up-shifter, core to VIO: static, no quiescent current
XMI1P RSTB RST_N VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ core inverter, minimum
XMI1N RSTB RST_N VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMI2P RSTD RSTB  VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1 $ second inverter: true input
XMI2N RSTD RSTB  VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 $ minimum
XMLA  LY  RSTB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ Vgs <= VDD: 74 uA at 1.08 V
XMLB  LX  RSTD VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1   $ as XMLA: 6x the load
XMLC  LX  LY   VIO VIO sg13_hv_pmos w=0.3u l=2u ng=1    $ weak cross-coupled load, 12 uA
XMLD  LY  LX   VIO VIO sg13_hv_pmos w=0.3u l=2u ng=1    $ as XMLC
XMBP  TIE LY   VIO VIO sg13_hv_pmos w=1u l=0.5u ng=1    $ VIO buffer: TIE high in reset
XMBN  TIE LY   VSS VSS sg13_hv_nmos w=0.5u l=0.6u ng=1  $ L 0.6: Vgs to VIO

* estimated wire loads until drawn, about 0.2 fF per um: 1 fF at each joint, equal in both
* chains; the segments carry their own capacitance to the substrate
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
CWSN1 s_n1 VSS 3f                                       $ notch node and two bottom plates
CWRN1 r_n1 VSS 3f
CWS1 S1 VSS 2f                                          $ C1 tap, both chains alike
CWR1 R1 VSS 2f
CWTIE TIE VSS 3f                                        $ buffer to tie gate
CWRSTB RSTB VSS 2f
CWRSTD RSTD VSS 2f
CWLX LX VSS 2f
CWLY LY VSS 2f
.ends bsd_duty
