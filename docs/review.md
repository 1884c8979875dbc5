# Review findings and what covers them

The plan's review (D1-D14) and the second review of the plan (cases R1-R4, doc/design_review.rst),
each with the test or run that covers it and its current result. "tt" results are schematic runs
of `signoff sim signoff/driver.toml BENCH --corner tt` unless the row says otherwise; the whole
sign-off run (`signoff run signoff/driver.toml`, all five corners) fills the table in README.md.

| id | finding | covered by | current result |
|---|---|---|---|
| D1 | self-biased cascode charge balance at turn-off | stage bench (g3, n2 extremes; tools/stress.py), stress bench (whole circuit) | stress bench, five corners (CI run, commit 7da387d): steady 3.16-3.59 V, peak 3.38-3.88 V, worst at ff_cold (limits 3.6 / 3.9); stage bench (block run): g3 3.14-6.43 V, n2 0.11-5.23 V, g3p 1.89-4.73 V, p2 2.33-7.70 V at tt; R1C1/R2C2 = 0.35 (n) and 0.34 (p), under the plan's 0.4-0.6, R1C1 <= R2C2 holds |
| D2 | upper-latch pull-down stress with the top gate at VMID | bsd_lshift static path with its top gate at VCAS; stress bench covers every sg13_hv device, lshift and bias included | stress bench tt covers the latch and bias devices (worst 3.56 V peak); lshift bench tt: steady 3.30 V, peak 3.53 V; ff_cold block run 3.709 V peak on XPB1's gate (over the plan's 3.7 V target, under the 3.9 V limit) |
| D3 | upper latch wakes in a random state (p and n on) | bsd_lshift weak static path; startup bench prints peak_vddh_ma. The case with the latch forced by .ic and PWM held low and high is not built yet (pending: latch-forced-state) | startup bench tt: peak_vddh_ma 324 mA at the first hard p turn-on after power-up (no sustained shoot-through); forced-state case not built |
| D4 | VIO absent with VDDH up | bsd_bias fallbacks (VNB -> VDDH/3, VMID -> min(VDDH-VIO, 2VDDH/3)), VNB port to bsd_nswitch; bias bench (VIO absent), startup bench (VIO late, VIO dropped 10 us) | bias bench tt, VIO absent: VMID 5.22 V, VNB 2.57 V, 24 uA; startup bench: peak 5.49-6.61 V over the five corners with VIO absent (row startup_stress missed, pending, docs/failures.md 33) |
| D5 | corner list | the locked corners; the crossings are not run yet (pending: crossings) | corners locked; crossings pending |
| D6 | duty sensor settling and strobe point | SENSE tied to REF in reset (bsd_duty); strobe on CLK's rising edge (bsd_cal, bsd_comp); graded per-bit waits from the sensor's settling at sf_cold; duty and sense benches; cal bench | cal bench tt: calibration ends 30.25 us after reset, duty error 0.15% at 50% after trim; duty bench tt: strobe error +0.045%, ripple 0.25%; sense bench tt: decisions 1/0 at 50.4/49.6% |
| D7 | trim step spread, rounding, rail codes | capacitor trim legs with an rppd-referenced current and a TH half-step leg (bsd_lshift, lshift bench: step min/max); rounding and err in bsd_cal (tb/bsd_cal_tb.sv: nulls at +3.3/+3.7/-5.4/-5.6 steps, both rails, missing PWM) | lshift bench tt: step 0.46-0.61 ns, TH 0.23 ns, no non-monotonic step; sf_cold block run 0.59-0.76 ns (pending: trim-step-corners); tb/bsd_cal_tb.sv: 12 cases, 0 failures |
| D8 | VMID under switching | bsd_bias sink path and 304 pF VMID decoupling; bias bench (vmid_shift_mv at 0.5 mA), stress and cal benches print vmid_min_v and vmid_avg_v. The VMID follower sources only 15 uA (not class AB yet) | bias bench tt: 28.5 mV shift at 0.5 mA sunk (42 mV at fs_hot); stress bench tt: VMID min 4.43 V, mean 4.53 V; cal bench tt: VMID min 4.43 V, mean 4.52 V; sourcing side not class AB (pending: vmid-class-ab) |
| D9 | IM2 from Ron imbalance; model with odd-order terms | Ron matched at tt (ron_n, ron_p benches); the model is not built (pending) | ron_n 5.03 ohm, ron_p 5.07 ohm at tt (0.04 ohm apart); 6.88 / 7.37 ohm at ss_hot (block runs); model pending |
| D10 | CI time | per-bench runtimes printed by .ci/run (tools/runtimes.py) | stress bench, five corners (CI run, commit 7da387d): steady 3.16-3.59 V, peak 3.38-3.88 V, worst at ff_cold (limits 3.6 / 3.9); stage bench (block run): g3 3.14-6.43 V, n2 0.11-5.23 V, g3p 1.89-4.73 V, p2 2.33-7.70 V at tt; R1C1/R2C2 = 0.35 (n) and 0.34 (p), under the plan's 0.4-0.6, R1C1 <= R2C2 holds0 |
| D11 | stress at duty extremes | not built yet (pending: stress-duty-extremes) | pending |
| D12 | swing formula with the series 10 nF | stress bench swing_pct; switches sized for 5 ohm | stress bench, five corners (CI run, commit 7da387d): steady 3.16-3.59 V, peak 3.38-3.88 V, worst at ff_cold (limits 3.6 / 3.9); stage bench (block run): g3 3.14-6.43 V, n2 0.11-5.23 V, g3p 1.89-4.73 V, p2 2.33-7.70 V at tt; R1C1/R2C2 = 0.35 (n) and 0.34 (p), under the plan's 0.4-0.6, R1C1 <= R2C2 holds2 |
| D13 | idle as the sum of magnitudes | idle bench: idle_ua = larger over static high and low of the sum of each supply's magnitude | stress bench, five corners (CI run, commit 7da387d): steady 3.16-3.59 V, peak 3.38-3.88 V, worst at ff_cold (limits 3.6 / 3.9); stage bench (block run): g3 3.14-6.43 V, n2 0.11-5.23 V, g3p 1.89-4.73 V, p2 2.33-7.70 V at tt; R1C1/R2C2 = 0.35 (n) and 0.34 (p), under the plan's 0.4-0.6, R1C1 <= R2C2 holds3 |
| D14 | dead time at the switch gates | dead-time split in bsd_lshift; lshift bench prints dead_rise_ns and dead_fall_ns at NIN/PIN; at the MN1/MP1 gates not measured yet | stress bench, five corners (CI run, commit 7da387d): steady 3.16-3.59 V, peak 3.38-3.88 V, worst at ff_cold (limits 3.6 / 3.9); stage bench (block run): g3 3.14-6.43 V, n2 0.11-5.23 V, g3p 1.89-4.73 V, p2 2.33-7.70 V at tt; R1C1/R2C2 = 0.35 (n) and 0.34 (p), under the plan's 0.4-0.6, R1C1 <= R2C2 holds4 |
| R1 | duty error only at 50% | cal bench: after DONE the trim is held and duty error is taken at 50, 10 and 90%; duty_err_pct is the largest magnitude | cal bench after DONE (CI run, commit 7da387d): duty_err_pct 0.66% at tt (+0.15 at 50%, -0.32 at 10%, +0.66 at 90%), 0.35-1.009% over the corners, the 10% or the 90% window the largest at each; 1.009% at sf_cold missed (pending) |
| R2 | n-stack fallback bias has no net to the n-switch | port VNB added: bsd_bias VNB -> bsd_nswitch (MN2's gate, g3's on-bias and return) | built; bias bench tt with VIO absent: VNB 2.57 V; startup stress with VIO absent still open (docs/failures.md 33) |
| R3 | missing-PWM check samples PWM at its own edges | bsd_cal: toggle flop clocked by PWM, synchronised to CLK, judged over each bit wait; tb/bsd_cal_tb.sv runs PWM 0.5 ns lagging, 0.5 ns leading and +-1 ns jitter around CLK's edges, and a missing PWM | tb/bsd_cal_tb.sv (Icarus): all 12 cases pass, no unknown output; sar_tb around the model not built (pending) |
| R4 | sensor current, input capacitance, pole and ripple targets conflict | bsd_duty: 1.5 pF at each comparator input (not 10 pF), dividers and both RC sections sized together (166 kohm source resistance, 5.3 pF and 4 x 139 kohm into 1.5 pF); duty, comp (kick_diff_mv) and sense benches | comp bench tt: differential kickback 5.6 mV peak while deciding; duty bench tt: 11.8 uA, settling 3.1 us for a 0.5% step; slow pole about 105 kHz, under the plan's 150 kHz (pending: sensor-pole) |
