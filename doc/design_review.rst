Design review table
===================

Every finding of the plan's review (D1-D14), of the second reading of the plan (R1-R4) and of
the review of the first cut (E1-E7), and of the review of the corners landing (F1-F6),
and two rows of the project's own (cold start, supply ramp), with its severity, the fix (or
the reason for none), the test or run that covers it, and its current result. "Run CI11" is
``.ci/run`` on a clean clone of commit d1be6e3 (README.md has its table); runs CS0-CS4,
SU3-SU7, OP1-OP7, SQ, FR2, FR3, LT0 and LT1 are named in doc/failures.md, sixth round. "Run CI7" is ``.ci/run`` on a clean clone of commit d98a3c2 (the n-switch
extracted in every whole-circuit row), "run CI6" the same on commit
301e74e (failed at startup_stress, doc/failures.md); "run CI5" is ``.ci/run`` on a clean clone of
commit 8942fa1 (``signoff run signoff/driver.toml``, all five corners, schematic netlists, then
``signoff/nswitch.toml`` on the drawn n-switch); "run CI3" the same on
commit 4f8d752; block benches (bias, duty, comp, sense, lshift) were run with
``signoff sim`` and are named by bench; "scratch" runs are copies of a bench deck run by hand and
named in doc/failures.md. Runs C1-C3, CL1, P3, SU1-SU2, K1-K4 and FE1-FE2 are scratch ``signoff sim``
runs of the benches as committed at each step, named in doc/failures.md and doc/benches.md;
runs D0-D4, C1 (F1) in doc/bsd_lshift.md and doc/failures.md; runs L5, E4-E7 and H1-H4 (F4) in
doc/bsd_nswitch_layout.md; runs S-R1 to S-R5 (rshunt) in doc/simulation.md.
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
     - stress bench from a 100 us held idle in each state (tools/stress.py, every sg13_hv device, first edge to end, settling over 8 periods); stage bench
     - run CI5: stress_steady 3.17-3.46 V, stress_peak 3.31-3.80 V, met at the five corners (n-switch mends: M4A/M4B with m held at n2 while off, k 0.660-0.662; 1 pF on r2; p-switch's p1 fed from VDDH while off); stage bench at the five crossings 3.16-3.45 / 3.30-3.79 V (run X2b)
   * - D2
     - upper-latch pull-down stack with its top gate at VMID holds 4.4-4.75 V
     - high
     - top gate at VCAS (compensated divider in bsd_bias), edges written through coupling MIMs, low level held by followers at VCAS (doc/failures.md, "A fixed VCAS top gate cannot serve ...")
     - stress bench (latch devices included)
     - run CI5: the latch devices are not the worst stress at any corner; middle gate now from 0.45 VDDH (doc/failures.md, "The middle static pull-downs on VNB held up to VDDH/2")
   * - D3
     - upper latch wakes in a random state, p and n on together
     - high
     - weak static path holds and restores the state
     - startup bench (peak VDDH current); latch bench (the upper latch forced by .ic, PWM held low and high)
     - startup bench, run CI5: peak VDDH current 156-346 mA; latch bench (scratch runs LT1, commit 265bcbe): restored within 72.4 ns, 140-372 mA, at tt, ss_hot, ff_cold and fs_hot; at sf_cold the case with both switches on does not start forced (pending: latch-forced-state); power-up with VIO absent: row "cold start"
   * - D4
     - VIO absent with VDDH up: cascodes near BVDSS
     - high
     - VNB = max(VIO, VDDH/3) with a fallback that sources; VMID falls back to about 2VDDH/3; the upper latch's middle pull-downs from a 0.45 VDDH divider with sa2/sb2 discharge; VMID ramp boost in bsd_bias
     - bias bench (VIO absent, VIO returning, VDDH falling); startup bench
     - run CI5: startup_stress 3.38-3.81 V, met at the five corners; lowest node: bias bench -0.215 to -0.287 V, but sa/sab -0.39 to -0.47 V in the startup bench (pending: node-undershoot)
   * - D5
     - corner list missed the worst stress and the sf skew
     - high
     - the locked corners (tt, ss_hot, sf_cold, ff_cold, fs_hot); crossings outside CI
     - the lock; crossings outside CI (signoff/crossings.toml, doc/corners.md)
     - corners locked; crossings run X2 (doc/corners.md): every bench runs at every crossing; missed: trim step 0.641 / 0.348 ns, bias lowest node -0.310 V, bias quiescent 60.3 uA (pending: crossings)
   * - D6
     - duty sensor settling and strobe point
     - high
     - SENSE tied to REF in reset; strobe on CLK's rising edge; per-bit waits from the slowest sensor; PWM running before RST_N rises (doc/ports.md, calibration interface)
     - duty bench, sense bench (20 seeds), cal bench
     - sense bench, run CI5 (20 seeds, tt and sf_cold; row sense_decision_point, worst 0.222%); cal bench at the five corners (run CI5); powerup run P2 at tt: trim and e50 as the cal bench's filled start (doc/ports.md)
   * - D7
     - trim step spread, truncation, rail codes
     - medium
     - repeated unit cells (MIM, switch, transmission gate), delay bias from VIO with skewed trip inverters; TH half step; rounding and err in bsd_cal
     - lshift bench (step min/max); tb/bsd_cal_tb.sv
     - lshift bench (scratch signoff sim runs, mended level shifter): 0.474-0.500 ns tt, 0.581-0.616 ns ss_hot, 0.378-0.408 ns fs_hot, 0.462-0.498 ns ff_cold, 0.523-0.554 ns sf_cold (run V1), monotonic; crossings 0.348 and 0.641 ns (run X2, pending); tb/bsd_cal_tb.sv 0 failures
   * - D8
     - VMID moves under the p-switch buffer's charge
     - high
     - class-AB VMID regulator (error pair, one integrating node, source and sink followers), 304 pF to VDDH and 180 pF to VSS
     - bias bench (0.5 mA each way), bias_loop bench, stress bench (VMID min and mean, VDDH - VMID over VIO)
     - bias bench: shift 2.7-7.6 mV at 0.5 mA either way; stress bench run CI5: VDDH - VMID over VIO at most +30.0 mV (fs_hot), against +100 mV
   * - D9
     - IM2 from Ron imbalance; a linear model has no odd-order term
     - medium
     - Ron matched at tt (5.03 / 5.10 ohm); the model is not built
     - ron_n, ron_p benches; model pending
     - run CI5: ron_n 3.78-6.88 ohm (schematic), 3.78-6.87 ohm on the drawn block (nswitch.toml), ron_p 3.74-7.41 ohm; model pending
   * - D10
     - CI time over the budget
     - medium
     - per-bench runtimes printed by .ci/run; bsd_core lets reset benches run without d_cosim; the stress post vectorised (doc/simulation.md)
     - CI log
     - run CI7: 304.7 CPU-min, 45.3 min of ``make test`` on 8 cores, within the 75-min budget that replaced the CPU-min figures (design review F6); cal 22-26 min a corner, stress 16-18, no bench over 35 min at one corner; run CI5: 331.7 CPU-min
   * - D11
     - stress judged only on soft-switched 50% edges
     - high
     - weak turn-on stages in both buffers; the stress bench judges from the first edge after a 100 us held idle in either state; the stress bench takes duty and period parameters for 10% and 90% at 4 MHz, outside CI (10 MHz extremes are shorter than the level shifter's least pulse)
     - stress bench; stress bench with --at duty=0.1/0.9 --at per=250e-9
     - run CI5: first-edge peaks 3.67 V (sf_cold, MN3 after idle high) and 3.80 V (ff_cold, MP3 after idle low), under 3.9 V; 10% / 90% at tt, interim design (scratch runs D10, D90): peak 3.49 / 3.47 V; other corners not run (pending: stress-duty-extremes)
   * - D12
     - swing formula ignored the series 10 nF
     - low
     - swing = 1 - (Ron_n+Ron_p)/(2(100+Ron)); switches sized for 5 ohm
     - stress bench swing_pct
     - swing 93.7-96.8% at 10 MHz, run CI5 (limit 85%)
   * - D13
     - a signed sum of supply currents hides current
     - low
     - idle_ua is the sum of the magnitudes of each supply's mean current
     - idle bench
     - idle bench run CI5: 76.5 uA at tt (limit 200)
   * - D14
     - dead time made ahead of two unequal paths collapses
     - medium
     - dead time measured at the switch gates (MN1 gate, MP1 gate through 0.7 V of their off rail), shortened in bsd_lshift
     - stress bench dead_min_ns; lshift bench dead_n_ns, dead_p_ns
     - stress bench, run CI5: least non-overlap at the gates 0.899 ns (fs_hot) to 1.64 ns (ss_hot); cross-conduction charge not measured (pending: dead-time-corners)
   * - R1
     - duty error judged only at 50%
     - medium
     - cal bench holds the trim after DONE and judges 50, 10 and 90%
     - cal bench
     - cal bench run CI5 at the five corners: the 10% or 90% window is the largest error (doc/README results)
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
     - bias_loop run CI5: phase margin 63.8-78.5 deg, row vmid_loop_stability met; VMID ramp peak 3.09-3.41 V with the ramp boost (bias bench)
   * - E2
     - stress judged before the bias and self-bias settle, from a guessed .ic
     - high
     - stress bench from a 100 us held idle in each state (the operating point through a 100 us transient, g3 at its own operating point), judged from the first edge to 6.5 us, settling printed as steady/peak_drift_mv; comparator tail keeper
     - stress bench
     - run CI5: stress rows met at the five corners (steady 3.17-3.46 V, peak 3.31-3.80 V); signoff's transient-fallback note stays on the stress bench alone, whose held idle is a transient by design (pending: operating-point)
   * - E3
     - slow and cold crossing stops with 'timestep too small'; operating points only by the transient fallback
     - high
     - trim-leg plates given a DC path; crossing run: the stop at the first p-switch turn-on is gone; a separate stop at stage b of the level shifter worked round with a 0.5 ns largest step (pending: solver-stage-b)
     - crossing run X1 (doc/corners.md); signoff's notes
     - run X2: every bench runs at every crossing; run CI5: every whole-circuit bench runs at the five corners (rshunt 1e12 in the sign-off options, 5 fF on the level shifter's trip nodes); the stop's mechanism is a reading, not a proof (pending: solver-stage-b)
   * - E4
     - start-up: 5.5-6.6 V with VIO absent, VMID below -0.3 V, first edges after idle, calibration after power-up never run
     - high
     - latch middle gates from 0.45 VDDH with sa2/sb2 discharge, VNB fallback that sources, VMID ramp boost, 1 pF on the n-switch's r2; least wait from supplies-up 8 us (doc/ports.md)
     - startup bench, bias bench, powerup bench (make powerup)
     - run CI5: startup_stress 3.38-3.81 V at the five corners; powerup run P2 at tt: DONE 19.75 us after release, trim +2, e50 +0.067%; sa/sab undershoot open (pending: node-undershoot)
   * - E5
     - duty after trim 1.009% at sf_cold
     - high
     - cause found: the sensor started empty at the first decision (doc/failures.md, "Duty after trim 1.009% at sf_cold was the sensor starting empty"); the calibration interface asks for PWM before RST_N rises, and the cal bench starts with the sensor filled; dead time shortened; comparator offset reduced
     - cal bench, sense bench, duty bench
     - cal bench run CI5: duty_after_trim 0.404-0.790% at the five corners, met; the design goal 0.5% is missed at ss_hot (0.790%) and fs_hot (0.573%), both in the 90% window (dead-time term)
   * - E6
     - calibration interface written nowhere
     - medium
     - doc/ports.md states it; cal_late bench (PWM 10 ns behind CLK during the search)
     - cal_late bench (make bench B=cal_late), outside CI
     - cal_late at tt (scratch signoff sim run, commit 4f8d752): trim +2 as in phase, duty error 0.456% (e90); other corners not run
   * - E7
     - CI 283 CPU-min, past a 2-core machine's limit
     - medium
     - see D10 and doc/simulation.md: binary trim legs, notch sensor (cal 45 to 35 us), analog trtol kept with the logic's A devices (1850 to about 1050 points a period)
     - CI log
     - run CI7: 304.7 CPU-min, 45.3 min on 8 cores; see D10
   * - F1
     - the duty error that grows with distance from 50% duty, (e90 - e10)/2, was 0.63 points after trim at ss_hot and 0.56 at fs_hot against a budget of 0.35, the common part 0.16 against 0.1: dead time and the slow hard-switched edges, which a rising-edge trim cannot remove
     - high
     - terms separated (pretrim_duty bench at 10% and 90%, dead times at the gates, each edge's delay to OUT); stage c's mirror 1 to 1.8 um (p-side dead time shorter), stage e's MIM 1.75 x 2.6 um (n-side dead time 1.12 ns at fs_hot); MN1's faster hard turn-on (XB4P 20 um) tried and taken back, since it took MN3 over the start-up row at sf_cold (run CI6: 3.921 V); two more attempts dropped (doc/failures.md, attempts 1-3 and 'XB4P at 20 um'); the sense bench's seeded row also at ss_hot
     - cal bench at five corners (prints e_spread_pct and e_common_pct); pretrim_duty bench, outside CI; sense bench at ss_hot
     - run CI7 (n-switch extracted): common part -0.095 to +0.056 points, met; spread 0.281 (ff_cold) to 0.613 points (ss_hot), 0.545 at fs_hot, missed after three recorded attempts (run CI5: 0.627 at ss_hot); best seen 0.474 at ss_hot (run C1) with XB4P at 20 um, taken back; least dead time at the gates 1.16 ns (fs_hot, stress bench); sense row at ss_hot 0.223% worst of 20 seeds; needs a dead time that tracks the corner (pending: duty-spread)
   * - F2
     - every calibration run started with the duty sensor's dividers and filters set by .ic to their 50% averages; from the reset state, with PWM held low until RST_N rises, the first strobe (4.25 us after the release) read 0.61% duty off at ss_hot, three trim steps
     - high
     - the first bit waits 30 carrier periods for the sensor's fill from reset (16 before; 6.75 us to a quarter step at ss_hot, scratch duty run F1); no .ic on the sensor in the cal and cal_late benches, which start PWM at the release and share one body (benches/cal.inc); the PWM check of bsd_cal cleared from clk in reset, since a toggle cleared only by rst_n's edge stayed unknown with PWM low in reset and raised ERR (doc/failures.md, "The first decision came before the duty sensor had filled from its reset state", "ERR rose with PWM held low in reset"); calibration interface in doc/ports.md
     - cal and cal_late benches; tb/bsd_cal_tb.sv, case "pwm from the release"
     - cal at sf_cold, run C2: trim +3, ERR 0, e50/e10/e90 +0.054/-0.400/+0.439%, e_spread 0.420, e_common +0.020, done 23.25 us (run CI5 with the filled sensor: +3, +0.055/-0.400/+0.440%, 19.8 us); run C3 with bsd_core's VDDH decoupling: the same within 0.0001 points, 20.8 CPU-min; cal_late at tt (run CL1): trim +2, ERR 0, +0.065/-0.340/+0.490%, as cal in run CI5; powerup at tt (run P3): trim +2, ERR 0, e50 +0.070%; other corners not run; Icarus bench 13 cases, failures 0; run CI7 at the five corners (n-switch extracted): trim +4, ERR 0, DONE 23.25 us, duty_after_trim 0.330-0.640%
   * - F3
     - no bench had a package; behind 0.5 nH and 1 pF on each of VDDH, VSS, VIO and OUT the chip's VIO rail rang to 4.176 V over its VSS at ff_cold (bsd_bias XMNGA gate-source, the n-side buffer), the chip's VSS moving 0.375 V against the board's
     - high
     - stage_package bench (the stage bench behind the package, the chip's ground behind its pad, stress judged against it) as project row stage_package_peak at ff_cold, and ``make package`` at the five corners; 500 pF of VDDH-to-VSS MIM beside the stack in bsd_core (doc/failures.md, "Behind a package the chip's VIO rail rang to 4.18 V over its VSS"); the datasheet's statement of the package is not written yet
     - stage_package bench (row stage_package_peak, ff_cold; make package)
     - ff_cold: 4.176 V without the decoupling (run K1), 3.818 V with 500 pF (run K3), met; make package (run K4): 3.38-3.82 V at the five corners, worst ff_cold (XMNGA, VIO over VSS), 5.5-6.8 CPU-min a corner; run CI7: 3.818 V at ff_cold (XMNGA), met; the 3.8 V plan target is missed (pending: package-vio-ring)
   * - F4
     - the drawn n-switch was not what the whole circuit simulated: no XRM, the schematic's ideal wire loads refused by LVS, a singular operating point (the transient fallback), 0.74 and 0.76 pF on n1 and n2 against 30 fF estimated
     - high
     - XRM drawn (12 rhigh units); the cw_* loads out of bsd_nswitch; the singular operating point traced to Magic's rhigh body nets held by 1e15 ohm alone (not the units in series) and mended in tools/merge_fingers.py, which drops nets no device touches (doc/failures.md); driver.toml takes the drawn block with parasitics c and the merged-finger netlist; layout fault nswitch_r2_short (R2's row one unit short) caught by LVS
     - signoff/nswitch.toml (DRC, LVS, pex, ron_n, fault); every whole-circuit row with the n-switch extracted
     - run L5 and its rerun with XB4P at 20 um: SIGNOFF PASS, LVS 24 devices match, ron_n 3.78-6.88 ohm, the fault caught; stage bench extracted against schematic: peak 3.667/3.669 V sf_cold, 3.793/3.792 V ff_cold, CPU +32-44% (runs E4-E7, H1-H4); every operating point by gmin stepping; run CI7: every whole-circuit row with the n-switch extracted, met at the five corners (README); nswitch.toml SIGNOFF PASS with the fault caught
   * - F5
     - VIO dropped out only while OUT was low in the start-up bench
     - medium
     - the start-up bench drops VIO for 10 us and restores it with PWM held high as well as with PWM low (42 us, 30.5 before)
     - startup bench (locked row startup_stress)
     - ff_cold, run SU2: peak 3.793 V, MP3 drain-source on the third burst after VDDH came up first (CI5: 3.81 V, same device); with OUT high and VIO absent MN2 holds 3.18 V drain-source and peaks at 3.28 V as VIO falls (run SU1), not the 3.7-3.86 V expected; 7.3 CPU-min (7.4 a corner for the 30.5 us bench in CI5); other corners not run; run CI7 (n-switch extracted): startup_stress 3.34-3.81 V at the five corners, met (ff_cold MP3 3.811 V); with XB4P at 20 um run CI6 had 3.921 V at sf_cold (MN3 on the first falling edge 0.45 us after VIO's return with OUT high), mended by XB4P at 10 um
   * - F6
     - the planted p-switch capacitor swap reran the whole-circuit stress bench at five corners, 75 CPU-min of CI
     - low
     - first_edges bench (the output stage from a held idle low and high, 500 ns each, peak stress) as project row first_edges_peak at the five corners; the fault pswitch_c_swap aimed at it
     - first_edges bench; [[fault]] pswitch_c_swap in signoff/driver.toml
     - runs FE1 (design) and FE2 (patched copy), five corners: 3.31-3.79 V met (ff_cold 3.792 V, MP3) against 4.82-5.91 V with the fault (M4P drain-source), about 12 CPU-s a run against 14.5-17 CPU-min on the stress bench; run CI7: first_edges_peak 3.30-3.79 V, the fault caught at the five corners; make test 45.3 min on 8 cores
   * - rshunt (lesser)
     - rshunt 1 Tohm on every node decides the level of any node held only by leakage; a sound design gives the same figures with and without it
     - medium
     - the stage bench run at the cold corners with and without rshunt (doc/simulation.md, "rshunt against none")
     - stage bench, scratch runs S-R1 to S-R5 (commit 5069256, schematic)
     - stress figures within 1.1 mV with a settled start at sf_cold and ff_cold; without rshunt the idle-high operating point at sf_cold fails and the transient fallback's start reads 4.14 V, so the start, not rshunt, moves the figure; n2 while idle high moves 46-70 mV with rshunt, with no device's stress
   * - cold start
     - VDDH before VIO from 0 V: OUT followed VDDH; MN3 4.88 V (tt)
     - high
     - VIO-absent preset lifts the unwritten latch (notes 104-108)
     - startup bench, second run
     - run CI11: 3.34-3.83 V, met; OUT at most 21.1 mV
   * - supply ramp
     - documents named no supply ramp, source or order
     - low
     - stated in doc/ports.md
     - scratch run FR3
     - 100 ns ramps: 3.15-3.76 V; OUT pulses to 5.27 V (note 109)
