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

Figures from `signoff run signoff/driver.toml` as run by `.ci/run` on a clean clone of commit
7da387d (2026-12-22), all five corners, every block simulated from its schematic netlist (no
block is drawn yet). "Worst" is the worst corner's figure; "Least" and "Greatest" span the five
corners. The rows of the model, the logic bench and the flow are not built yet and stand in
signoff/pending with every row missed here.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| On-resistance of the n-switch block (extracted once drawn) | at most 12 | 6.8825 | ohm | ss_hot | 3.7845 | 6.8825 | met on the schematic |
| On-resistance of the p-switch block (schematic) | at most 12 | 7.3718 | ohm | ss_hot | 3.7142 | 7.3718 | met on the schematic |
| Largest settled Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.6 | 3.5923 | V | ff_cold | 3.164 | 3.5923 | met on the schematic |
| Largest instantaneous Vgs, Vgd, Vds or PMOS well-to-terminal of any sg13_hv device, 10 MHz | at most 3.9 | 3.8771 | V | ff_cold | 3.381 | 3.8771 | met on the schematic |
| Largest reverse voltage of a junction to the grounded substrate, against the kit's 12 V junction breakdown | at most 12 | 8.6244 | V | ff_cold | 7.3015 | 8.6244 | met on the schematic |
| Output swing at 10 MHz as a share of VDDH, on transistors | at least 85 | 93.688 | % | ss_hot | 93.688 | 96.917 | met on the schematic |
| Largest terminal voltage of any sg13_hv device while the supplies come up in either order, and while VIO drops out with VDDH up | at most 3.9 | 6.6071 | V | fs_hot | 5.4862 | 6.6071 | missed on the schematic |
| Output swing at 10 MHz right after VDDH has ramped up (the self-biased blocks have started) | at least 85 | 94.092 | % | ss_hot | 94.092 | 97.123 | met on the schematic |
| Main function at typical: duty error at 4 MHz after calibration, whole circuit | at most 1 | 0.66398 | % | tt | 0.66398 | 0.66398 | met on the schematic |
| Main function at every corner: duty error at 4 MHz after calibration, whole circuit | at most 1 | 1.0089 | % | sf_cold | 0.34649 | 1.0089 | missed on the schematic |
| Calibration ends after reset, whole circuit | at most 40 | 30.253 | us | ss_hot | 30.252 | 30.253 | met on the schematic |
| Duty error at 4 MHz before trim (printed; signed) | no limit | 0.12701 | % | tt | -0.10984 | 0.39237 | measured on the schematic (stretch) |
| Power in the 100 ohm over power from all supplies, 4 MHz, 50% duty | at least 75 | 88.851 | % | ss_hot | 88.851 | 90.416 | met on the schematic |
| Current from all supplies, output static high or low, on transistors | at most 200 | 79.809 | uA | tt | 79.809 | 79.809 | met on the schematic |

Whole circuit per corner (cal bench, same run, schematic; duty error after trim at 50, 10 and
90% duty with the trim held, signed, in %; calibration time from the reset release):

| corner | trim code | done (us) | 50% | 10% | 90% | before trim (pretrim, 50%) | efficiency (%) |
|---|---|---|---|---|---|---|---|
| tt | 0 | 30.25 | +0.15 | -0.32 | +0.66 | +0.13 | 89.3 |
| ss_hot | 0 | 30.25 | +0.20 | -0.50 | +1.00 | +0.18 | 88.9 |
| sf_cold | 0 | 30.25 | +0.41 | -0.23 | +1.01 | +0.39 | 90.4 |
| ff_cold | +1 | 30.25 | -0.05 | -0.35 | +0.26 | +0.07 | 90.2 |
| fs_hot | 0 | 30.25 | -0.10 | -0.52 | +0.46 | -0.11 | 89.1 |

Open: start-up stress (6.6 V worst, with VIO absent and VDDH up) and duty error after trim at
sf_cold (1.009%); both are in signoff/pending with their causes (docs/failures.md 33 and 34).
CI time: 283 CPU-min, 46 min on 8 cores (cal 178 CPU-min), over the plan's 155 CPU-min.

## Commands

    make sim     # the whole circuit at typical (cal bench): done time, trim code, duty error
    make test    # measurement-code tests, the logic's Icarus bench, `signoff run` on each
                 # configuration in signoff/, then the pending list (.ci/run calls this)

Other targets: `make bench B=NAME [CORNER=tt]` (one bench at one corner), `make corners B=NAME`,
`make tb` (Icarus bench of bsd_cal), `make pwm` (regenerates the cal bench's PWM stimulus).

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
| cells/ | one hand-written SPICE subcircuit a block: bsd_lshift, bsd_nswitch, bsd_pswitch, bsd_bias, bsd_duty, bsd_comp, and bsd_top (the parent: wiring, VIO decoupling, estimated wire loads) |
| rtl/ | bsd_cal.sv (the calibration SAR) and bsd_cal.spice (its mixed-signal view for ngspice's d_cosim) |
| tb/ | bsd_cal_tb.sv, a self-checking Icarus bench of the logic |
| benches/ | plain ngspice decks, one a bench; board.inc (supplies, decoupling, load) |
| tools/ | stress.py (device stress over every sg13_hv device of a run), pwm_wave.py (cal stimulus), size_switch.py and size_lshift.py (sizing tables quoted in the cells) |
| signoff/ | driver.toml (the configuration), driver.limits.toml (locked), pending |
| tests/ | pytest of the measurement code (cases/ for own inputs, fixtures/ for outside files, faults/ for planted faults) |
| docs/ | failures.md (each design failure: cause, fix), review.md (review findings and what covers them), ports.md |
| doc/design_review.rst | cases of the second review of the plan that held |
| .ci/run | CI: installs what it uses, runs `make test` |
