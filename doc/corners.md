# Crossings

The five signed-off corners are in signoff/driver.limits.toml. The crossings below lie between
them; they are run once outside CI, each block's shortest bench, from signoff/crossings.toml
(`make crossing B=bench X=crossing`). All figures are from schematics.

| crossing | process | T (C) | VDD/VIO/VDDH | passives | what it tests |
|---|---|---|---|---|---|
| ss_cold | ss | -20 | 1.08/3.15/8.4 | wcs | slow and cold at the highest VDDH (design-review E3) |
| ff_hot_low | ff | 85 | 1.08/3.15/7.2 | bcs | fast and hot at low supplies |
| sf_cold_vio_high | sf | -20 | 1.08/3.45 /8.4 | wcs | the ratioed core-to-VIO latch at the widest VDD-VIO gap |
| ff_cold_wcs | ff | -20 | 1.32/3.45/8.4 | wcs | fast devices with slow passives |
| ss_hot_bcs | ss | 85 | 1.08/3.15/7.2 | bcs | slow devices with fast passives |

## Run X1: the design of commit dc9b048

`signoff sim signoff/crossings.toml BENCH --corner X`, one run a bench and crossing, on the
design of commit dc9b048 (the one run CI2 signed off, with documentation commits after it).
Limits are the locked rows where a row applies; the plan's targets otherwise.

| bench: figure | limit or target | ss_cold | ff_hot_low | sf_cold_vio_high | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|---|
| ron_n: ron_ohm | <= 12 | 4.59 | 5.94 | 4.25 | 3.78 | 6.93 |
| ron_p: ron_ohm | <= 12 | 6.08 | 5.06 | 4.05 | 3.73 | 7.43 |
| stage: steady_max_v | <= 3.6 | 3.29 | 3.15 | 3.45 | 3.45 | 3.16 |
| stage: peak_max_v | <= 3.9 | 3.33 | 3.30 | 3.62 | 3.61 | 3.38 |
| stage: swing_pct | >= 85 | 95.2 | 95.0 | 96.3 | 96.7 | 93.5 |
| bias_loop: pm_deg | >= 45 | 78.2 | 63.2 | 80.5 | 81.0 | 63.0 |
| bias: iq_ua | <= 60 (plan) | 31.4 | **60.3** | 34.1 | 34.7 | 59.0 |
| bias: fall_min_v | >= -0.3 (plan) | **-0.310** | -0.186 | -0.287 | -0.281 | -0.210 |
| lshift: step_min_ns / step_max_ns | 0.375-0.625 (plan) | 0.568 / **0.641** | **0.348** / 0.426 | 0.476 / 0.505 | 0.561 / 0.609 | 0.382 / 0.429 |
| lshift: dead_n_ns / dead_p_ns | > 0 | 1.34 / 2.42 | 0.71 / 1.69 | 1.24 / 1.74 | 1.38 / 1.64 | 0.58 / 2.23 |
| lshift: steady_max_v | <= 3.6 | **3.77** | 3.25 | **3.78** | **3.82** | 3.20 |
| duty: ripple_pct / strobe_err_pct | <= 0.3 / - | 0.230 / -0.062 | 0.104 / +0.040 | 0.232 / -0.063 | 0.232 / -0.063 | 0.102 / +0.038 |
| comp: t_decide_ns | - | 13.2 | 14.3 | 8.6 | 7.4 | 20.6 |
| pretrim: duty_err_pct | - | +0.379 | +0.419 | **stopped** | +0.568 | +0.254 |

Findings (each stays open in signoff/pending, row `crossings`, until mended):
- **ss_cold (E3):** the stop that the review found ('timestep too small' at the first p-switch
  turn-on of every bench that starts from an operating point) is gone: the stage and pretrim
  benches run to the end. The bias bench's lowest node while VDDH falls with VIO absent is
  -0.310 V (d1), 10 mV under the plan's -0.3 V; the trim step's largest is 0.641 ns.
- **sf_cold_vio_high:** the pretrim bench stops on 'timestep too small' at 3.139 us (node vddh),
  14 ns after a PWM falling edge; in a scratch copy the last points show stage b of bsd_lshift
  at its trip (xb falling through 0.49 V, b1 rising through it) after a 1 ns step. The same
  place, 10-15 ns after a PWM falling edge, matches the stops of the cal bench at ff_cold and
  fs_hot and of the startup bench at ff_cold. No device is over 3.45 V in the last 40 ns.
- **ff_hot_low:** the trim step's least is 0.348 ns; the bias quiescent 60.3 uA.
- **lshift steady 3.77-3.82 V** at the cold crossings is XSB2 with VIO absent (doc/failures.md,
  "Open: with VIO absent, XSB2 holds VCAS - VNB = VDDH/2 drain-source").

## Run X2: the design of commit 9aec16d, rshunt 1e12

The same benches on the mended blocks (n-switch M4A/M4B and the r2 capacitor, the upper latch's
middle gate from a VDDH divider, the VMID ramp boost, the comparator's tail keeper) with the
sign-off options' rshunt 1e12 and the 0.5 ns largest step; one `signoff sim
signoff/crossings.toml BENCH --corner X` run each. The stage bench's post script in
crossings.toml had drifted from driver.toml's (one raw file, judged from 305 ns, no settling);
run X1's stage figures came from it. Run X2 judged the stage from 2.5 ns over both runs, which
found two idle-state faults (doc/failures.md, "M4A's gate-drain at 4.8 V while idle high" and "MP2 at 4.55 V drain-source on the first turn-on after an idle low at ss_cold"); its stage column below is
from run X2b, the stage bench alone on commit 475a439 (both mends).

| bench: figure | limit or target | ss_cold | ff_hot_low | sf_cold_vio_high | ff_cold_wcs | ss_hot_bcs |
|---|---|---|---|---|---|---|
| ron_n: ron_ohm | <= 12 | 4.59 | 5.93 | 4.25 | 3.78 | 6.91 |
| ron_p: ron_ohm | <= 12 | 6.08 | 5.06 | 4.05 | 3.74 | 7.43 |
| stage (X2b): steady_max_v | <= 3.6 | 3.25 | 3.16 | 3.45 | 3.45 | 3.21 |
| stage (X2b): peak_max_v | <= 3.9 | 3.71 | 3.30 | 3.65 | 3.79 | 3.31 |
| bias_loop: pm_deg | >= 45 | 78.2 | 63.2 | 80.5 | 81.0 | 63.0 |
| bias: iq_ua | <= 60 (plan) | 31.4 | **60.3** | 34.1 | 34.7 | 59.0 |
| bias: fall_min_v | >= -0.3 (plan) | **-0.310** | -0.186 | -0.287 | -0.281 | -0.210 |
| lshift: step_min_ns / step_max_ns | 0.375-0.625 (plan) | 0.567 / **0.641** | **0.348** / 0.426 | 0.476 / 0.509 | 0.560 / 0.609 | 0.383 / 0.431 |
| lshift: dead_n_ns / dead_p_ns | > 0 | 1.34 / 2.42 | 0.71 / 1.69 | 1.24 / 1.74 | 1.37 / 1.64 | 0.57 / 2.23 |
| lshift: steady_max_v / peak_max_v | <= 3.6 / 3.9 | 3.15 / 3.34 | 3.15 / 3.34 | 3.45 / 3.66 | 3.45 / 3.66 | 3.15 / 3.33 |
| duty: ripple_pct / strobe_err_pct | <= 0.3 / - | 0.230 / -0.062 | 0.108 / +0.044 | 0.229 / -0.061 | 0.228 / -0.061 | 0.109 / +0.045 |
| comp: t_decide_ns | - | 8.6 | 9.2 | 6.9 | 5.8 | 10.5 |
| pretrim: duty_err_pct | - | +0.360 | +0.409 | +0.523 | +0.564 | +0.239 |

Findings:
- Every operating point converged by gmin stepping, and pretrim runs to the end at every
  crossing (the stop at sf_cold_vio_high in run X1 is gone).
- The lshift bench's XSB2 stress with VIO absent (3.77-3.82 V in run X1) is gone: the largest
  is 3.45 V steady (XSA's PMOS gate-drain) at the VIO-high crossings.
- Still missed: the trim step, 0.641 ns at ss_cold and 0.348 ns at ff_hot_low, against the plan's
  0.375-0.625 ns (the rounding stays under half a step, 0.13% of a 4 MHz period at 0.641 ns);
  the bias bench's lowest node while VDDH falls with VIO absent, -0.310 V at ss_cold; the bias
  quiescent, 60.3 uA at ff_hot_low. Each stays in signoff/pending (crossings).
- Run X2 ran every bench but the stage before the two mends of commit
  475a439 (a resistor in each switch block's bias, idle-state only); they were not run again.
