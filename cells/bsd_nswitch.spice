* bsd_nswitch: n-switch block, three stacked sg13_hv NMOS with a self-biased cascode
* widths: triode Ron of the kit model, tools/size_switch.py --rn 5 (5 ohm at tt, three devices)
.subckt bsd_nswitch OUT NIN VIO VSS VNB

* tapered buffer on VIO, non-inverting, taper about 3
* L 0.6 um (N) / 0.5 um (P): every gate here swings the full VIO
XB1P a1 NIN VIO VIO sg13_hv_pmos w=10u l=0.5u ng=1    $ input 40 fF: lshift drives 50 fF
XB1N a1 NIN VSS VSS sg13_hv_nmos w=5u l=0.6u ng=1
XB2P a2 a1 VIO VIO sg13_hv_pmos w=30u l=0.5u ng=3     $ taper 3
XB2N a2 a1 VSS VSS sg13_hv_nmos w=15u l=0.6u ng=2
XB3P a3 a2 VIO VIO sg13_hv_pmos w=90u l=0.5u ng=9     $ taper 3
XB3N a3 a2 VSS VSS sg13_hv_nmos w=45u l=0.6u ng=5
* Hazard: MN1's turn-on sets the slew of a hard-switched falling edge (the first edges after
* an idle, the duty extremes), where no load current moves OUT in the dead time. With a 60 um
* pull-up MN3 saw 4.13 V drain-source on the first edge after an idle high (stage run, ff
* models); 20 um took MN3 to 3.84 V there at sf_cold and to 3.92 V after VIO's return with
* OUT high (doc/failures.md, XB4P at 20 um); 10 um holds 3.68 V.
XB4P gn a3 VIO VIO sg13_hv_pmos w=10u l=0.5u ng=1     $ weak turn-on: hard-edge slew
XB4N gn a3 VSS VSS sg13_hv_nmos w=135u l=0.6u ng=14   $ strong turn-off into 3.4 pF

* output stack, 56 fingers of 20 um each
XMN1 n1 gn VSS VSS sg13_hv_nmos w=1120u l=0.6u ng=56  $ Ron 1.7 ohm tt, 1873 ohm*um
XMN2 n2 VNB n1 VSS sg13_hv_nmos w=1120u l=0.6u ng=56  $ gate VNB: same drive as MN1
XMN3 OUT g3 n2 VSS sg13_hv_nmos w=1120u l=0.6u ng=56  $ self-biased cascode, gate 3.4 pF

* self-bias of g3: static off level VNB + k*(OUT - VNB), k = R2/(R1+R2) = 0.66
XR1A OUT t VSS rhigh w=0.5e-6 l=63e-6   $ 204 k: R1 408 k in two, tap t
XR1B t g3 VSS rhigh w=0.5e-6 l=63e-6    $ 204 k: on-state VNB/R1 8 uA
XR2 g3 r2 VSS rhigh w=0.5e-6 l=244e-6    $ 790 k: k 0.66 with MN3's body effect
* C1, C2 by charge balance (D1): c = C1/(C1+C2) = 0.40; R1*C1 3.2 us <= R2*C2 9.2 us
* C2 returns to VSS, not through M5 (floating C2 lets g3 follow OUT) nor to VNB (40 pC an edge)
* one 50.91 um unit for both (MIM.g: 75 um square at most): C1 two units, C2 three, c 2/5
XC1A OUT g3 cap_cmim w=50.91e-6 l=50.91e-6   $ C1 7.8 pF: c 0.40
XC1B OUT g3 cap_cmim w=50.91e-6 l=50.91e-6
XC2A g3 VSS cap_cmim w=50.91e-6 l=50.91e-6   $ C2 11.7 pF: C1+C2 5.7x MN3 gate
XC2B g3 VSS cap_cmim w=50.91e-6 l=50.91e-6
XC2C g3 VSS cap_cmim w=50.91e-6 l=50.91e-6
XM5 r2 n2 VNB VSS sg13_hv_nmos w=2u l=1u ng=1     $ R2 return while off; Vgs to -VNB
* Hazard: near threshold (n2 - VNB about 1.3 V with the body 3 V down) M5 let r2 follow g3 to
* 4.8 V in the first off half-periods after VIO returned; its gate-drain then took 4.4 V at the
* next turn-on (startup bench, ss_hot). The MIM holds r2 at VNB over a half-period.
XCR2 r2 VNB cap_cmim w=26e-6 l=26e-6     $ 1.0 pF: r2 rises 0.2 V in 50 ns
* g3 to VNB while on: M4A gated from the tap t, M4B from n2, each in its own well.
* Hazard: one PMOS gated from n2 leaked R1's current while off (n2 sits one body-affected
* MN3 threshold under g3), which held g3 0.46 V under its divider level at sf_cold; t sits
* half of OUT - g3 above g3 while off and half of VNB under it while on.
XM4A m t g3 g3 sg13_hv_pmos w=4u l=1u ng=1       $ off by +0.9 V while off
XM4B VNB n2 m m sg13_hv_pmos w=4u l=1u ng=1      $ splits g3 - VNB with M4A
* Hazard: with M4A and M4B both off, m had no path but leakage; femtoamps took it to VNB and
* M4A's gate-drain to 4.8 V while idle high (stage bench, sf_cold). m now follows n2 while
* off (splits g3 - VNB); while on, M4B holds m at VNB and the resistor draws 1.6 uA into n2.
XRM m n2 VSS rhigh w=0.5e-6 l=617e-6     $ 2 M: m at n2 while off
.ends bsd_nswitch
