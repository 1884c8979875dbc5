# Review findings and what covers them

The plan's review (D1-D14) and the second review of the plan (cases R1-R4, doc/design_review.rst),
each with the test or run that covers it and its current result. "tt" results are schematic runs
of `signoff sim signoff/driver.toml BENCH --corner tt` unless the row says otherwise; the whole
sign-off run (`signoff run signoff/driver.toml`, all five corners) fills the table in README.md.

| id | finding | covered by | current result |
|---|---|---|---|
| D1 | self-biased cascode charge balance at turn-off | stage bench (g3, n2 extremes; tools/stress.py), stress bench (whole circuit) | RESULT_D1 |
| D2 | upper-latch pull-down stress with the top gate at VMID | bsd_lshift static path with its top gate at VCAS; stress bench covers every sg13_hv device, lshift and bias included | RESULT_D2 |
| D3 | upper latch wakes in a random state (p and n on) | bsd_lshift weak static path; startup bench prints peak_vddh_ma. The case with the latch forced by .ic and PWM held low and high is not built yet (pending: latch-forced-state) | RESULT_D3 |
| D4 | VIO absent with VDDH up | bsd_bias fallbacks (VNB -> VDDH/3, VMID -> min(VDDH-VIO, 2VDDH/3)), VNB port to bsd_nswitch; bias bench (VIO absent), startup bench (VIO late, VIO dropped 10 us) | RESULT_D4 |
| D5 | corner list | the locked corners; the crossings are not run yet (pending: crossings) | corners locked; crossings pending |
| D6 | duty sensor settling and strobe point | SENSE tied to REF in reset (bsd_duty); strobe on CLK's rising edge (bsd_cal, bsd_comp); graded per-bit waits from the sensor's settling at sf_cold; duty and sense benches; cal bench | RESULT_D6 |
| D7 | trim step spread, rounding, rail codes | capacitor trim legs with an rppd-referenced current and a TH half-step leg (bsd_lshift, lshift bench: step min/max); rounding and err in bsd_cal (tb/bsd_cal_tb.sv: nulls at +3.3/+3.7/-5.4/-5.6 steps, both rails, missing PWM) | RESULT_D7 |
| D8 | VMID under switching | bsd_bias sink path and 304 pF VMID decoupling; bias bench (vmid_shift_mv at 0.5 mA), stress and cal benches print vmid_min_v and vmid_avg_v. The VMID follower sources only 15 uA (not class AB yet) | RESULT_D8 |
| D9 | IM2 from Ron imbalance; model with odd-order terms | Ron matched at tt (ron_n, ron_p benches); the model is not built (pending) | RESULT_D9 |
| D10 | CI time | per-bench runtimes printed by .ci/run (tools/runtimes.py) | RESULT_D10 |
| D11 | stress at duty extremes | not built yet (pending: stress-duty-extremes) | pending |
| D12 | swing formula with the series 10 nF | stress bench swing_pct; switches sized for 5 ohm | RESULT_D12 |
| D13 | idle as the sum of magnitudes | idle bench: idle_ua = larger over static high and low of the sum of each supply's magnitude | RESULT_D13 |
| D14 | dead time at the switch gates | dead-time split in bsd_lshift; lshift bench prints dead_rise_ns and dead_fall_ns at NIN/PIN; at the MN1/MP1 gates not measured yet | RESULT_D14 |
| R1 | duty error only at 50% | cal bench: after DONE the trim is held and duty error is taken at 50, 10 and 90%; duty_err_pct is the largest magnitude | RESULT_R1 |
| R2 | n-stack fallback bias has no net to the n-switch | port VNB added: bsd_bias VNB -> bsd_nswitch (MN2's gate, g3's on-bias and return) | RESULT_R2 |
| R3 | missing-PWM check samples PWM at its own edges | bsd_cal: toggle flop clocked by PWM, synchronised to CLK, judged over each bit wait; tb/bsd_cal_tb.sv runs PWM 0.5 ns lagging, 0.5 ns leading and +-1 ns jitter around CLK's edges, and a missing PWM | RESULT_R3 |
| R4 | sensor current, input capacitance, pole and ripple targets conflict | bsd_duty: 1.5 pF at each comparator input (not 10 pF), dividers and both RC sections sized together (166 kohm source resistance, 5.3 pF and 4 x 139 kohm into 1.5 pF); duty, comp (kick_diff_mv) and sense benches | RESULT_R4 |
