Design review table
===================

Every finding of the plan's review (D1-D14), of the second reading of the plan (R1-R4) and of
the review of the first cut (E1-E7), with its severity, the fix (or the reason for none), the
test or run that covers it, and its current result. "Run CI1" is ``.ci/run`` on a clean clone of
commit 3a5474b (``signoff run signoff/driver.toml``, all five corners, schematic netlists;
README.md has its table); block benches (bias, duty, comp, sense, lshift) were run with
``signoff sim`` and are named by bench; "scratch" runs are copies of a bench deck run by hand and
named in doc/failures.md.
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
     - stress bench, run CI1: steady 3.32-3.95 V, peak 3.82-4.63 V (tt 3.32/3.82); stress_steady missed at sf_cold and stress_peak at sf_cold, ff_cold, ss_hot (pending, with causes: the first hard-switched edges after an idle and M5 under threshold at sf_cold)
   * - D2
     - upper-latch pull-down stack with its top gate at VMID holds 4.4-4.75 V
     - high
     - top gate at VCAS (compensated divider in bsd_bias), edges written through coupling MIMs, low level held by followers at VCAS (doc/failures.md, "A fixed VCAS top gate cannot serve ...")
     - stress bench (latch devices included)
     - stress bench, run CI1: the latch devices are not the worst at any corner; lshift bench tt: steady 3.51 V, peak 3.65 V
   * - D3
     - upper latch wakes in a random state, p and n on together
     - high
     - weak static path holds and restores the state
     - startup bench (peak VDDH current); the case with the latch forced by .ic is not built (pending: latch-forced-state)
     - startup bench, run CI1: peak VDDH current printed (peak_vddh_ma); forced-state case pending
   * - D4
     - VIO absent with VDDH up: cascodes near BVDSS
     - high
     - VNB = max(VIO, VDDH/3) with a fallback that sources (class-AB follower of the VDDH/3 tap, self-opening pass); VMID falls back to about 2VDDH/3; the upper latch's middle pull-downs on VNB
     - bias bench (VIO absent, VIO returning, VDDH falling); startup bench
     - bias bench (block runs, five corners): VIO absent VNB 2.49-2.96 V, VMID 4.72-5.61 V, lowest node -0.22 to -0.29 V while VDDH falls; startup_stress 4.47-5.07 V, run CI1 (pending)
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
     - sense bench, 20 seeds: worst decision point 0.260% (tt), 0.231% (sf_cold), row sense_decision_point; notch sensor (doc/bsd_duty.md): strobe error within 0.065% at every corner on the duty bench; sense bench 0.227% (tt), 0.202% (sf_cold) on the notch sensor (scratch runs), 0.227% tt in run CI2; cal bench run CI2: tt 0.476%, ss_hot 0.752%, sf_cold 0.406% after trim; ff_cold and fs_hot stopped on 'timestep too small' (pending)
   * - D7
     - trim step spread, truncation, rail codes
     - medium
     - repeated unit cells (MIM, switch, transmission gate), delay bias from VIO with skewed trip inverters; TH half step; rounding and err in bsd_cal
     - lshift bench (step min/max); tb/bsd_cal_tb.sv
     - lshift bench: step 0.358-0.501 ns at tt (one code under 0.375), 0.531-0.595 ns at sf_cold (earlier bench version), monotonic; tb/bsd_cal_tb.sv 12 cases, 0 failures
   * - D8
     - VMID moves under the p-switch buffer's charge
     - high
     - class-AB VMID regulator (error pair, one integrating node, source and sink followers), 304 pF to VDDH and 180 pF to VSS
     - bias bench (0.5 mA each way), bias_loop bench, stress bench (VMID min and mean, VDDH - VMID over VIO)
     - bias bench: shift 2.7-7.6 mV at 0.5 mA either way; stress bench run CI1: VDDH - VMID over VIO at most +24.8 mV (fs_hot), against +100 mV
   * - D9
     - IM2 from Ron imbalance; a linear model has no odd-order term
     - medium
     - Ron matched at tt (5.03 / 5.10 ohm); the model is not built
     - ron_n, ron_p benches; model pending
     - ron_n 3.78-6.88 ohm, ron_p 3.74-7.41 ohm, run CI1; 0.07 ohm apart at tt, 0.53 ohm at ss_hot; model pending
   * - D10
     - CI time over the budget
     - medium
     - per-bench runtimes printed by .ci/run; bsd_core lets reset benches run without d_cosim; the stress post vectorised (doc/simulation.md)
     - CI log
     - run CI2: 132 CPU-min, 22 min on 8 cores (cal 53.9 with two corners stopped early, stress 31.0, startup 19.9); the level shifter's binary legs (301 to 111 MOS), the notch sensor (35 us cal run) and the analog trtol kept in the cal bench (doc/simulation.md); pending: ci-time (plan 120 and 8 a cal corner)
   * - D11
     - stress judged only on soft-switched 50% edges
     - high
     - weak turn-on stages in both buffers (doc/failures.md, "Hard-switched first edges over the peak limit"); the stress bench judges from the first edge after an idle in either state; 10% and 90% duty rows not built (pending: stress-duty-extremes)
     - stress bench
     - stress bench run CI1: first-edge peaks 4.10 V (ff_cold, MN3) and 4.63 V (sf_cold, M5); 10% and 90% rows pending
   * - D12
     - swing formula ignored the series 10 nF
     - low
     - swing = 1 - (Ron_n+Ron_p)/(2(100+Ron)); switches sized for 5 ohm
     - stress bench swing_pct
     - swing 93.6-96.8% at 10 MHz, run CI1 (limit 85%)
   * - D13
     - a signed sum of supply currents hides current
     - low
     - idle_ua is the sum of the magnitudes of each supply's mean current
     - idle bench
     - idle bench run CI1: 76.1 uA at tt (limit 200)
   * - D14
     - dead time made ahead of two unequal paths collapses
     - medium
     - dead time measured at the switch gates (MN1 gate, MP1 gate through 0.7 V of their off rail), shortened in bsd_lshift
     - stress bench dead_min_ns; lshift bench dead_n_ns, dead_p_ns
     - stress bench run CI1: least non-overlap at the gates 0.74-1.21 ns over the corners
   * - R1
     - duty error judged only at 50%
     - medium
     - cal bench holds the trim after DONE and judges 50, 10 and 90%
     - cal bench
     - cal bench run CI2: e50/e10/e90 tt +0.072/-0.311/+0.476%, ss_hot +0.087/-0.422/+0.752%, sf_cold +0.047/-0.373/+0.406%: the 10% or 90% window is the largest; ff_cold and fs_hot stopped on 'timestep too small' (pending)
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
     - duty bench: ripple 0.166-0.386% (over 0.3% at ff_cold and fs_hot), 9.8-14.3 uA; comparator kickback 4.4-5.1 mV differential
   * - E1
     - VMID sink-only regulator runs a four-period limit cycle at ff_cold; no stability shown
     - high
     - class-AB regulator with a sense port VMS, joined to VMID in bsd_core
     - bias_loop bench (locked row vmid_loop_stability); stress bench
     - bias_loop run CI1: phase margin 63.8-78.5 deg (fs_hot least), row vmid_loop_stability met; no limit cycle in 10 MHz stage runs (consecutive periods within 0.1 mV)
   * - E2
     - stress judged before the bias and self-bias settle, from a guessed .ic
     - high
     - stress bench from two idle operating points (PWM held low, held high), judged from the first edge to the end, settling printed as steady/peak_drift_mv
     - stress bench
     - stress bench run CI1: see D1; settling drift 0.1-87 mV (pending: stress-settling)
   * - E3
     - slow and cold crossing stops with 'timestep too small'; operating points only by the transient fallback
     - high
     - trim-leg plates given a DC path; the whole circuit's operating point still needs the fallback (doc/failures.md, "Operating point failed on floating trim-leg plates"); crossing not run
     - crossings (pending); signoff's notes
     - run CI1 at the five corners: stress at ff_cold ran with a 0.5 ns largest step; the slow and cold crossing not run
   * - E4
     - start-up: 5.5-6.6 V with VIO absent, VMID below -0.3 V, first edges after idle, calibration after power-up never run
     - high
     - latch middle gates on VNB, VNB fallback that sources, VMID following VIO's return, VMID split to VSS (lowest node -0.22 to -0.29 V in the bias bench); least wait from supplies-up not shown by a run (pending: powerup-calibration)
     - startup bench, bias bench, stress bench
     - startup_stress 4.47-5.07 V (attempt 2, pending); VMID lowest -0.26 V in the bias bench; powerup-calibration pending
   * - E5
     - duty after trim 1.009% at sf_cold
     - high
     - cause found: the sensor started empty at the first decision (doc/failures.md, "Duty after trim 1.009% at sf_cold was the sensor starting empty"); the calibration interface asks for PWM before RST_N rises, and the cal bench starts with the sensor filled; dead time shortened; comparator offset reduced
     - cal bench, sense bench, duty bench
     - cal bench run CI2: tt 0.476%, ss_hot 0.752%, sf_cold 0.406%; ff_cold and fs_hot not measured ('timestep too small'; pending); pretrim +0.30 to +0.58% (run CI2)
   * - E6
     - calibration interface written nowhere
     - medium
     - doc/ports.md states it; the run with PWM 10 ns late is not built (pending: cal-pwm-skew)
     - doc/ports.md
     - stated; skew run pending
   * - E7
     - CI 283 CPU-min, past a 2-core machine's limit
     - medium
     - see D10 and doc/simulation.md: binary trim legs, notch sensor (cal 45 to 35 us), analog trtol kept with the logic's A devices (1850 to about 1050 points a period)
     - CI log
     - run CI2: 132 CPU-min, 22 min on 8 cores; pending: ci-time (120 and 8 a cal corner)
