# Simulation cost

Where the time of the whole-circuit benches goes, what was tried, and what it moved. Runs are
ngspice on one thread, schematic netlists, at tt unless stated.

## Where the time goes

Scratch copy of the pretrim deck (whole circuit in reset, 4 MHz, 50%), every node saved over
2.25-2.75 us:

- About 2000 time points each 250 ns carrier period: about 900 in 10-18 ns after PWM rises and
  800 in 136-143 ns after it falls, the rest at the 1 ns maximum step. The bursts are the
  level shifter's propagation and the output stage's edges in sequence: core stage and latches
  (10-11 ns, about 130 points), n-side buffer and MN1's gate (12-13 ns, about 300), the upper
  latch's kick (14-15 ns, about 130), MP1's gate and OUT (16-17 ns, about 320). Steps of 2-15 ps
  hold through each of these 0.3-1 ns edges.
- `rusage` over 0.75 us: 8473 time points, of which 2698 (32%) rejected by the truncation
  check, 3.2 Newton iterations a point; device evaluation (matrix load) took 83% of the run,
  factoring 10%. The operating point, which converges only through ngspice's transient
  fallback, took about a third of that short run.
- The output stage and bias alone (stage bench, ideal NIN/PIN edges) take about 640 steps under
  50 ps each period against 1760 for the whole circuit: the level shifter's own events add the
  rest.
- Per-step cost by block (whole circuit with a block removed, 0.75 us): without bsd_duty and
  bsd_comp the run took 32 s against 52 s (same time points); without bsd_duty alone 40 s. The
  47 rppd segments of the sensor cost about as much as 47 PSP transistors.

## Tried

| change | time points a period | CPU | kept |
|---|---|---|---|
| 2 fF on every internal net of every block (scratch) | 2123 against 2067 | 54 s against 52 s (0.75 us) | no: small-capacitance nodes do not hold the step |
| sensor and comparator removed (scratch, to weigh them) | 2120 | 32 s against 52 s | no: both are in every whole-circuit bench |
| stress post script vectorised (window means from a cumulative integral, per-period maxima by reduceat) | | 9 s against 3 min for two 3 us runs | yes: same figures to 0.1 mV |

Tolerances were not changed: reltol=1e-3 moved the pretrim duty error by 0.8 points (doc/failures.md,
reltol 1e-3).

## Device count

Transistor, resistor and MIM instances of each block after expanding its own subcircuits
(counted from cells/ at commit 3a5474b): bsd_lshift 301 / 1 / 70, bsd_comp 43 / 0 / 0,
bsd_bias 28 / 17 / 12, bsd_nswitch 13 / 2 / 2, bsd_pswitch 13 / 2 / 3, bsd_duty 11 / 47 / 4.
The level shifter's trim legs as repeated unit cells (a MIM, a switch and a transmission gate
each, 66 cells in stages A, B and E) took it from about 90 to 301 transistors; the cal bench
then ran past 53 CPU-min at tt and sf_cold (scratch `signoff sim` runs stopped there) against
32-39 before. Stage B is a replica at code 0 and E a fixed dead-time leg: their cells switch
nothing, and 99 of those transistors could go if the replica's delay is matched another way.

## Bench lengths

The cal bench simulates 45 us: 1 us of reset, a search of 111 carrier periods (27.75 us, the
slowest sensor's settling per bit, which a two-section RC sensor cannot shorten:
doc/failures.md, a faster two-section sensor is out of reach), and 12.5 us of windows after DONE
whose length the load's 1 us time constant sets. At about 2000 points a period that is about
32 CPU-min a corner, against the plan's 8.

## Traps met

- signoff writes the corner's `.param vdd/vio/vddh` lines after the deck's `.endc` as well as in
  the header: a deck copied from one corner's run folder and given another corner's header keeps
  the first corner's supplies. Scratch stage runs named "ff models" in doc/failures.md had the
  typical supplies this way.
- A second `tran` in a deck with d_cosim waits for the co-simulator forever, and `alterparam`
  with `reset` leaves d_cosim with no ports: benches that run twice use bsd_core without the logic.
- `min()` and `max()` of ngspice's `let` take two scalars, not a vector; measures of one `tran`
  are gone from the next plot: carry them as variables (`set x = "$&x"`).
- A 1 ns largest step stopped the stress bench at ff_cold on 'timestep too small' at node vddh
  as a level-shifter inverter began to switch after a quiet stretch; 0.5 ns ran.

## Bench changes, with figures before and after

The design changed between these runs too, so the pairs below do not isolate the bench change;
"before" is the CI run of commit 7da387d, "after" run CI1 (commit 3a5474b), both schematic.

| bench | change | before | after |
|---|---|---|---|
| stress | start: a guessed loaded `.ic`, judged over 1.0-1.2 us, became two idle operating points (PWM held low, held high) judged from the first edge to 3 us; largest step 0.2 ns became 0.5 ns | steady 3.16-3.59 V, peak 3.38-3.88 V | steady 3.32-3.95 V, peak 3.82-4.63 V (first edges after an idle, M5 under threshold at sf_cold) |
| cal | start: the duty sensor filled (every divider and filter node at its 50% average) instead of empty, as the calibration interface now asks | sf_cold 1.009%, ss_hot 1.00%, fs_hot 0.52% | sf_cold not measured (time limit), ss_hot 0.621%, fs_hot 0.591% |
| cal | PWM from three series pulse sources instead of a generated PWL; same times | | |
| cal | time limit 75 min became 50 min after run CI1 | ran past 75 min at tt, sf_cold, ff_cold | times out at every corner (rows pending) |
| pretrim, efficiency, idle, startup | the logic's reset levels tied at the bench (bsd_core) instead of the logic in d_cosim held in reset | pretrim tt +0.127% (commit 7da387d) | pretrim tt +0.400% (design changed too: level shifter, switch buffers, bias) |
