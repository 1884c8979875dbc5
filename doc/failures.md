# Design failures met

Each entry: what failed, the cause, the fix. Figures are from schematic runs at the corner named.

## Output stage and bias (bsd_nswitch, bsd_pswitch, bsd_bias)
1. **g3 and n2 ran away at turn-off (tt).** C2 sat across R2 through the return switch M5, which closes only after n2 rises, so C2 floated at the turn-off edge: g3 followed OUT to 9.6 V, n2 to 7.5 V, about 5 V on MN2. Fix: C2 from g3 to a fixed rail (VSS; VDDH on the p-side); only R2 is switched.
2. **VMID collapsed to 3.0-3.5 V.** With C2 returned to VNB/VMID, each edge pushed C2 x 3 V (40-90 pC) through a bias rail that can only sink. Fix: C2 returned to VSS/VDDH.
3. **VMID oscillated 2.9-4.9 V, then 4.3-4.75 V.** The VMID follower's current-source load slewed its control node at 2-6 uA and the sink overshot. Fix: a resistor load, leaving VMID as the only slow pole.
4. **Turn-on too fast for the stack.** n-side: with a 180-270 um last buffer pull-up, n1/n2 fell ahead of OUT and MN3 reached 3.88 V (sf_cold); at 90 um MN2 still reached 3.73 V (ff_cold). Fix: 60 um. p-side: a 420 um pull-down gave MP2 3.77 V (ff_cold). Fix: 210 um.
5. **Bias cascodes over 3.5 V (sf_cold).** The M1C cascode sat at 3.64 V and the MOC sink cascode at 3.58 V. Fix: M1C gate at 0.5 VMID, MOC gate at 0.75 VMID.
6. **VMID 8-40 mV under VDDH-VIO**, which put 3.51 V steady on p-side on-gates at ff_cold. Fix: upper reference resistor 1% shorter (+33 mV).
7. **VNB spiked to 3.69 V (ff_cold)** from MN2's gate charge with 20 pF. Fix: 60 pF.
8. **VNB stayed at 1-2 V with VIO absent:** nothing sourced it. Fix: 1 Mohm from VDDH feeding the VDDH/3 fallback follower.
9. **VMID shift 51 mV at 0.5 mA (fs_hot)** with a 40 um sink. Fix: 80 um.
10. **g3 0.3 V under VNB while on**: M4 at W/L 1/4 too weak. Fix: 2/2.

## Level shifter (bsd_lshift)
11. **A floating long-channel drain jumped to 9.6 V (tt).** The static pull-down XSA1 (0.15/10) dumped its channel charge onto a node of about 0.3 fF on turn-on. Fix: 10 fF of MIM on sa1 and sb1; the node stays at or below 2.7 V.
12. **A VIO latch node undershot to -0.55 V**, 3.85 V across its PMOS: a node released before the opposite PMOS turned on was pushed below VSS through the 4 um gate's overlap. Fix: the pull-down gate drivers rise fast and fall about 0.5 ns late (make before break); peak 3.53 V.
13. **The trim sweep read -2.2 to +2.7 ns steps**: it measured the first edge after an operating point that failed on alternate codes. Fix: measure the second edge of a 60 ns PWM period.
14. **Trim step 0.86 ns** with a 2.3 um unit leg (sized from the bad sweep). Fix: 1.75 um unit, 0.46-0.61 ns at tt.
15. **Rising and falling delays 1.05 ns apart**: the PIN path is longer than the NIN path. Fix: 2.5 extra units on the falling-edge stage; 0.08 ns apart at tt.
16. **A fixed VCAS top gate cannot serve the upper latch's pull-down in its on state (D2)**: once a pulled-down stack stops conducting, its source falls to 0 and the top gate sees about 6 V. Fix: the edges are written through coupling MIMs (strong pulsed path), the low level is held by NMOS followers from VDDH with their gate at VCAS, and the three-deep static pull-downs (top gate VCAS) only hold and restore the state against a weak PMOS pair.
17. **Open: trim step up to 0.76 ns at sf_cold** (scratch run; limit of the plan 0.625 ns): the bias current (VDD - Vgs)/R falls at 1.08 V and -20 C. Needs a reference that tracks the inverters' switching swing.
18. **Open: 3.709 V peak at ff_cold** (scratch run) on the NMOS gate of XPB1: the upper latch node overshoots VDDH by about 0.28 V on the capacitive kick. A smaller coupling MIM (3.8 um) made it worse (3.732 V).

## Duty sensor and comparator (bsd_duty, bsd_comp)
19. **Strobe 37 ns off the ripple's mean crossing** (0.09% strobe error, tt): the resistors' own capacitance along the 500 kohm divider top and an 815 kohm R2 add lag. Fix: 0.5 um wide divider units, 1.5 pF with a 557 kohm R2; 0.045%.
20. **First decision depended on where in the PWM cycle reset was released** (-0.23%): with both filter nodes tied during reset, the first node's ripple restarts from the wrong point. Fix: tie only SENSE to REF; the first section runs free and holds the true average.
21. **30 ps glitches on DEC near the offset**: both StrongARM outputs rose to about 1.1 V before separating and crossed the down-shifters' 0.7 V threshold. Fix: skewed VIO inverters (threshold about 2.0 V) ahead of the down-shift, and a NOR latch.
22. **Open: slow pole about 105 kHz at tt** (plan: >= 150 kHz at sf_cold): two equal 0.88 us sections split into 1.5 and 0.5 us through loading. Kept: a faster filter tried at tt (tau1 = tau2 = 0.7 us, 1 pF) cut the 8-step settling from 24.5 to 18.5 cycles but raised ripple to 0.39% and the strobe error to 0.08%. The SAR's per-bit waits are graded to the slow filter's settling (25, 29, 24, 19, 14 periods; about 30 us).
23. **Bench start state**: starting the sensor with only its capacitor nodes set left the divider's own capacitance charged wrongly, an artifact of up to 1.1%. Fix: every divider node at its average, the first node at the top of its triangle.
24. **Bench traps (ngspice .control)**: `>` and `<` redirect output, so `let a = b > c` wrote a file (use `gt`, `lt`); `let` vectors are lost after `linearize`; `meas ... find v(a,b)` fails (build a difference vector first).

## Calibration logic and its mixed-signal view
25. **The logic saw two clock edges per CLK edge (d_cosim, tt).** The input bridges had two thresholds (40% and 60% of VDD); between them the bridge hands the logic an unknown level, and Verilog counts 0-x and x-1 as two rising edges, so the bit waits ran short and uneven. Fix: one threshold at half the core supply (rtl/bsd_cal.spice).

## Benches
26. **`{vddh}` inside a .control `let` is read as the node vector vddh**, not the parameter. Fix: supply values taken with `meas` on the pin.
27. **reltol=1e-3 moved the pretrim duty error by 0.8 points** (-0.643% at reltol 1e-4 and 1e-5, +0.171% at 1e-3, whole circuit, tt). The project keeps reltol=1e-4 with gear integration.
28. **The pretrim figure read -0.65% where the settled driver gives about +0.16% (tt).** The bench judged 1-2 us after its loaded start, while the self-bias networks and VMID were still settling (16 us run: -1.9% in the first us, +0.13% over 4-5 us, +0.15 to +0.19% from 5 to 16 us). Fix: the bench judges 5-6 us.

## Start-up (whole circuit)
29. **The startup bench stopped at the first p-switch turn-on ('Timestep too small', node vddh, tt).** C2 of the p-side self-bias went wholly to VDDH, so g3p followed 0.69 of the VDDH ramp (4.9 V) and decayed towards its 1.9 V off level with a 10 us time constant; MP3 then held 5.1 V off and about 6 V at turn-on, where its GIDL and impact-ionisation currents ran away. Fix: C2 split, 10.9 pF to VDDH and 20.2 pF to the substrate (both AC ground at an edge, the charge-balance ratio unchanged): g3p follows 0.24 of VDDH, its static level.
30. **VCAS followed the VDDH ramp to 7.26 V instead of 6.0 V** (10 pF all to VDDH with a 4 us divider), so XSA2/XSB2 of the upper latch saw 3.8 V on the first edges. Fix: 5 pF to VDDH and 5 pF to VMID, a compensated divider.
31. **Tried and reverted: 2 pF from the VMID reference node to VDDH** against VMID's 0.2 V sag after the ramp: the node followed VDDH up before the reference was biased, VMID sat at VDDH - 0.9 V and the p-switch never turned on.
32. **Tried and reverted: 31.5 pF from VNB to VDDH** for the VDDH-first start: VNB reached 2.07 V instead of 1.26 V, but went to -0.67 V when VDDH fell, and MP2 reached 4.11 V after VIO returned.
33. **Open: start-up stress 6.06 V (startup bench, tt).** With VIO absent and VDDH up, the upper latch's middle static pull-downs XSA2/XSB2 have their gates at VIO = 0 while their drains sit at 5-6 V (gate-drain 5.1-6.1 V); the VNB fallback only sinks, so VNB falls to 1.2 V when VIO drops and XMC sees 4.2-4.4 V; when VIO returns VMID drops 1.8 V and M4P/MP2 see 4.2-4.4 V; MP3 sees 4.26 V on the first hard turn-on after idle. Needs: those gates on VNB (a new bsd_lshift port), a VNB fallback that sources, and a VMID that follows VIO's return without a step.

## Whole circuit at the corners
34. **Open: duty error after trim 1.009% at sf_cold** (cal bench, whole circuit, schematic; limit 1.0%). The search ended at code 0 with +0.41% left at 50% (pretrim there +0.39%), so the sensor and comparator read about 0.3% low at sf_cold; the 90% window then adds the dead-time term. Not yet separated between the dividers' ratio (rppd segments at different voltages to their body) and the strobe error at -20 C.
35. **The efficiency bench judged 1-3 us after its loaded start**, while the bias and self-bias networks still settle (about 4 us, see 28). Fix: judged over 4-6 us.

## Second round: corners, first edges, cost

### Output stage
36. **Hard-switched first edges over the peak limit (stage bench from an operating point).** After a long idle the load capacitor sits at the idle level, so the first edges are hard-switched: no load current moves OUT in the dead time, and the turning-on switch slews OUT alone. With the p-side buffer's 210 um turn-on pull-down, p2 ran ahead of OUT and MP3 saw 4.32 V drain-source on the first rising edge after an idle low; with the n-side's 60 um turn-on pull-up, MN3 saw 4.13 V on the first falling edge after an idle high (ff models at -20 C; 4.14 and 4.08 V at tt). The excess decayed over 5-8 periods as the load came to its mean, not with the self-bias time constants. Fix: weaker turn-on stages (p-side pull-down 60 um, n-side pull-up 10 um); the same stage runs gave 3.53 and 3.47 V. Those scratch stage runs kept the typical supplies (7.8/3.3 V) with the fast and slow models (see doc/simulation.md, a copied deck keeps its corner's supplies); the whole circuit at ff_cold's 8.4/3.45 V still reached 4.10 V on MN3 on the first falling edge after an idle high (stress bench, open: signoff/pending, stress_peak).
37. **Two runs in one deck with d_cosim hang.** A second `tran` after `alter` waited for the co-simulator forever, and `alterparam` with `reset` left d_cosim with no ports ("mismatched XSPICE/co-simulator input counts 4/0"). Fix: the analog blocks sit in bsd_core below the logic; benches that hold the logic in reset tie its reset levels and run without d_cosim.

### Bias (bsd_bias)
38. **Follower quiescent 35-74 uA instead of the designed 22 uA** (bias bench operating points): replica devices with different finger widths, and L 0.5 um (DIBL at 3 V against 1 V on the replicas). Fix: equal fingers, L 1 um.
39. **MC2 drain-source 3.6-4.4 V:** the mirror diode sat directly on MC2's drain. Fix: RD = 0.5 RB in series.
40. **VNB followed a falling VIO down to 1.25 V, MC saw 4.9 V:** the single pass device opened only below about 0.8 V of VIO. Fix: a self-opening pass MPA1, 1 pF on its gate node, MPB sourced from VNB. Tried and reverted: the pass gate pulled to gf (body effect left the pull-down off at sf_cold, VNB rose to 3.8 V); a compensated tap with 1 pF from VDDH (the tap went to -0.5 to -0.9 V when VDDH fell).
41. **With VDDH first, MC saw 5.1 V:** the 1.5 uA tap and a 4 um follower lagged a 2 us ramp. Fix: 4.5 uA tap, 40 um follower.
42. **Loop offset -35 to -60 mV:** MK's drain at 1.4-1.75 V against its diode's 0.84 V, with L 2 um. Fix: L 6 um; offset 6-15 mV.
43. **VDDH falling with VIO absent took the chain's bottom node to -0.38 V and VMID to -0.30 V.** Fix: 0.63 split on VMID and part of the integrating capacitor to VSS; lowest node -0.22 to -0.29 V (d1).
44. **Phase margin 51 deg at fs_hot** with 120 kohm degeneration and no zero. Fix: 200 kohm and a 450 kohm zero resistor; 64 deg.
45. **Open: VDDH - VMID peaks at 3.57-4.03 V for about 0.5 us on a 2 us VIO-first VDDH ramp** (bias bench): the loop cannot follow a ramp that steep, and how much of VDDH the integrating node follows passively trades this ramp against VDDH falling with VIO absent (all of VDDH: ramp peak 3.5-3.7 V but node a fell to -0.72 V; three quarters: -0.39 V and 3.90 V). A switched capacitor keyed to VIO left a floating plate at 5 V and kicked VMID when VIO fell.

### Duty sensor and comparator
46. **Comparator offset about 8 mV sigma** (sense bench, 20 seeds, tt: worst -21.1 mV, -0.87% duty): the strong tail gave no gain before the latch, so the latch pairs set the offset. Fix: 1/2 um tail and a 32 um2 pair; 1.96 mV sigma, worst seed 0.26% duty.
47. **Tried and reverted: 16 um2 latch devices and a 64 um2 pair with the old tail.** The comparator decided by its own imbalance: the no-mismatch run flipped at -52 mV and every seed hit the search rail.
48. **Sense bench stopped at one seed ('timestep too small', node vdd):** the NOR output latch sat mid-rail in an operating point. Fix: `.ic` on Q and QB.
49. **Duty after trim 1.009% at sf_cold was the sensor starting empty** (scratch copy of the cal deck at sf_cold): at the first strobe SENSE-REF read -0.06% against +0.35% true, the MSB was lost and the search ended at code 0. The divider ratio (+0.0004%), the strobe error (+0.038%) and the comparator offset (0.0004 mV) were not the cause. From empty the sensor needs about 11-12 us of PWM to come within 0.05%. Fix: the calibration interface asks for PWM running before RST_N rises (doc/ports.md), and the cal bench starts with the sensor filled.
50. **Open: a faster two-section sensor is out of reach.** For two RC sections the ripple at 4 MHz goes as 1/(tau_a tau_b) and the slow pole is at least about 1.25 sqrt(tau_a tau_b); ripple <= 0.3% at fs_hot then puts the slow pole at 1.47 us (108 kHz) at sf_cold. Three and four sections (ideal-RC search) put the strobe near the ripple's peak. A sensor that integrates over whole carrier periods is not built.

### Level shifter (bsd_lshift)
51. **Operating point failed on floating trim-leg plates** (scratch op of the lshift deck, tt): the bottom plates of off legs connected only to an off switch, so every gmin and source step failed; without the MIMs the op converged, and a 10 Mohm path converged where 100 Mohm did not. Fix: a transmission gate on each off cell ties its plate to the starved node. The block's operating point with PWM held high still needs ngspice's transient fallback (open).
52. **Trim steps not linear** (old cell): carry steps 20-30% large; one transmission gate per leg gave each leg a fixed offset (the 8-unit leg counted as 9.0 units), and multi-finger switches do not scale. Fix: repeated unit cells (MIM, switch, transmission gate); steps within 3% at each corner (scratch runs of stage A).
53. **Trim step 0.336-0.746 ns over the corners with the delay bias from VDD** (scratch runs of stage A): the current (VDD - Vgs)/R fell at 1.08 V and -20 C. Fix: the bias from VIO through rppd and skewed trip inverters that trip near Vth, so the swing tracks VDD; 0.379-0.606 ns. Tried and dropped: a self-biased Vgs/R reference (spread ratio 1.31, but its operating point failed) and a 2Vgs - Vgs follower reference (ratio 1.57).
54. **The one-run trim sweep misread codes** when it overlapped the bench's VIO removal, and with a 49 ns window at ss_hot. Fix: VIO removed after the sweep; 80 ns windows.
55. **Open: with VIO absent, XSB2 holds VCAS - VNB = VDDH/2 drain-source** (lshift bench, sf_cold: 3.78 V steady, against 3.6 V). A fourth device in the static stack or a higher middle gate is not built.

### Whole circuit from an idle
56. **M5 under threshold at sf_cold (stress bench, idle high).** The R2 return switch M5 of bsd_nswitch has its gate on n2 and its source on VNB; at VDDH 8.4 V, VIO 3.15 V and -20 C its Vgs is about 1.2 V with its body 3.15 V below its source, under threshold, so R2 carries no current and g3's static level is not held by R1/R2: after an idle high MN3 held 3.95 V drain-source (steady) and M5 4.63 V gate-drain (peak). Tried in a scratch operating point: M5's gate on g3 (Vgs = g3 - VNB, 2.3-3.5 V while off, 0 while on) held r2 at VNB, but g3 still crept with n2's leakage (5.76 V after a 100 us idle, 5.87 V after 400 us). Open.
57. **The transient fallback is a short idle, not a settled one.** Every whole-circuit bench's operating point converges only through ngspice's transient fallback, which runs 10 us by default; slow nodes do not settle in it: at sf_cold g3p sat 130 mV under its value after a 100 us transient operating point (idle low), g3 0.34 V under (idle high, 5.43 against 5.77 V), r2 at g3 instead of VNB. Nodesets on the latches (q1, q2, ua, ub, the comparator's and the sensor's latches) did not make Newton converge. Open.
58. **The R2 return M5 is not under threshold in a settled idle; M4 leaks instead** (scratch operating point of bsd_nswitch alone at sf_cold, NIN low, OUT held at 8.4 V, VNB at VIO; Newton converged). Settled, n2 sits at 5.20 V, so M5 has 2.05 V gate-source and carries 2.7 uA, and r2 sits at VNB; g3 settles at 6.14 V, MN3 holds 3.20 V drain-source, MN2 2.63 V. What pulls g3 under its divider level (6.6 V) is M4: its gate n2 sits one MN3 threshold (1.37 V with body effect) under g3, above M4's 0.70 V, so M4 carries 1.28 uA of R1's 5.55 uA while the switch is off. The 3.95 V of the stress bench at sf_cold came from a start state that had not settled (**The transient fallback is a short idle, not a settled one**), not from the circuit's idle. Open: the stress bench's start state; M4's leak.

## Third round: cost and the sensor

### Duty sensor (bsd_duty)
59. **Strobe 30-40 ns before the ripple's mean crossing in the whole circuit** (duty bench with OUT 21 ns after CLK, old sensor: +0.093% at tt, +0.131% at fs_hot, against +0.045/+0.058% with OUT's edge on the strobe). OUT's edges come 19-29 ns after CLK in the whole circuit (scratch copies of the pretrim deck) and the resistors' own capacitance adds 11-16 ns of lag (AC runs), which the old duty bench hid by putting OUT's edge on the strobe. Fix: a twin-T notch at the carrier in each chain (REF an exact copy of SENSE), so the strobe's phase hardly matters (0.0003-0.0012% per ns); the duty bench now puts OUT 21 ns after CLK. Closes **Open: slow pole about 105 kHz at tt** and **Open: a faster two-section sensor is out of reach**: the slow pole is now 161-238 kHz over the corners (ss_hot the slowest, not sf_cold), the strobe error within 0.065%.
60. **Tried and dropped: a 150 kHz two-section sensor, with and without a lead capacitor from OUT to S1** (lumped model fitted to the kit): the ripple doubled and the strobe error was 0.23-0.43%; the lead capacitor realigns one corner but moves the error 0.015% per ns of driver delay, about +-0.07% over the corners.
61. **The duty bench judged the tie settling against an unsettled value** (scratch, ss_hot): with the reference taken 4-6 us after reset release the settling read 3.63 us, with it taken 6-8 us after, 3.88 us. Fix: the later reference.
62. **Comparator kickback four times larger with 0.4 pF at its input** (comp bench at tt, common mode 155 to 602 mV, differential 5.0 to 21.0 mV): the notch's smaller second section. Accepted: common mode, estimated at about 0.01% at the next strobe.

### Level shifter (bsd_lshift)
63. **Binary trim legs with square MIMs and minimum-size passes: carry steps 0.75-1.24 units over the corners** (leg-charge runs of tools/size_lshift.py). The fixed per-leg parasitics rode on MIM area, which follows the +-10% MIM corner, and the pass's RC grew with the weight. Fix: MIM strips of a fixed 1.5 um width whose length scales with the weight, the switch and the pass scaled to the weight; carry steps 1.00-1.13 over the corners.
64. **The first code step read small** (lshift bench, old design at tt: step_min 0.364 ns): the first PIN edge after the operating point came 0.157 ns late (10.009 against 9.853 ns, a2 and NIN equal), not a trim effect. Fix: a settling pulse before the first code; old design at tt 0.364 to 0.460 ns.
65. **'timestep too small' in the lshift bench** at tt at 1659 ns (node vdd) with a 1 ns largest step, and at ss_hot and sf_cold at 784 ns (node vio) with 2 ns: each time a trip inverter began to switch after a slow ramp. Removing either stage-b device also let the 1 ns run pass, so it is numerical. Fix: 0.5 ns largest step in the bench (old design at tt: 296 to 472 s CPU).
66. **Step 0.627 ns at ss_hot with a 3.5 fF unit, 0.362 ns at ff_cold with 3.38 fF.** Fix: 3.47 fF, the per-leg offset set on the bench (0.015 um under the charge table's value). The spread over the corners (ratio 1.63 against the window's 1.67) comes from the delay bias and the swing, not the legs, so the margins are about 1% at each end (0.379 ns ff_cold, 0.617 ns ss_hot).

### Benches
67. **Tried and dropped: the cal bench's 10% and 90% windows after a short spell at no and full duty** (0% for 1.75 us before 10%, 100% for 2.25 us before 90%, each window then after 1 us; t10 23 us, 31 us in all). At tt against the 35 us bench (same design, scratch signoff sim runs): e50 +0.097 against +0.072%, e10 -0.366 against -0.311%, e90 +0.471 against +0.476%; e10 moved 0.055 points, over the 0.03 accepted for a setting. Kept: the 35 us bench.
68. **Open: the cal bench stops on 'timestep too small' at ff_cold (9.14 us) and fs_hot (10.64 us, node vddh)** with the analog trtol kept (set xtrtol=7), scratch signoff sim runs after the binary trim legs and the notch sensor; fs_hot ran to the end in run CI1 at trtol 1 with the old level shifter. As in **ff_cold 'timestep too small'** (doc/simulation.md), the step is cut down to 1.25e-21 s; not traced yet.
69. **The cal bench ran past its time limit** (run CI1; scratch runs at tt). Cause: ngspice lowers trtol from 7 to 1 for the whole circuit whenever an A device is present (the logic's bridges and d_cosim), which doubled the time points in every switching burst. Fix: `set xtrtol=7` in the cal deck, the step control of every other bench; at tt trim +2 both ways, e50/e10/e90 within 0.005 points, 24.2 to 14.8 CPU-min (doc/simulation.md).
70. **Open: a failed operating point drops the benches' `.ic` values.** Where Newton fails, ngspice's transient fallback starts from its own solution, so a loaded start (the load capacitor at VDDH/2) is not applied (scratch pretrim deck with the unit-cell level shifter: lmid 0.11 mV at t = 0). With the binary legs the pretrim operating point at tt converges and keeps its `.ic`; the stress bench's and the ff_cold decks' do not.


## Fourth round: a settled start, start-up, solver stops

### Output stage (bsd_nswitch)
71. **M4 leaked while the switch was off** (scratch operating points of bsd_nswitch alone at the five corners, switch off, OUT at VDDH, VNB at VIO). Cause: with its gate on n2, M4 sat one body-affected MN3 threshold under g3, above its own threshold, so it carried part of R1's current and held g3 at 6.14 V against the divider's 6.6 V at sf_cold (k 0.569-0.624 against 0.66). Fix: R1 split at a tap t; M4A (gate on t, 0.9 V above g3 while off) in series with M4B (gate n2); k 0.660-0.662 at every corner, and at sf_cold MN3 holds 2.79 V, MN2 3.04 V. Closes **The R2 return M5 is not under threshold in a settled idle; M4 leaks instead** and **M5 under threshold at sf_cold**.
72. **Tried and dropped: a self-bias four times faster** (R1 and R2 scaled by 1/4, scratch stage run at sf_cold): the first-edge peak on MN3 was the same (3.672 V) but decayed more slowly (3.556 V at period 8 against 3.326 V by period 5), M5 rose to 3.65 V and g3's on level sagged 0.1 V more; about 23 uA more idle by hand. The plan's 0.5 us would add about 70 uA on each side, past the 200 uA idle limit.

### Level shifter and bias (bsd_lshift, bsd_bias)
73. **sa2 and sb2 stayed charged after power-down** (startup bench, old design: XSA3 gate-source 4.47 V at tt, 5.07 V at fs_hot, at 23.9-24 us, after VDDH fell with VIO absent): nothing discharged them while XSA3 and XSA2 were off. Fix: XDA2, XDB2, small PMOS with gate and well at VCAS, so the nodes fall with VCAS.
74. **The middle static pull-downs on VNB held up to VDDH/2** with VIO absent, and XSA2 took 4.01 V drain-source on the first edge after VIO returned (startup bench at fs_hot, old design). Fix: their gate from an internal compensated rhigh divider at 0.45 VDDH (6.2 Mohm, 1.4 uA); bsd_lshift loses its VNB port. Closes **Open: with VIO absent, XSB2 holds VCAS - VNB = VDDH/2 drain-source**.
75. **VMID lagged a 2 us VDDH ramp** (bias bench: VDDH - VMID 3.77 V at tt, 4.03 V at sf_cold): the loop's node a slews about 1.5 V/us against the ramp's 4.2 V/us. Fix: a ramp boost, 0.5 pF charged through a PMOS diode from VDDH and mirrored 1:1 onto node a, which pulls only while VDDH rises; ramp peak 3.09-3.41 V over the corners. Tried and dropped: an RC gate detector (3.90 V at ff_cold, 3.83 V at fs_hot: it followed the resistor's corner and temperature). Closes **Open: VDDH - VMID peaks at 3.57-4.03 V for about 0.5 us**.
76. **Tried and dropped: 1 Mohm rhigh pull-downs on sa and sab** against their undershoot while VDDH falls with VIO absent: the resistors' own capacitance slowed the sa edges (scratch lshift runs at tt: rising delay +0.25 ns, n-side dead time 1.01 to 0.69 ns). Open: sa and sab reach -0.39 to -0.47 V in the startup bench while VDDH falls with VIO absent.

### Duty comparator (bsd_comp)
77. **The comparator's tail node floated while its clock was stopped** (stress bench from a 100 us held idle: XMT drain-source 3.598 V at ss_hot, 3.635 V at fs_hot, over the 3.6 V limit, and 8-10 mV of settling drift): with the tail off and the outputs reset, TL followed the inputs down as SENSE fell after an idle high, to -0.44 V, where its n-wells clamp. Fix: a weak keeper PMOS (0.3/20 um, gate on VSS) from VIO to TL, which holds TL a pair Vgs above the inputs; comp bench at tt: offset -0.0005 mV, decision 7.5 ns (10.9 before), kick 21.3 mV differential (21.0 before); sense bench at tt, 20 seeds: worst 0.222% (0.227% before).

### Benches and the solver
78. **The stress bench's start was ngspice's 10 us transient fallback** (stress bench at sf_cold, old design: steady 3.950 V, peak 4.628 V, both MN3, with g3 at 5.43 V). Fix: each run starts from a 100 us held idle (`optran 1 1 1 100n 100u 0`: the operating point taken from a 100 us transient with the sources at their values, no ramp), about 2 s more a run; on the old circuit g3 still crept with M4's leak (5.77, 5.93, 6.06 V after 0.1, 1, 10 ms), with the mend it sits at 6.614 V after 0.1 ms, its own operating point. Same design, 3 us run: 10 us fallback 3.950/4.628 V, 100 us idle 3.716/4.374 V. A 10 us largest step in the idle stopped on 'timestep too small'.
79. **The 3 us stress run was not settled** (8 us scratch stress run at sf_cold, mended n-switch): the worst of the last 8 periods moved 23 mV at 3 us while VMID returned from 5.49 V (after 0.5 us of switching) to its held 5.27 V over about 8 us. Fix: 6.5 us (drift 4.1/4.3 mV at sf_cold); the stress bench now costs 11-15 CPU-min a corner (open: ci-time; a VMID that settles within about 2 us would allow 3 us runs).
80. **'timestep too small' at stage b of the level shifter** (cal bench at ff_cold 9.137 us and fs_hot 10.639 us; startup bench at ff_cold 4.96 us and sf_cold 29.066 us; pretrim at the sf_cold_vio_high crossing 3.139 us; scratch copies of each). Each stop came 10-15 ns after a PWM falling edge, at the 1 ns largest step, as stage b's starved node xb ramped down through the trip of XIB1 and b1 began to rise; nothing else moved and no device was over 3.45 V. The last accepted point is sound (against a 0.5 ns run of the same deck: b1 within 6.7 mV, every other node within 0.2 mV), yet no step from it converges, down to 1e-20 s; 'node vddh' is only where the 1 uF board capacitor leaves the matrix at such steps. `itl4=100` stops at the same instant; a 0.5 ns step, 5 fF in place of 1 fF on yb and b1, XBP or XBN removed, 100 nF of board decoupling, or saving fewer vectors each gets past it. Workaround: a 0.5 ns largest step in every whole-circuit bench (cal at tt and sf_cold: e50/e10/e90 within 0.003 points of the 1 ns run, trim unchanged; cal 15 to about 18 CPU-min at tt). Open: the mechanism. Closes **Open: the cal bench stops on 'timestep too small' at ff_cold (9.14 us) and fs_hot (10.64 us, node vddh)**.
81. **Open: the cal bench costs 16-19 CPU-min a corner** against the plan's 8 (scratch signoff sim runs, 0.5 ns step). In a 3 us cut of the cal deck at tt, emptying bsd_comp and bsd_duty cut the CPU time by 36% at the same points and iterations: the comparator's 27 sg13_hv devices and the sensor's 49 rppd segments cost per iteration, while the bursts after each edge come from the level shifter, the two buffers and the stacks in sequence.
82. **Open: 'timestep too small' at ff_cold 11 ns after a PWM rising edge** (run CI3 on commit 4f8d752: the efficiency and pretrim benches both stopped at 4.26 us, node vddh, with the 0.5 ns largest step). pretrim at ff_cold ran to the end on commit 15e3728, before the 1 pF on the n-switch's r2 (scratch signoff sim run), so this stop too moves with small changes of the circuit. Not traced yet.
83. **'timestep too small' at ff_cold, traced: stage a's trip** (run CI3: efficiency and pretrim at 4.26136 us, the planted-fault stress run at 4.36 us; scratch copy D1 of the pretrim run, every node saved). The stop came as stage a's starved node xa fell through 0.55 V and its trip inverter's output a1 rose over the last three 0.5 ns points, the stage-b stop of entry 80 one stage earlier; the operating points of these decks had come from ngspice's transient fallback. Fix: `rshunt=1e12` in the sign-off options (1 Tohm from every node to ground): the operating points converge by gmin stepping and the three runs pass (efficiency at ff_cold 90.90%, the planted fault's stress at ff_cold 5.91 V peak, scratch runs V1). Figures before and after at tt and sf_cold are in doc/simulation.md ("rshunt"); the stop's mechanism is still not known, and the 0.5 ns step stays.
84. **M4A's gate-drain at 4.8 V while idle high: the node between M4A and M4B floated** (stage bench with rshunt 1e12, run X2 and scratch runs: 4.81 V at sf_cold, 4.94 V at ss_cold, 4.12 V at ss_cold with rshunt 1e15; 3.25 V with no rshunt). With the n-switch off both PMOS are off, so m had no path but leakage, and a few femtoamps decided where it sat; at VNB, M4A held t - VNB across its gate and drain. The stress bench had not shown it: its idle-high run starts from a 100 us held idle, in which m barely moves. Fix: 2 Mohm from m to n2 (XRM), which holds m at n2 while off and draws 1.6 uA into n2 while on; stage bench after: sf_cold 3.173 / 3.692 V steady / peak, ff_cold 3.460 / 3.784 V (XB2P, MP3), ss_cold 3.255 V steady (scratch runs, schematic).
85. **MP2 at 4.55 V drain-source on the first turn-on after an idle low at ss_cold: only MP1's leakage fed p1 and p2** (stage bench at the ss_cold crossing, rshunt 1e12; 3.82 V with no rshunt). While the p-switch is off MP3 pulls p2 down to g3p + |Vtp| and nothing but MP1's off current holds p1 and p2 up; a leak of 1 pA a volt took p2 to 1.19 V. A 2 Mohm pull-up from VMID on p2 moved the worst to MP1 (4.38 V), since p1 still fell. Fix: 2 Mohm from VDDH to p1 (XRPF), about 1 uA while off, which sets p1 at VMID + |Vtp| through MP2 and MP3; stage bench after: ss_cold 3.252 / 3.708 V, sf_cold 3.172 / 3.669 V (scratch runs, schematic).

86. **'timestep too small' at ff_cold again, stress bench at 5.21136 us** (scratch signoff sim run on commit 475a439, after the XRM and XRPF mends; a scratch copy of run 1 with every node saved stops at the same instant). The last three accepted points, at the 0.5 ns largest step, carry stage a's trip output a1 from 0.04 to 0.56 V while xa falls through 0.55 V: the same numbers as the pretrim stop of "'timestep too small' at ff_cold, traced: stage a's trip", so rshunt had only moved the circuit off the point. A node of a few femtofarads holds too little charge for the step control to shorten the step while it swings. Fix: the trip and delay-output nodes of the level shifter's starved stages (a1, a2, b1, d, c1, c2, e1, dd) carry 5 fF of wire estimate instead of 1-3 fF, about 25 um of wire with the next gate's tab; the copy with 5 fF on a1 and a2 only, and the one with all eight, both ran through. The mechanism is a reading of the step control, not a proof.

## Layout (bsd_nswitch drawn)
87. **TGO.a at the ends of the stack's substrate ties** (scratch DRC run D1, the kit's deck): the thick-oxide marker ended on the ties' right ends, 0 um past their Activ. Fix: the marker 0.3 um past the ties.
88. **M3.b in the buffer** (scratch DRC run D2, four places): the Metal3 tab taking a stage's output to the next gate ran 0.2 um beside the stage's own NMOS drain bus, the same net but a notch under 0.21 um. Fix: the stage's output Metal3 covers the whole stage between its two drain buses, and the tab leaves from it.
89. **Open: LVS refuses the schematic's estimated wire loads** (signoff run L1): "the schematic holds ideal elements, which can't be drawn: cw_a1, cw_a2, cw_a3, cw_gn, cw_n1 and 5 more". Without the ten cw_* lines (scratch copy, run S1) LVS passes. The whole circuit still simulates them until driver.toml takes the layout.
90. **Open: n1 and n2 carry 736 and 758 fF of wiring against 30 fF estimated** (signoff run L1, extracted "c"): Metal2 and Metal3 stacked over every source and drain column for the 100 mA lie side by side across each stack device, about 320 fF drain to source in each. gn has 214 fF (60 estimated) and g3 331 fF (20 estimated).
91. **The stage bench's idle-high operating point fails with the drawn n-switch** (scratch signoff sim runs G3 at sf_cold: MN3 3.496 V steady, 4.131 V peak on the first edge after idle high). ngspice reports a singular matrix at the R1/R2 unit junctions, gmin and source stepping fail, and the 10 us transient fallback leaves g3 at 6.47 V and n2 at 5.21 V against 6.64 and 5.63 V settled. Workaround: the stress bench's 100 us held idle (`optran 1 1 1 100n 100u 0`); from it the drawn block gives the schematic's figures (run G4: 3.173/3.691 V, MN3 3.667 V). Open: why 47 rhigh units in series defeat gmin stepping where three segments did not.
92. **The stage bench's idle-high operating point failed with the drawn n-switch: Magic's rhigh bodies held by 1e15 ohm only.** Magic extracts the body of each rhigh unit as a net of its own, joined to nothing but its capacitance (about 1 fF to VSS); signoff ties each off with 1e15 ohm, a 1e-15 S pivot under ngspice's pivtol of 1e-13. Run G3's circuit (commit 5ece4f2: drawing without XRM, p-switch without XRPF, no rshunt), rerun as a scratch deck at sf_cold, failed as G3 did: singular matrix, dynamic and true gmin and source stepping failed, and the transient fallback left g3 at 6.05 V. The same deck converged by dynamic gmin stepping with the 51 body nets and their capacitors taken out, or with each tie at 1e12 ohm, and still fell back with R1A, R1B and R2 each joined into one resistor (singular at t then). So the cause was the body ties, not the 47 units in series; the warnings named unit heads, not the body nets. rshunt 1e12 (since commit 9aec16d) gives every node 1e-12 S, and with XRPF the deck converged even without rshunt, so the sign-off runs no longer showed it. Fix: tools/merge_fingers.py drops every net that signoff ties off and no device touches, with its capacitors (63 nets, 119 fF of 2127 fF; the kit's rhigh model carries the body's capacitance itself). Closes **The stage bench's idle-high operating point fails with the drawn n-switch**.
93. **LVS: the drawing lacked XRM and the schematic carried estimated wire loads** (runs L1, L2). Fix: XRM drawn as 12 rhigh units of 51.415 um (617.0 um) in a row left of CR2; the ten cw_* lines are gone from cells/bsd_nswitch.spice, since driver.toml now simulates the extracted block. LVS: 24 devices and 5 ports match (run L5). Closes **Open: LVS refuses the schematic's estimated wire loads**.
94. **n1 and n2 with their drawn wiring in the whole circuit** (stage runs E4, E5, E7 at sf_cold, tt, ff_cold and pretrim E6 at tt, against H1-H4 on the schematic; doc/bsd_nswitch_layout.md): with 0.74 and 0.76 pF on n1 and n2, 0.32 pF of it across each stack device, MN2 takes up to 0.44 V less on the edges and MN1 up to 0.29 V more (3.24 V at ff_cold, 2.98 V on the schematic); MN3's peak (3.667 against 3.669 V at sf_cold), the swing and the bench's worst devices are unchanged, and the duty error before trim at tt moves from 0.405 to 0.418%. No fix needed at these corners; ss_hot, fs_hot and the other benches wait for a CI run. Closes **Open: n1 and n2 carry 736 and 758 fF of wiring against 30 fF estimated** as far as these runs go.

## Duty error at 10% and 90% duty (bsd_lshift, switch buffers)

Runs named here are scratch `signoff sim` runs of the pretrim_duty bench (doc/benches.md) and
the stage bench, schematic, on commit 5069256 with the change named. D0 is the circuit before.

95. **The part of the duty error that grows with distance from 50%, (e90 - e10)/2, was 0.70
    points at ss_hot and 0.61 at fs_hot before trim** (runs D0; cal bench after trim, run CI5:
    0.63 and 0.56; budget 0.35). At 10% the rising edge is hard-switched and the falling edge
    soft, at 90% the reverse, so e90 - e10 carries both dead times and the extra time of both
    hard edges: at ss_hot OUT fell 1.98 ns later at 90% than at 10% and rose 1.09 ns earlier.
    Dead time at the gates (ss_hot) 2.43-2.77 ns on the p side, 1.57-1.66 ns on the n side;
    MN1's 10 um turn-on took 3.57 ns from its gate at 0.7 V to OUT at half VDDH on the hard
    edge, against 1.40 ns on the soft one. The n-side dead time was already under 1 ns at
    fs_hot (0.87 ns at 10%). Terms: doc/bsd_lshift.md, "Duty error at 10% and 90%".
96. **Attempt 1: a faster hard edge and a shorter p-side dead time missed the budget** (runs D1:
    XB4P of bsd_nswitch 20 um, stage c's mirror XMCC 2 um, stage e's MIM 1.75 x 3.25 um).
    Spread 0.526 points at ss_hot (e10 -0.014, e90 +1.038), 0.440 at fs_hot, 0.237 at ff_cold;
    MN1's hard edge 3.57 to 2.46 ns at ss_hot; p-side dead time 1.007 ns at ff_cold, 1.79 ns at
    ss_hot; n-side 0.92 ns at fs_hot, 1.82 ns at ss_hot. Cause: every delay that sets a dead
    time (stage c and e on the core rail, the latches, both buffers) is 1.6-1.8 times longer at
    ss_hot than at the corner that sets its least value (ff_cold for p, fs_hot for n, where the
    PMOS-limited p-off path runs 1.7 ns behind the n-on path, against 0.85 ns at ff_cold), so a
    dead time of 1 ns there is about 1.8-2 ns at ss_hot. A 30 um XB4P took MN3 to 3.851 V on the
    first falling edge after an idle high (stage bench at ff_cold, run S30; 3.717 V at 20 um,
    run S20; under 3.60 V at 10 um, run S10), so the hard edge cannot go much further. Kept, with
    margins on both dead times (XMCC 1.8 um, MIM 1.75 x 3.55 um): see 99.
97. **Attempt 2: the n-side dead time moved from stage e into NIN's pull-up failed** (runs D2:
    stage e without its MIM and with a 2 um mirror, XNO's PMOS 0.25 um in place of 2 um, XMCC
    1.8 um). A PMOS-limited delay on the VIO rail is about equal at ss_hot and fs_hot, where
    stage e is 1.34 times longer at ss_hot. NIN's rise took 3.2-3.6 ns from ncm (0.6-1.0 ns
    before), the n-side dead time went to 1.80 ns at fs_hot and 2.51 ns at ss_hot, and the weak
    pull-up lowered XNO's trip, so NIN fell 0.4 ns earlier and the p-side dead time grew to 2.2
    ns; e90 +1.420 at ss_hot. Cause: the core-rail rest of the n-on path still differs between
    ss_hot and fs_hot; sized for 1 ns at fs_hot the gain at ss_hot comes to about 0.15 ns, with
    a 2-3 ns NIN ramp into the n-switch buffer. Dropped.
98. **Attempt 3: trip points set on the latches' slow edges gave back what they took** (runs D3:
    attempt 1 with XNO's NMOS 0.5 um, XSA's NMOS 1.5 um, XMCC 1.8 um, MIM 1.75 x 3.75 um). n off
    comes on the weak rise of q1b and p on on the weak rise of q2b, so a higher XNO trip and a
    lower XSA trip move both towards each other most where the PMOS is slow. p-side dead time
    1.27-1.61 ns at ss_hot, spread 0.483 points there (e10 +0.074, e90 +1.039), n-side 1.03 ns
    at fs_hot; but 0.69 ns at ff_cold. Cause: the shift was 0.52 ns at ss_hot and 0.31 ns at
    ff_cold; stage c must give the 0.36 ns back at ff_cold (about 1.1 um for XMCC), which costs
    about 0.43 ns at ss_hot, a net of about 0.1 ns. Dropped.
99. **Open: (e90 - e10)/2 after trim 0.474 points at ss_hot, budget 0.35** (cal bench at ss_hot,
    run C1, schematic: trim +2, e50 +0.099, e10 -0.320, e90 +0.629; run CI5: -0.464 / +0.790,
    0.627 points). Kept from attempt 1 with margins: XB4P of bsd_nswitch 20 um, XMCC 1.8 um,
    stage e's MIM 1.75 x 3.55 um. Before trim (runs D4): 0.545 points at ss_hot (D0 0.703),
    0.455 at fs_hot (D0 0.610); dead time at the gates at least 1.07 ns (p side, ff_cold, 90%)
    and 1.04 ns (n side, fs_hot, 10%). The common part (e90 + e10)/2 after trim is 0.155 points
    at ss_hot, of which e50's rounding is 0.099. What is left is the dead time's corner spread
    (each side about 1 ns over its least value at ss_hot) and the two hard edges, which the
    stage bench's first-edge peaks hold (MN3 3.717 V, MP3 3.792 V at ff_cold). Needs: a dead
    time that tracks the corner, either from the switch gates themselves (each switch turning
    on once the other's gate is seen off) or from a delay that tracks the PMOS-limited p-off
    path, and a hard-edge turn-on that is weak only until OUT has moved (new devices in the
    switch blocks). XB4P's 20 um and the 3.55 um MIM were taken back later (note 103).

## Fifth round: the sensor's reset state, the package

100. **The first decision came before the duty sensor had filled from its reset state** (design review F2). The cal benches had set every divider and filter node of the sensor by .ic to its 50% average; with PWM held low until RST_N rises, the SENSE chain starts empty, 50% duty off, while the first bit waited 16 carrier periods (first strobe 4.25 us after the release), sized for a chain 10 trim steps off. Scratch duty run F1 at ss_hot, the slowest sensor (PWM from the release, no .ic): SENSE - REF came within a quarter trim step of its final value 6.75 us after the release, and read 0.61% duty off at 4.25 us, three trim steps. Fix: the first bit waits 30 periods (first strobe 7.75 us after the release; the load's own fill from empty, 1 us, lies behind the sensor's); DONE 23.75 us after the release in tb/bsd_cal_tb.sv (20.25 before). The cal and cal_late benches now start PWM at the release with no .ic on the sensor. cal at sf_cold (scratch signoff sim runs, schematic): run CI5 with the filled sensor, trim +3, e50/e10/e90 +0.055/-0.400/+0.440%, done 19.8 us; run C2 from the reset state, trim +3, +0.054/-0.400/+0.439%, done 23.25 us, 18.6 CPU-min.
101. **ERR rose with PWM held low in reset** (cal bench run C1 at sf_cold, PWM from the release: trim +3, ERR 1). Cause: the PWM-activity toggle of bsd_cal was cleared by rst_n only on an event, rst_n's fall or a PWM edge while rst_n was low; rst_n low from t = 0 gives the flop no event and PWM held low gives none either, so in simulation the toggle stayed unknown, no bit's wait saw PWM activity and pwm_missing rose. Fix: the toggle's clear is rst_n retimed on clk (set with rst_n, released on the next clk edge), which the running clock sets in reset; the Icarus bench's new first case, PWM low in reset and started at the release, fails on the old logic (err 1) and passes (err 0). Run C2: ERR 0, trim and windows as in C1 within 0.0005 points.
102. **Behind a package the chip's VIO rail rang to 4.18 V over its VSS** (design review F3; stage_package bench at ff_cold, 0.5 nH and 1 pF on each of VDDH, VSS, VIO and OUT, scratch signoff sim run K1): peak 4.176 V on the gate-source of bsd_bias XMNGA (gate on VIO, source on VSS), the same on the n-side buffer (XB1P, XB4P), every period about 3 ns after the p-side turns on; the chip's VSS moved -0.375/+0.342 V against the board's ground, VDDH over VSS reached 8.97 V and OUT on the chip 8.60 V. Cause: OUT's hard rising edge drives the self-bias capacitors returned to VSS (C2B on the p-side, C2 on the n-side) and the pad capacitance, so about 0.1 A/ns enters the chip's VSS and leaves through the VSS pad's 0.5 nH; VIO's 100 pF with the VIO and VSS bond wires is a tank at about 500 MHz (3.2 ohm) that this excites, with nothing to damp it. The stack devices stayed under 3.9 V. Fix: 500 pF of VDDH-to-VSS MIM beside the stack in bsd_core (four 125 pF units, 0.33 mm2), which closes those currents on chip. 1 us cuts of the bench at ff_cold (scratch runs K2): 4.164 V with none, 3.980 V with 250 pF, 3.815 V with 500 pF, 3.781 V with 750 pF; the whole bench with 500 pF (run K3): 3.818 V, still XMNGA, the chip's VSS within 0.21 V of the board's, OUT on the chip 8.49 V. Open: the VIO tank stays undamped, and the whole-circuit benches and the stage bench have ideal pads.
103. **XB4P at 20 um took MN3 over the start-up row at sf_cold** (run CI6, `.ci/run` on a clean clone of commit 301e74e, the n-switch extracted): startup_stress 3.9208 V (limit 3.9), MN3 drain-source on the first falling edge 0.45 us after VIO's return with OUT held high (the start-up bench's new case, design review F5); stress_peak 3.839 V and first_edges_peak 3.838 V at sf_cold, both MN3 on the first falling edge after an idle high. Attempt 1 (note 96) had checked that edge at ff_cold only. first_edges at sf_cold by XB4P width (scratch signoff sim runs FE-W, schematic): 10 um 3.675 V, 14 um 3.757, 16 um 3.790, 20 um 3.848; start-up at sf_cold (runs SU-W, schematic): 3.919 V at 20 um, 3.767 V at 10 um (worst then bsd_bias XMC2). Cause: the faster turn-on pulls n2 down before MN3 conducts, and after VIO's return the self-bias has not settled. Fix: XB4P back to 10 um in one finger (schematic and drawing; nswitch sign-off passes, first_edges 3.667 V at sf_cold extracted), which gives back MN1's faster hard edge; stage e's MIM 1.75 x 2.6 um instead of 3.55, since the slower gn rise lengthens the n-side dead time: 1.12 ns at fs_hot and 10% duty against 1.48 ns at 3.55 um (pretrim_duty runs PD-26, PD-355, schematic). Stage c's mirror stays at 1.8 um. The duty spread after this is in run CI7 (README).

## Sixth round: a cold start with VDDH first

Runs CS0-CS4 are scratch `signoff sim` runs of a copy of the start-up bench's second run alone
(cold start, VDDH first, 14 us), SU3-SU5 scratch runs of benches/startup.sp as committed at each
step, FR2 a scratch run of the same copy with every supply ramped in 100 ns on commit 265bcbe,
LT0 and LT1 scratch runs of the latch bench, at tt on commit af49470 and at the five corners on
commit 265bcbe; all with the n-switch extracted and every other block schematic. OP1-OP7 are
scratch runs of the pretrim bench at ff_cold on variants of the preset (note 106). SQ are scratch
copies of the stress bench cut to 20 ns of run 1 and 120 ns of run 2 (run 2's operating point in
about a minute), SU6 and SU7 scratch runs of benches/startup.sp at the five corners on the designs
of notes 107 (attempt 3) and 107 (fix), EF1 scratch efficiency runs at tt on commits 907b492 and
265bcbe, LS1 and LS2 scratch runs of the lshift bench at tt on commits 265bcbe and d1be6e3, FR3 a scratch run of FR2's copy on commit d1be6e3 (note 109).

104. **A cold start with VDDH before VIO put 4.88 V on MN3 (tt).** Every node from 0 V, VDD up at 0-0.5 us, VDDH at 2-4 us, VIO at 9-10 us, PWM held low, reset held (run CS0 on commit af49470): MN3 drain-source 4.881 V, OUT 7.80 V from VDDH's ramp until VIO came. The start-up bench had never brought VDDH up before VIO from a cold start: its VDDH-first ramp (35.5-37.5 us) came 1 us after VDDH fell with VIO absent, with the latch, VMID and g3 still in their earlier state. Cause: on the ramp ua and ub of the upper latch sat together at their clamp level VCAS - Vth, which the PIN buffer reads as low (p on), and only the weak pair (XPUA, 0.15/8) could lift the node that should be high; the p-switch conducted from VDDH 2.7 V, OUT followed VDDH with the n-switch held off by the missing VIO, and g3 followed OUT's rise by C1/(C1+C2) = 0.40 against its static 0.66. Attempts, each at tt: (1) run CS1, a pull-down on ub's static stack gated from a 0.42 VDDH tap of the vmg divider while VIO is absent: 3.645 V and OUT 3.25 V; the gate's inverter drew a crossover current from the tap as VIO rose, which pulled vmg from 3.51 to 2.56 V. (2) Run CS2, a weak inverter (0.15/20) on a 0.40 tap and a wide pull-down (2/1) with 0.5 Mohm at its source: 3.300 V, OUT 3.60 V; the gate lagged its tap until VDDH was near 3 V. (3) Run CS3, the gate from its own 0.40 VDDH divider: 3.303 V, OUT 3.14 V; ub fell at VDDH 2.3 V, but ua reached VDDH only at 3.15 us through XPUA, and the p-switch conducted from 2.7 V. Fix (run CS4): a node vw, pulled to the clamp level by a three-deep stack (gates VCAS, vmg and the VIO-absent signal) while VIO is absent and held at VDDH by a weak PMOS while VIO is up, gates a PMOS (XPV, 1/1 in that run) that lifts ua from VDDH 2 V on; OUT at most 21 mV and every device under 3.9 V at the five corners in the cold run (3.22-3.83 V, worst bsd_bias XMC2 at sf_cold).
105. **The p-off preset, acting whenever VIO was absent, took MN3 to 3.88 V at ff_cold** (run SU3, the whole start-up bench on run CS4's design; CI7 3.81 V). With VIO dropped 0.5 us after PWM rose, XPV turned the p-switch off while the load still charged; OUT fell to the 10 nF's 5.8 V, rose again as VIO returned with PWM high, and at PWM's fall 0.45 us later g3 sat 0.64 V under its static level: MN3 3.882 V drain-source. Fix: XPV in series with XPG, gated from ub, so that the preset acts only while the latch is unwritten (ub low, as at power-up) and leaves a written p-on state alone, as before; the separate pull-down on ub went. Run SU5 (0.5/0.5 devices, vw still pulled up by a weak PMOS, note 106): startup_stress 3.508 (tt), 3.337 (ss_hot), 3.828 (sf_cold), 3.807 (ff_cold), 3.729 V (fs_hot); the VIO-first run alone 3.466, 3.337, 3.767, 3.807, 3.656 V with the same worst devices as in CI7 (3.46, 3.34, 3.77, 3.81, 3.65 V); the cold run 3.22-3.83 V, OUT at most 21 mV. The lshift bench at tt moves by 10 ps or less in each delay and dead time; its VDDH current rises 1.26 uA (the new divider).
106. **The power-up preset made the whole circuit's operating point fall back to the transient, and the cal bench stopped at ff_cold** (run CI8, `.ci/run` on a clean clone of commit 2f5b12e, SIGNOFF FAIL). The operating points of pretrim and efficiency at ff_cold and of cal at sf_cold failed gmin stepping and fell back to ngspice's transient (all converged by gmin stepping in run CI7); cal at ff_cold, whose operating point converged, stopped on 'timestep too small' at 24.259 us, 6.6 ns after DONE rose (cause unrecorded by ngspice), so duty_after_trim and cal_time had no figure there. Scratch pretrim runs at ff_cold (runs OP1-OP7): without XPG the operating point converged, without the vw path too, with 5 Mohm across XPG (pg to ua) it did not; with vw pulled up by 2 Mohm of rhigh instead of the weak PMOS XPW it converged (pretrim and efficiency at ff_cold, cal at sf_cold and ff_cold), but on the cold ramp the stack lost to the resistor and OUT rose to 1.76-2.56 V at four corners (the fs_hot run was killed for memory); with 5 or 10 Mohm it converged and the cold run gave the same figures as run SU5 at the five corners (OUT at most 21 mV, 3.22-3.83 V). Fix: vw pulled up by 5 Mohm. Whether the cal bench's stop at ff_cold comes back is shown by run CI9; the stop's node was not found (a copy of the run saving every node was ended for memory before it reached the stop).
107. **The stress bench's idle-high operating point stopped at ff_cold and fs_hot** (run CI9, `.ci/run` on a clean clone of commit 265bcbe, SIGNOFF FAIL): with PWM held high (the latch in its p-on state) gmin stepping failed at every corner and the transient fallback (100 us, sources held, steps up to 100 ns) stopped on 'timestep too small' at ff_cold and fs_hot, so the stress rows had no figure there; every other row gave its figure. Runs SQ: scratch copies of the stress bench cut to 20 ns of run 1 and 120 ns of run 2, so that each gives run 2's operating point in about a minute; on commit 265bcbe they stop at ff_cold and fs_hot, as CI9 did. A perturbation set (the 5 Mohm vw pull-up's two terminals written the other way round, CWPG and CWVW 20% larger, CWUA 10% larger) made 9 of 20 runs stop, at sf_cold, ff_cold and fs_hot: the operating point was on the edge of failing everywhere. Cause, from a copy run as a plain transient from 0 V with the sources held (ff_cold, every node saved): 0.69 us in, with VDDH near 8.1 V, ua rang (7.68, 7.73, 7.70 V) at 44-49 ns steps and the step collapsed (node vddh). vw, pulled up only by 5 Mohm of rhigh, whose own capacitance to the substrate (about 70 fF at each end in the kit's r3_cmc model) held it at 6.68 V, still had XPV on; XPG and XPV held ua high against the static path, which wrote p on. The p-switch came on only when vw released ua, with VDDH and the 10 nF load at full swing in 50-100 ns steps. Tried: (1) 5 Mohm from pg to ua (commit 4f558f5, run CI10: see note 108); (2) the transient operating point with 10 ns steps instead of 100 ns: 3 of 25 SQ runs stopped (on commit 907b492's design); (3) vw's 5 Mohm with its body at VDDH (an n-well under it), so that vw follows VDDH: 25 of 25 SQ runs passed, but in the cold start (scratch startup runs SU6) the preset engaged only near VDDH 2.7 V and OUT rose to 1.70-3.31 V before VIO came (startup_stress still met, 3.34-3.84 V); (4) XPV weakened to 0.15/8, 0.15/4 and 0.15/2, so that the static path wins: cold start at tt (on commit 907b492's design, with pg's 5 Mohm), OUT 3.47, 2.92 and 2.20 V; (5) vw pulled up by a PMOS (0.3/1) gated by a node vq that a copy of vw's stack, gated by VIO, pulls down, with vq held at VDDH by 5 Mohm over an n-well: 2 of 25 SQ runs stopped (sf_cold, ss_hot). Fix: vw and vq as a level shifter of VIO's presence: cross-coupled pull-ups (XPR, XPQ, 0.15/8, as the latch's pair) and the two cascoded stacks (vab's and VIO's), with a 14 fF MIM from VDDH to vq so that at power-up vq follows VDDH and the preset is on until a stack decides; no resistor pull-up; the stack that holds its node at the clamp draws about 4 uA through the clamp follower (VDDH current of the lshift bench at tt with VIO up 14.3 uA, against 10.3 uA before: runs LS2, LS1), and the bench's delays and dead times move by 2 ps or less. SQ runs: 25 of 25 passed (five corners, the set above less the removed resistor, and CWUB 10% larger), and 25 of 25 with vq's source resistor at 0.1 Mohm. Start-up bench (scratch runs SU7, five corners): startup_stress 3.508, 3.337, 3.828, 3.807, 3.729 V (tt, ss_hot, sf_cold, ff_cold, fs_hot), as in CI9; OUT at most 21.1 mV in the cold start. Run CI11 (`.ci/run` on a clean clone of commit d1be6e3): the stress bench gave its figures at every corner (its operating point still by the transient fallback), startup as in SU7, SIGNOFF OPEN (only rows not built) and SIGNOFF PASS, exit 0.
108. **5 Mohm from pg to ua cut the level shifter's kick: efficiency 14.8-24.8%, duty error after trim 7.1-14.3%** (run CI10, `.ci/run` on a clean clone of commit 907b492, SIGNOFF FAIL; startup_stress 4.357 V at sf_cold, startup_swing 37.3%, and the stress bench without figures at four corners). The resistor's own capacitance at its ua end (about 70 fF in the kit's model) sat beside the 31 fF kick MIM on a node of about 10 fF, so each sa edge moved ua by a fraction of its 2.5 V: in a scratch efficiency run at tt (EF1) ua rose only to 5.66 V 20 ns after the p-off edge (6.93 V without), both switches conducted while it climbed, and the efficiency was 20.1% (89.8% on commit 265bcbe); ua sat at 7.23 V in the p-off state instead of 7.79 V. The change had been checked only by the stress bench's operating point (run ST2), not by a bench that switches. Fix: the resistor removed (note 107 has the fix for pg's operating point).
109. **With all three supplies ramped together in 100 ns OUT pulses to 2.07-5.27 V** (run FR3, commit d1be6e3, five corners, PWM held low; FR2 on commit 265bcbe: OUT within 15 mV). The pulse lasts 6-115 ns while VDD is at 0.55-0.81 V, before the core logic is valid: the VIO latch follows whatever that logic gives (sa 0 V, sab 1.67 V at sf_cold) and the upper latch is written p on. Before note 107's fix, vw's 5 Mohm held the preset on for about 0.4 us after any fast ramp, which hid this; now the preset lets go as soon as VIO is seen, whatever VDD does. No device exceeds 3.9 V (3.15-3.76 V). Open: with the three ramped together OUT can follow VDDH while VDD is below its valid level (doc/ports.md); a hold of the p-switch until VDD is up was not built.
