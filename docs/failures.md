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

## Calibration logic and its mixed-signal view
11. **The logic saw two clock edges per CLK edge (d_cosim, tt).** The input bridges had two thresholds (40% and 60% of VDD); between them the bridge hands the logic an unknown level, and Verilog counts 0-x and x-1 as two rising edges, so the bit waits ran short and uneven. Fix: one threshold at half the core supply (rtl/bsd_cal.spice).

## Benches
12. **`{vddh}` inside a .control `let` is read as the node vector vddh**, not the parameter. Fix: supply values taken with `meas` on the pin.
13. **reltol=1e-3 moved the pretrim duty error by 0.8 points** (-0.643% at reltol 1e-4 and 1e-5, +0.171% at 1e-3, whole circuit, tt). The project keeps reltol=1e-4 with gear integration.
