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

RESULTS_TABLE

## Commands

    make sim     # the whole circuit at typical (cal bench): done time, trim code, duty error
    make test    # measurement-code tests, the logic's Icarus bench, `signoff run` on each
                 # configuration in signoff/, then the pending list (.ci/run calls this)

Other targets: `make bench B=NAME [CORNER=tt]` (one bench at one corner), `make corners B=NAME`,
`make tb` (Icarus bench of bsd_cal).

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
| doc/ | failures.md (each design failure: cause, fix), design_review.rst (the review table), ports.md (ports and the calibration interface), simulation.md (simulation cost), one note a block (bsd_*.md) |
| .ci/run | CI: installs what it uses, runs `make test` |
