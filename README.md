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

Figures from run CI2: `.ci/run` on a clean clone of commit 0abf45b (2026-12-23, empty HOME),
`signoff run signoff/driver.toml` at the five corners, every block simulated from its schematic
netlist (no block is drawn yet). The run ended SIGNOFF OPEN: every row that failed stands in
signoff/pending. "Worst" is the worst corner's figure, "Least margin" the limit's distance from
it (negative: missed), "Least" and "Greatest" span the corners measured. Three significant
figures. Rows of the model, the logic bench and the flow are not built yet (signoff/pending) and
are left out here.

| Row | Limit | Worst | Least margin | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|---|
| On-resistance of the n-switch block (extracted once drawn) | at most 12 | 6.88 | 5.12 | ohm | ss_hot | 3.78 | 6.88 | met on the schematic |
| On-resistance of the p-switch block (schematic) | at most 12 | 7.41 | 4.59 | ohm | ss_hot | 3.74 | 7.41 | met on the schematic |
| Largest settled Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.6 | 3.95 | -0.35 | V | sf_cold | 3.31 | 3.95 | missed on the schematic |
| Largest instantaneous Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.9 | 4.63 | -0.728 | V | sf_cold | 3.82 | 4.63 | missed on the schematic |
| Largest reverse voltage of a junction to the grounded substrate, against the kit's 12 V junction breakdown | at most 12 | 8.62 | 3.38 | V | ff_cold | 7.38 | 8.62 | met on the schematic |
| Output swing at 10 MHz as a share of VDDH, on transistors | at least 85 | 93.6 | 8.64 | % | ss_hot | 93.6 | 96.8 | met on the schematic |
| Largest terminal voltage of any sg13_hv device while the supplies come up in either order, and while VIO drops out with VDDH up | at most 3.9 |  |  | V |  |  |  | not measured |
| Output swing at 10 MHz right after VDDH has ramped up (the self-biased blocks have started) | at least 85 |  |  | % |  |  |  | not measured |
| Phase margin of the VMID regulation loop of bsd_bias, loaded by its decoupling and the p-switch buffer | at least 45 | 63.8 | 18.8 | deg | fs_hot | 63.8 | 78.5 | met on the schematic |
| Main function at typical: duty error at 4 MHz after calibration, whole circuit | at most 1 | 0.476 | 0.524 | % | tt | 0.476 | 0.476 | met on the schematic |
| Main function at every corner: duty error at 4 MHz after calibration, whole circuit | at most 1 |  |  | % |  |  |  | not measured |
| Calibration ends after reset, whole circuit | at most 40 |  |  | us |  |  |  | not measured |
| Duty error at 4 MHz before trim (printed; signed) | no limit | 0.411 |  | % | tt | 0.303 | 0.58 | measured on the schematic (stretch) |
| Power in the 100 ohm over power from all supplies, 4 MHz, 50% duty | at least 75 | 88 | 13 | % | ss_hot | 88 | 90 | met on the schematic |
| Current from all supplies, output static high or low, on transistors | at most 200 | 74.8 | 125 | uA | tt | 74.8 | 74.8 | met on the schematic |
| Decision point of the duty sensor and comparator against 50% duty, worst of 20 mismatch seeds, schematic | at most 0.3 | 0.227 | 0.0733 | % | tt sample 17 | 0.000115 | 0.227 | met on the schematic |

Figures of the same run where the table has none (schematic; "-" where the run stopped):

| bench | tt | ss_hot | sf_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| cal: duty error after trim, largest of 50/10/90% (%) | 0.476 | 0.752 | 0.406 | - (timestep) | - (timestep) |
| cal: e50 / e10 / e90 (%) | +0.072 / -0.311 / +0.476 | +0.087 / -0.422 / +0.752 | +0.047 / -0.373 / +0.406 | - | - |
| cal: trim code, done (us after reset release) | +2, 19.8 | +2, 19.8 | +3, 19.8 | - | - |
| startup: swing after start (%) | 95.9 | 94.0 | 96.5 | - (timestep) | 94.6 |
| stress: least dead time at the switch gates (ns) | 1.08 | 1.22 | 1.12 | 1.00 | 0.739 |
| stress: largest VDDH - VMID over VIO (mV) | -7.1 | -22.8 | +15.1 | +10.1 | +24.8 |

The startup bench's largest terminal voltage, from scratch `signoff sim` runs of the same
design (commit d71fc99): 4.47 V tt, 4.65 V ss_hot, 4.78 V sf_cold, 5.07 V fs_hot (ff_cold
stopped on 'timestep too small'). CI time of run CI2: 132 CPU-min by the runtimes that .ci/run
prints (cal 53.9, stress 31.0, startup 19.9, pretrim 12.6, efficiency 11.8, sense 4.4), 22 min on 8 cores;
the cal runs at ff_cold and fs_hot stopped early (4.6 min each), and had they run to the end
(about 15 min each) the sum would be near 152.

## Commands

    make sim     # the whole circuit at typical (cal bench, about 18 CPU-min): done time,
                 # trim code, duty error
    make test    # measurement-code tests, the logic's Icarus bench, `signoff run` on each
                 # configuration in signoff/, then the pending list (.ci/run calls this)

Other targets: `make bench B=NAME [CORNER=tt]` (one bench at one corner), `make corners B=NAME`,
`make tb` (Icarus bench of bsd_cal), `make powerup [CORNER=tt]` (supplies from zero to DONE in
one run, outside CI), `make crossing B=NAME X=CROSSING` (one bench at a crossing of
signoff/crossings.toml, outside CI; doc/corners.md).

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
| tools/ | stress.py (device stress over every sg13_hv device of a run, and its settling), runtimes.py (bench runtimes for the CI log), size_switch.py and size_lshift.py (sizing tables quoted in the cells) |
| signoff/ | driver.toml (the configuration), driver.limits.toml and nswitch.limits.toml (locked copies), pending |
| tests/ | pytest of the measurement code |
| doc/ | failures.md (each design failure: cause, fix), design_review.rst (the review table), ports.md (ports and the calibration interface), simulation.md (simulation cost), benches.md (what each bench does and prints), one note a block (bsd_*.md) |
| .ci/run | CI: installs what it uses, runs `make test` |
