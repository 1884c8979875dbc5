# BedsideStackDriver

BedsideStackDriver is a PWM output driver IP for IHP SG13G2 wearable patch chips. It switches a
piezoelectric transducer (100 ohm in series with 10 nF, 20 pF at the pin) between 0 and VDDH
(7.2 to 8.4 V) using only 3.3 V sg13_hv devices: each switch is a stack of three, the device next
to the output a self-biased cascode whose gate follows a capacitively compensated division of
the output while the switch is off and a fixed bias while it conducts. At start-up a
successive-approximation search (SystemVerilog) trims the delay of the output's rising edge in
about 0.5 ns steps from a duty sensor and a comparator, so that the output's average stays
within 1% of VDDH of the commanded duty. Core 1.2 V, I/O 3.3 V, carrier 4 MHz.

```
 PWM ──► bsd_lshift ─────────── NIN (0/VIO) ─────► bsd_nswitch ──┐
 T4..T0, TH ─► trimmed rising-edge delay, dead time,              ├── OUT ─► 100R + 10nF, 20pF
             core→VIO latches, VIO→[VMID,VDDH] latch ─ PIN ─► bsd_pswitch ─┘   │
                     ▲        bsd_bias: VMID = VDDH-VIO, VCAS, VNB (fallbacks)   │
 CLK, RST_N ─► bsd_cal (SAR, d_cosim) ◄─ DEC ─ bsd_comp ◄─ SENSE, REF ─ bsd_duty ◄┘
               DONE, ERR, T4..T0, TH, CMPCLK
```

## Results

Figures from run CI11: `.ci/run` on a clean clone of commit d1be6e3 (2026-12-25, empty HOME),
`signoff run signoff/driver.toml` at the five corners with the n-switch simulated from its drawn
layout, extracted (capacitance, the merged-finger netlist of `make merged`) and every other block
from its schematic netlist, then `signoff run signoff/nswitch.toml` on the drawn n-switch alone:
SIGNOFF OPEN and SIGNOFF PASS, exit 0. "View" says which netlist of the n-switch
a row ran on; every other block is schematic in every row. "Worst" is the worst corner's figure,
"Least margin" the limit's distance from it, "Least" and "Greatest" span the corners. Three
significant figures. Rows of the model, the logic bench and the flow are not built yet
(signoff/pending) and are left out here.

| Row | Limit | Worst | Least margin | Unit | Where | Least | Greatest | View | Status |
|---|---|---|---|---|---|---|---|---|---|
| On-resistance of the n-switch block (nswitch.toml, drawn block alone) | at most 12 | 6.88 | 5.12 | ohm | ss_hot | 3.78 | 6.88 | extracted | met |
| On-resistance of the n-switch block (driver.toml) | at most 12 | 6.88 | 5.12 | ohm | ss_hot | 3.78 | 6.88 | extracted | met |
| On-resistance of the p-switch block | at most 12 | 7.41 | 4.59 | ohm | ss_hot | 3.74 | 7.41 | schematic (no n-switch) | met |
| Largest settled Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.6 | 3.46 | 0.140 | V | ff_cold | 3.18 | 3.46 | extracted | met |
| Largest instantaneous Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.9 | 3.80 | 0.102 | V | ff_cold | 3.30 | 3.80 | extracted | met |
| Largest reverse voltage of a junction to the grounded substrate, against the kit's 12 V junction breakdown | at most 12 | 8.62 | 3.38 | V | ff_cold | 7.37 | 8.62 | extracted | met |
| Output swing at 10 MHz as a share of VDDH, on transistors | at least 85 | 93.7 | 8.70 | % | ss_hot | 93.7 | 96.9 | extracted | met |
| Largest terminal voltage of any sg13_hv device while the supplies come up in either order (VDDH ramped over 2 us through 0.2 ohm with 1 uF at each pin; a cold start with VDDH 5 us before VIO included), and while VIO drops out with VDDH up (OUT low and OUT high) | at most 3.9 | 3.83 | 0.0719 | V | sf_cold | 3.34 | 3.83 | extracted | met |
| Output swing at 10 MHz right after VDDH has ramped up (the self-biased blocks have started) | at least 85 | 93.8 | 8.77 | % | ss_hot | 93.8 | 97.0 | extracted | met |
| Phase margin of the VMID regulation loop of bsd_bias, loaded by its decoupling and the p-switch buffer | at least 45 | 63.8 | 18.8 | deg | fs_hot | 63.8 | 78.5 | schematic (no n-switch) | met |
| Main function at typical: duty error at 4 MHz after calibration, whole circuit | at most 1 | 0.450 | 0.550 | % | tt | 0.450 | 0.450 | extracted | met |
| Main function at every corner: duty error at 4 MHz after calibration, whole circuit | at most 1 | 0.641 | 0.359 | % | fs_hot | 0.332 | 0.641 | extracted | met |
| Calibration ends after reset, whole circuit, from the sensor's reset state | at most 40 | 23.3 | 16.7 | us | every corner | 23.3 | 23.3 | extracted | met |
| Duty error at 4 MHz before trim (printed; signed) | no limit | 0.856 | | % | sf_cold | 0.537 | 0.856 | extracted | measured (stretch) |
| Power in the 100 ohm over power from all supplies, 4 MHz, 50% duty | at least 75 | 88.0 | 13.0 | % | ss_hot | 88.0 | 90.8 | extracted | met |
| Current from all supplies, output static high or low, on transistors | at most 200 | 81.7 | 118 | uA | tt | 81.7 | 81.7 | extracted | met |
| Decision point of the duty sensor and comparator against 50% duty, worst of 20 mismatch seeds (project row) | at most 0.3 | 0.223 | 0.0772 | % | ss_hot sample 20 | 0.000201 | 0.223 | schematic (no n-switch) | met at tt, sf_cold and ss_hot |
| Peak stress, output stage behind 0.5 nH and 1 pF on each pad, 10 MHz (project row) | at most 3.9 | 3.82 | 0.0817 | V | ff_cold | 3.82 | 3.82 | extracted | met at ff_cold |
| Peak stress, output stage's first edges after a held idle low and high (project row) | at most 3.9 | 3.79 | 0.107 | V | ff_cold | 3.30 | 3.79 | extracted | met |

Figures of run CI11 where the table has none (n-switch extracted):

| bench | tt | ss_hot | sf_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| cal: e50 / e10 / e90 (%) | -0.056 / -0.450 / +0.357 | -0.081 / -0.616 / +0.613 | +0.092 / -0.347 / +0.460 | -0.056 / -0.332 / +0.232 | -0.159 / -0.641 / +0.452 |
| cal: (e90 - e10)/2, (e90 + e10)/2 (points) | 0.404, -0.046 | 0.614, -0.001 | 0.404, +0.057 | 0.282, -0.050 | 0.546, -0.095 |
| cal: trim code, done (us after reset release), ERR | +4, 23.25, 0 | +4, 23.25, 0 | +4, 23.25, 0 | +4, 23.25, 0 | +4, 23.25, 0 |
| efficiency (%) | 89.8 | 88.0 | 90.6 | 90.8 | 89.1 |
| pretrim: duty error before trim (%) | +0.658 | +0.748 | +0.856 | +0.536 | +0.567 |
| stress: least dead time at the switch gates (ns) | 1.53 | 1.99 | 1.71 | 1.22 | 1.13 |
| stress: largest VDDH - VMID over VIO (mV) | -3.1 | -23.1 | +14.7 | +20.4 | +30.6 |
| stress: worst device, peak | n-side buffer XB4P vds 3.46 V | XB4P vds 3.30 V | MN3 vds 3.67 V | MP3 vds 3.80 V | MP3 vds 3.63 V |
| startup: worst device, peak (VIO first / cold start, VDDH first) | MP3 vds 3.47 / M4P vds 3.51 V | MN2 vgs 3.34 / M4P vds 3.22 V | bias XMC2 vds 3.77 / 3.83 V | MP3 vds 3.81 / M4P vds 3.77 V | MP3 vds 3.66 / M4P vds 3.73 V |
| startup: OUT's highest in the cold start before VIO is up (mV) | 18.3 | 15.8 | 21.0 | 21.1 | 20.9 |
| startup: peak VDDH pin current (mA, VIO first) | 236 | 156 | 278 | 346 | 217 |

Duty error after trim holds the locked 1.0% at every corner with the sensor starting from its
reset state (no pre-filled filter) and PWM starting at the reset release; the design goal of
0.5% is missed at ss_hot (0.616%, e10) and fs_hot (0.641%, e10). The part that grows with
distance from 50% duty, (e90 - e10)/2, is 0.28-0.61 points against the plan's 0.35 and stays
open after three recorded attempts (signoff/pending, duty-spread; doc/failures.md); the part
common to both windows is within 0.1 point at every corner. The trim code is +4 at every
corner, against +2/+3 in run CI5, as the duty before trim rose (0.405 to 0.659% at tt) with
the shorter p-side dead time, the extracted n-switch and the other changes since; no run
separates them. The planted faults: the p-switch's C1 and C2 swapped
(tests/faults/pswitch_c_swap.patch), aimed at the first-edges bench, caught at every corner in
run CI11; the n-switch drawing's resistor row one unit short (tests/faults/nswitch_r2_short.patch),
caught by LVS in run CI11. Run CI11 took 325.0 CPU-min and 47.4 min of `make test` on 8 cores
(cal 120.8 CPU-min, 22-26 min a corner; stress 89.8; startup 59.6, the cold start included),
within the plan's 75 min. The level shifter's power-up preset adds 4.1 uA to the static current
(81.7 uA against 77.6 uA in run CI9): the stack that holds its VIO-present node at the clamp.

Start-up: the start-up row holds for VDDH ramped over 2 us through 0.2 ohm with 1 uF at each pin
(the benches' board), VIO first or VDDH first; from a stiffer supply a 2 us VDDH ramp with VIO
absent takes a bsd_bias device over 3.9 V at sf_cold. From a cold start with VDDH up 5 us before
VIO (PWM low, reset held) the level shifter holds the p-switch off until VIO comes: OUT stays
within 21.1 mV of ground at every corner (run CI11). With all three supplies ramped together in
100 ns behind that supply no device exceeds 3.9 V, but OUT pulses to as much as 5.27 V for up to
115 ns before VDD is up (scratch run FR3, doc/ports.md). OUT stays low with VDD up before VDDH
and VIO; when the three ramp together, OUT can follow VDDH with PWM held low for as long as
VDD is below its valid level.

## Commands

    make sim     # the whole circuit at typical (cal bench, about 20 CPU-min): done time,
                 # trim code, duty error
    make test    # measurement-code tests, the logic's Icarus bench, `signoff run` on each
                 # configuration in signoff/, then the pending list (.ci/run calls this)

Other targets: `make bench B=NAME [CORNER=tt]` (one bench at one corner), `make corners B=NAME`,
`make tb` (Icarus bench of bsd_cal), `make powerup [CORNER=tt]` (supplies from zero to DONE in
one run, outside CI), `make crossing B=NAME X=CROSSING` (one bench at a crossing of
signoff/crossings.toml, outside CI; doc/corners.md), `make layout` (the drawn n-switch's GDS
from layout/bsd_nswitch.py, build/gds/), `make layout-png` (its picture in doc/), `make merged`
(the extracted n-switch with its fingers merged, build/extracted/; `make test` builds it first),
`make package` (the output stage behind its package at the five corners, outside CI; `make -j2
package` runs two at once).

## Sign-off

The project needs the `signoff` command (installed on the chip machines; `signoff help`). It
is the project's sign-off: it runs the benches at the five corners of the specification and
judges every figure against the locked limits (signoff/driver.limits.toml, an equal copy of the
specification's lock). Only a last line `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list, signoff/pending, which CI prints: it holds every
row not yet met or not yet built, with its figure or reason.

## Where things are

| path | what |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block: the six leaves bsd_lshift, bsd_nswitch, bsd_pswitch, bsd_bias, bsd_duty, bsd_comp; bsd_core (the leaves, VIO and VDDH decoupling and wire loads between blocks) and bsd_top (the logic over the core) |
| rtl/ | bsd_cal.sv (the calibration SAR) and bsd_cal.spice (its mixed-signal view for ngspice's d_cosim) |
| tb/ | bsd_cal_tb.sv, a self-checking Icarus bench of the logic |
| benches/ | plain ngspice decks, one a bench; board.inc (supplies, decoupling, load); cal.inc (the body that cal and cal_late share); stage.inc (the output stage, drive and load that stage and first_edges share) |
| tools/ | stress.py (device stress over every sg13_hv device of a run, and its settling), runtimes.py (bench runtimes for the CI log), merge_fingers.py (one device per merged finger group of an extracted netlist), size_switch.py and size_lshift.py (sizing tables quoted in the cells) |
| signoff/ | driver.toml (the whole driver), nswitch.toml (the drawn n-switch), crossings.toml (outside CI), driver.limits.toml and nswitch.limits.toml (locked copies), pending |
| layout/ | bsd_nswitch.py (the n-switch's drawing: kit PCells placed and wired by gdstk), plot.py (its picture) |
| tests/ | pytest of the measurement code and of merge_fingers.py (known netlists in cases/); faults/, the planted faults |
| doc/ | failures.md (each design failure: cause, fix), design_review.rst (the review table), ports.md (ports and the calibration interface), simulation.md (simulation cost), benches.md (what each bench does and prints), one note a block (bsd_*.md) |
| .ci/run | CI: installs what it uses, runs `make test` |
