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

Figures from run CI5: `.ci/run` on a clean clone of commit 8942fa1 (2026-12-23, empty HOME),
`signoff run signoff/driver.toml` at the five corners with every block simulated from its
schematic netlist, then `signoff run signoff/nswitch.toml` on the drawn n-switch. In CI5 the
whole-circuit rows did not use the drawing; driver.toml now simulates the extracted n-switch,
run so far only in the stage and pretrim benches (doc/bsd_nswitch_layout.md; signoff/pending,
nswitch-layout). "Worst" is the worst corner's figure, "Least margin" the limit's distance from
it, "Least" and "Greatest" span the corners. Three significant figures. Rows of the model, the
logic bench and the flow are not built yet (signoff/pending) and are left out here.

| Row | Limit | Worst | Least margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| On-resistance of the n-switch block (extracted once drawn) | at most 12 | 6.88 | 5.12 | ohm | ss_hot | 3.78 | 6.88 | met on the schematic |
| On-resistance of the n-switch block, drawn (nswitch.toml) | at most 12 | 6.87 | 5.13 | ohm | ss_hot | 3.78 | 6.87 | met on the extracted layout |
| On-resistance of the p-switch block (schematic) | at most 12 | 7.41 | 4.59 | ohm | ss_hot | 3.74 | 7.41 | met on the schematic |
| Largest settled Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.6 | 3.46 | 0.14 | V | ff_cold | 3.17 | 3.46 | met on the schematic |
| Largest instantaneous Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.9 | 3.80 | 0.104 | V | ff_cold | 3.31 | 3.80 | met on the schematic |
| Largest reverse voltage of a junction to the grounded substrate, against the kit's 12 V junction breakdown | at most 12 | 8.62 | 3.38 | V | ff_cold | 7.38 | 8.62 | met on the schematic |
| Output swing at 10 MHz as a share of VDDH, on transistors | at least 85 | 93.7 | 8.70 | % | ss_hot | 93.7 | 96.8 | met on the schematic |
| Largest terminal voltage of any sg13_hv device while the supplies come up in either order, and while VIO drops out with VDDH up | at most 3.9 | 3.81 | 0.0905 | V | ff_cold | 3.38 | 3.81 | met on the schematic |
| Output swing at 10 MHz right after VDDH has ramped up (the self-biased blocks have started) | at least 85 | 93.8 | 8.75 | % | ss_hot | 93.8 | 97.0 | met on the schematic |
| Phase margin of the VMID regulation loop of bsd_bias, loaded by its decoupling and the p-switch buffer | at least 45 | 63.8 | 18.8 | deg | fs_hot | 63.8 | 78.5 | met on the schematic |
| Main function at typical: duty error at 4 MHz after calibration, whole circuit | at most 1 | 0.490 | 0.510 | % | tt | 0.490 | 0.490 | met on the schematic |
| Main function at every corner: duty error at 4 MHz after calibration, whole circuit | at most 1 | 0.790 | 0.210 | % | ss_hot | 0.404 | 0.790 | met on the schematic |
| Calibration ends after reset, whole circuit | at most 40 | 19.8 | 20.2 | us | ss_hot | 19.8 | 19.8 | met on the schematic |
| Duty error at 4 MHz before trim (printed; signed) | no limit | 0.405 | | % | tt | 0.306 | 0.570 | measured on the schematic (stretch) |
| Power in the 100 ohm over power from all supplies, 4 MHz, 50% duty | at least 75 | 88.1 | 13.1 | % | ss_hot | 88.1 | 91.0 | met on the schematic |
| Current from all supplies, output static high or low, on transistors | at most 200 | 76.5 | 124 | uA | tt | 76.5 | 76.5 | met on the schematic |
| Decision point of the duty sensor and comparator against 50% duty, worst of 20 mismatch seeds, schematic | at most 0.3 | 0.222 | 0.0782 | % | tt sample 20 | 0.000907 | 0.222 | met on the schematic |

Figures of the same run where the table has none (schematic):

| bench | tt | ss_hot | sf_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| cal: e50 / e10 / e90 (%) | +0.067 / -0.340 / +0.490 | +0.095 / -0.464 / +0.790 | +0.055 / -0.400 / +0.440 | -0.119 / -0.404 / +0.180 | -0.048 / -0.551 / +0.573 |
| cal: trim code, done (us after reset release) | +2, 19.8 | +2, 19.8 | +3, 19.8 | +3, 19.8 | +2, 19.8 |
| efficiency (%) | 89.9 | 88.1 | 90.7 | 91.0 | 89.2 |
| pretrim: duty error before trim (%) | +0.405 | +0.464 | +0.570 | +0.307 | +0.306 |
| stress: least dead time at the switch gates (ns) | 1.31 | 1.64 | 1.47 | 1.12 | 0.899 |
| stress: largest VDDH - VMID over VIO (mV) | -3.6 | -23.0 | +14.8 | +19.9 | +30.0 |
| stress: worst device, peak | n-side buffer XB4P vds 3.47 V | XB4P vds 3.31 V | MN3 vds 3.67 V | MP3 vds 3.80 V | MP3 vds 3.62 V |
| startup: worst device, peak | MP3 vds 3.50 V | M5 vgd 3.38 V | MP3 vds 3.80 V | MP3 vds 3.81 V | MP3 vds 3.69 V |
| startup: peak VDDH pin current (mA) | 236 | 156 | 278 | 346 | 217 |

Duty error after trim is within the design goal of 0.5% at tt, sf_cold and ff_cold, and above
it at ss_hot (0.790%, e90) and fs_hot (0.573%, e90): the 10% and 90% windows carry the dead-time
term. Against run CI3 the 90% window grew (tt 0.456 to 0.490%, ss_hot 0.724 to 0.790%) and the
least dead time at the gates rose (0.747 to 0.899 ns at fs_hot). Of the changes since (rshunt in
the sign-off options, the XRM and XRPF resistors, the n-switch's MIM units, 5 fF wire estimates
on the level shifter's delay-stage nodes: doc/failures.md, "'timestep too small' at ff_cold
again, stress bench at 5.21136 us"), the last loads the dead-time stages; no run separates
them. The planted fault (tests/faults/pswitch_c_swap.patch, the
p-switch's C1 and C2 swapped) is run by signoff on a copy at every corner: caught in run CI5,
stress_peak 4.82-5.91 V at the five corners against 3.31-3.80 V without it. Run CI5 took
331.7 CPU-min (54 min of `make test` on 8 cores), against the plan's 120 (signoff/pending,
ci-time).

## Commands

    make sim     # the whole circuit at typical (cal bench, about 18 CPU-min): done time,
                 # trim code, duty error
    make test    # measurement-code tests, the logic's Icarus bench, `signoff run` on each
                 # configuration in signoff/, then the pending list (.ci/run calls this)

Other targets: `make bench B=NAME [CORNER=tt]` (one bench at one corner), `make corners B=NAME`,
`make tb` (Icarus bench of bsd_cal), `make powerup [CORNER=tt]` (supplies from zero to DONE in
one run, outside CI), `make crossing B=NAME X=CROSSING` (one bench at a crossing of
signoff/crossings.toml, outside CI; doc/corners.md), `make layout` (the drawn n-switch's GDS
from layout/bsd_nswitch.py, build/gds/), `make layout-png` (its picture in doc/), `make merged`
(the extracted n-switch with its fingers merged, build/extracted/).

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
| cells/ | one hand-written SPICE subcircuit a block: the six leaves bsd_lshift, bsd_nswitch, bsd_pswitch, bsd_bias, bsd_duty, bsd_comp; bsd_core (the leaves, VIO decoupling and wire loads between blocks) and bsd_top (the logic over the core) |
| rtl/ | bsd_cal.sv (the calibration SAR) and bsd_cal.spice (its mixed-signal view for ngspice's d_cosim) |
| tb/ | bsd_cal_tb.sv, a self-checking Icarus bench of the logic |
| benches/ | plain ngspice decks, one a bench; board.inc (supplies, decoupling, load) |
| tools/ | stress.py (device stress over every sg13_hv device of a run, and its settling), runtimes.py (bench runtimes for the CI log), merge_fingers.py (one device per merged finger group of an extracted netlist), size_switch.py and size_lshift.py (sizing tables quoted in the cells) |
| signoff/ | driver.toml (the whole driver), nswitch.toml (the drawn n-switch), crossings.toml (outside CI), driver.limits.toml and nswitch.limits.toml (locked copies), pending |
| layout/ | bsd_nswitch.py (the n-switch's drawing: kit PCells placed and wired by gdstk), plot.py (its picture) |
| tests/ | pytest of the measurement code and of merge_fingers.py (known netlists in cases/); faults/, the planted faults |
| doc/ | failures.md (each design failure: cause, fix), design_review.rst (the review table), ports.md (ports and the calibration interface), simulation.md (simulation cost), benches.md (what each bench does and prints), one note a block (bsd_*.md) |
| .ci/run | CI: installs what it uses, runs `make test` |
