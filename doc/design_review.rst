Design review table
===================

Every finding of the plan's review (D1-D14), of the second reading of the plan (R1-R4) and of
the review of the first cut (E1-E7), with its severity, the fix (or the reason for none), the
test or run that covers it, and its current result. "Run S2" is ``signoff run
signoff/driver.toml`` on commit f25a283 (all five corners, schematic netlists; README.md has its
table); "scratch" runs are copies of a bench deck run by hand and named in doc/failures.md.
Failure notes are cited by their titles in doc/failures.md.

Severity: *high* breaks a locked row or the device ratings; *medium* costs margin or a plan
target; *low* costs cost or clarity only.

.. list-table::
   :header-rows: 1
   :widths: 5 22 7 26 20 20

   * - id
     - failing case
     - severity
     - fix, or reason for none
     - covered by
     - result
   * - D1
     - self-biased cascode: g3 jumps past its static level at turn-off (C1 charged, MN3's channel charge)
     - high
     - C1/C2 by charge balance (c 0.40 n-side, 0.31 p-side), C1+C2 >= 5x the cascode gate, R1C1 <= R2C2 (3.2/9.2 us, 5.8/16.8 us)
     - stress bench from two idle operating points (tools/stress.py, every sg13_hv device); stage bench (g3, n2 extremes)
     - RESULT_D1
   * - D2
     - upper-latch pull-down stack with its top gate at VMID holds 4.4-4.75 V
     - high
     - top gate at VCAS (compensated divider in bsd_bias), edges written through coupling MIMs, low level held by followers at VCAS (doc/failures.md, "A fixed VCAS top gate cannot serve ...")
     - stress bench (latch devices included)
     - RESULT_D2
   * - D3
     - upper latch wakes in a random state, p and n on together
     - high
     - weak static path holds and restores the state
     - startup bench (peak VDDH current); the case with the latch forced by .ic is not built (pending: latch-forced-state)
     - RESULT_D3
   * - D4
     - VIO absent with VDDH up: cascodes near BVDSS
     - high
     - VNB = max(VIO, VDDH/3) with a fallback that sources (class-AB follower of the VDDH/3 tap, self-opening pass); VMID falls back to about 2VDDH/3; the upper latch's middle pull-downs on VNB
     - bias bench (VIO absent, VIO returning, VDDH falling); startup bench
     - RESULT_D4
   * - D5
     - corner list missed the worst stress and the sf skew
     - high
     - the locked corners (tt, ss_hot, sf_cold, ff_cold, fs_hot); crossings outside CI
     - the lock; crossings not run yet (pending: crossings)
     - corners locked; crossings pending
   * - D6
     - duty sensor settling and strobe point
     - high
     - SENSE tied to REF in reset; strobe on CLK's rising edge; per-bit waits from the slowest sensor; PWM running before RST_N rises (doc/ports.md, calibration interface)
     - duty bench, sense bench (20 seeds), cal bench
     - RESULT_D6
   * - D7
     - trim step spread, truncation, rail codes
     - medium
     - repeated unit cells (MIM, switch, transmission gate), delay bias from VIO with skewed trip inverters; TH half step; rounding and err in bsd_cal
     - lshift bench (step min/max); tb/bsd_cal_tb.sv
     - RESULT_D7
   * - D8
     - VMID moves under the p-switch buffer's charge
     - high
     - class-AB VMID regulator (error pair, one integrating node, source and sink followers), 304 pF to VDDH and 180 pF to VSS
     - bias bench (0.5 mA each way), bias_loop bench, stress bench (VMID min and mean, VDDH - VMID over VIO)
     - RESULT_D8
   * - D9
     - IM2 from Ron imbalance; a linear model has no odd-order term
     - medium
     - Ron matched at tt (5.03 / 5.10 ohm); the model is not built
     - ron_n, ron_p benches; model pending
     - RESULT_D9
   * - D10
     - CI time over the budget
     - medium
     - per-bench runtimes printed by .ci/run; bsd_core lets reset benches run without d_cosim; the stress post vectorised (doc/simulation.md)
     - CI log
     - RESULT_D10
   * - D11
     - stress judged only on soft-switched 50% edges
     - high
     - weak turn-on stages in both buffers (doc/failures.md, "Hard-switched first edges over the peak limit"); the stress bench judges from the first edge after an idle in either state; 10% and 90% duty rows not built (pending: stress-duty-extremes)
     - stress bench
     - RESULT_D11
   * - D12
     - swing formula ignored the series 10 nF
     - low
     - swing = 1 - (Ron_n+Ron_p)/(2(100+Ron)); switches sized for 5 ohm
     - stress bench swing_pct
     - RESULT_D12
   * - D13
     - a signed sum of supply currents hides current
     - low
     - idle_ua is the sum of the magnitudes of each supply's mean current
     - idle bench
     - RESULT_D13
   * - D14
     - dead time made ahead of two unequal paths collapses
     - medium
     - dead time measured at the switch gates (MN1 gate, MP1 gate through 0.7 V of their off rail), shortened in bsd_lshift
     - stress bench dead_min_ns; lshift bench dead_n_ns, dead_p_ns
     - RESULT_D14
   * - R1
     - duty error judged only at 50%
     - medium
     - cal bench holds the trim after DONE and judges 50, 10 and 90%
     - cal bench
     - RESULT_R1
   * - R2
     - no net for the n-stack's fallback bias
     - high
     - port VNB from bsd_bias to bsd_nswitch and bsd_lshift (doc/ports.md)
     - bias bench, startup bench
     - built; see D4
   * - R3
     - missing-PWM check sampled PWM at its own edges
     - medium
     - PWM-clocked toggle flop synchronised into CLK, judged over each bit wait
     - tb/bsd_cal_tb.sv (12 cases, PWM leading, lagging, jittering, stopped)
     - 0 failures, 0 unknown outputs (Icarus, make tb)
   * - R4
     - sensor current, input capacitance, pole and ripple targets in conflict
     - medium
     - dividers and both RC sections sized together; 1.43 pF plus the comparator gate at each input; the 150 kHz pole shown out of reach for two passive sections (doc/failures.md, "Open: a faster two-section sensor is out of reach")
     - duty, comp, sense benches
     - RESULT_R4
   * - E1
     - VMID sink-only regulator runs a four-period limit cycle at ff_cold; no stability shown
     - high
     - class-AB regulator with a sense port VMS, joined to VMID in bsd_core
     - bias_loop bench (locked row vmid_loop_stability); stress bench
     - RESULT_E1
   * - E2
     - stress judged before the bias and self-bias settle, from a guessed .ic
     - high
     - stress bench from two idle operating points (PWM held low, held high), judged from the first edge to the end, settling printed as steady/peak_drift_mv
     - stress bench
     - RESULT_E2
   * - E3
     - slow and cold crossing stops with 'timestep too small'; operating points only by the transient fallback
     - high
     - trim-leg plates given a DC path; the whole circuit's operating point still needs the fallback (doc/failures.md, "Operating point failed on floating trim-leg plates"); crossing not run
     - crossings (pending); signoff's notes
     - RESULT_E3
   * - E4
     - start-up: 5.5-6.6 V with VIO absent, VMID below -0.3 V, first edges after idle, calibration after power-up never run
     - high
     - latch middle gates on VNB, VNB fallback that sources, VMID following VIO's return, VMID split to VSS (lowest node -0.22 to -0.29 V in the bias bench); least wait from supplies-up not shown by a run (pending: powerup-calibration)
     - startup bench, bias bench, stress bench
     - RESULT_E4
   * - E5
     - duty after trim 1.009% at sf_cold
     - high
     - cause found: the sensor started empty at the first decision (doc/failures.md, "Duty after trim 1.009% at sf_cold was the sensor starting empty"); the calibration interface asks for PWM before RST_N rises, and the cal bench starts with the sensor filled; dead time shortened; comparator offset reduced
     - cal bench, sense bench, duty bench
     - RESULT_E5
   * - E6
     - calibration interface written nowhere
     - medium
     - doc/ports.md states it; the run with PWM 10 ns late is not built (pending: cal-pwm-skew)
     - doc/ports.md
     - stated; skew run pending
   * - E7
     - CI 283 CPU-min, past a 2-core machine's limit
     - medium
     - see D10 and doc/simulation.md; the cal bench's 45 us at about 2000 points a period stays (pending: ci-time)
     - CI log
     - RESULT_E7
