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
  bsd_comp the run took 32 s against 52 s (same time points); without bsd_duty alone 40 s. A later
  run (below, second look) with every poly resistor ideal cost the same per iteration, so the
  difference here was not the rppd segments; it was not traced further.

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
(counted from cells/ at commit 3a5474b): bsd_lshift 301 / 1 / 70 (111 / 1 / 12 with the binary legs), bsd_comp 43 / 0 / 0,
bsd_bias 28 / 17 / 12, bsd_nswitch 13 / 2 / 2, bsd_pswitch 13 / 2 / 3, bsd_duty 11 / 47 / 4.
The level shifter's trim legs as repeated unit cells (a MIM, a switch and a transmission gate
each, 66 cells in stages A, B and E) took it from about 90 to 301 transistors; the cal bench
then ran past 53 CPU-min at tt and sf_cold (scratch `signoff sim` runs stopped there) against
32-39 before. Stage B is a replica at code 0 and E a fixed dead-time leg: their cells switch
nothing, and 99 of those transistors could go if the replica's delay is matched another way.

## Bench lengths

The cal bench simulated 45 us: 1 us of reset, a search of 111 carrier periods (27.75 us) and
12.5 us of windows after DONE whose length the load's 1 us time constant sets. With the notch
sensor (doc/bsd_duty.md) the waits are 16, 17, 15, 12, 9 periods and DONE comes 81 periods
(20.25 us) after the reset release, so the bench simulates 35 us; the windows after DONE keep
their lengths.

## Second look at the cost (scratch runs, tt)

Deck: the pretrim deck with every node saved, `tran 1n 1.5u`, `rusage all` (ngspice-45, one
thread). Each figure below is one such run.

- 6360 accepted and 2424 rejected time points, 28741 Newton iterations; device evaluation 52.3 s
  of 60.9 s. About 1060 accepted points a 250 ns period: 230 at the 1 ns largest step, the rest
  in two bursts 17-25 ns after PWM rises and 143-151 ns (PWM falls at 125 ns): the level
  shifter's latches, the n-side buffer, the p-side buffer, OUT, g3, n2 and p2 in sequence. OUT's
  1.9 ns rising edge alone takes 131 points; no node rings (8-10 slope reversals over a burst).
- Any XSPICE instance doubles the points in the bursts: one adc_bridge on a static node,
  nothing else added, gave 10830 accepted points instead of 6360 (an adc_bridge, a d_inverter
  and a dac_bridge on PWM: 11240; an analog-only gain code model: 11204). The cause is in
  ngspice's job set-up (cktdojob.c, read in the imr/ngspice sources): when an A card is present
  and trtol > 1, trtol is lowered to 1 for the whole circuit unless the front-end variable
  xtrtol is set; the log says "Reducing trtol to 1 for xspice 'A' devices". The base deck with
  `.option trtol=1` and no A card gave the same 11204 points as the code model. The cal bench,
  which needs d_cosim, ran about 1850 points a period against the pretrim bench's 1060.
- Workaround kept: `set xtrtol=7` in the cal deck's .control, so the cal bench runs the analog
  step control of every other bench (ngspice's default trtol). Figures before and after: the
  pretrim deck over 6 us read +0.40019% at trtol 7 and +0.40294% at trtol 1 (0.0028 points,
  1.76 times the time points); a 2.5 us cut of the cal deck took 10405 accepted points against
  18337 and its duty over 1.5-2.5 us moved from 0.0860% to 0.0838%; the full cal bench at tt
  (old sensor and level shifter, scratch) with xtrtol 7 ended at trim code +3, 0.479%.
- Every rppd and rhigh replaced by an ideal resistor: 1.88 ms of device evaluation an iteration
  against 1.82 ms; the poly resistors cost nothing that shows. Stage B's 33 trim cells of the
  level shifter removed (99 MOS, 33 MIM): 1.52 ms, about 3 us a MOS device an iteration.
- The logic's nine output buffers were two core inverters each (36 MOS in the cal bench); one
  inverter each behind a digital inverter in the XSPICE domain keeps the drive and polarity
  (scratch cal deck to 2.5 us: the trim bits, TH and DONE at their levels).

## ff_cold 'timestep too small'

Run CI3 (commit 4f8d752): the efficiency and pretrim decks at ff_cold stopped at 4.26136 us,
11.4 ns after a PWM rising edge, with the 0.5 ns largest step; the planted-fault stress run at
ff_cold stopped at 4.36 us the same way. A scratch copy of the pretrim run (every node saved
over 4.2-4.3 us, run D1) stops at the same instant: stage a's starved node xa falls through
0.55 V at the 0.5 ns step while its trip inverter's output a1 rises 0.04 to 0.56 V over the last
three points; nothing else moves. This is the stage-b stop of the cal bench, at stage a. With
rshunt (below) the run passes it.

Earlier (before the 0.5 ns step):

The pretrim deck at ff_cold stops at 1.139 us (139 ns into a period): stage B's starved node xb
ramps at the 1 ns largest step and its trip inverter's output b1 starts to rise; the step is
then cut again and again to 1.25e-21 s, where the 1 uF board capacitor on vddh leaves the matrix
too ill-conditioned to converge ("trouble with node vddh"). The same deck stopped at 1.139 us
with a 1.139 us and a 1.2 us stop time.

## Operating points

Before rshunt (the subsection below), whole circuit, PWM held high, `op` at tt: gmin stepping, true gmin stepping and source stepping
fail and ngspice falls back to a transient. The same deck with the level shifter replaced by
ideal NIN and PIN sources converges by Newton. gminsteps=100, srcsteps=100 and itl1=500 did not
change this. With the binary trim legs: the op converges with every trim leg removed, and with
only the two largest legs of stage A removed, but not with stage A's legs or stage B's load
removed alone: Newton is marginal here, not held by one node. A copy of the kit's hv model card
with its gate resistance, body network and internal resistance set to zero (diagnostic only)
converged by dynamic gmin stepping.

Hazard: ngspice's transient fallback drops the `.ic` values (the stress deck's 100 us held
idle is such a fallback, with no `.ic`). The pretrim deck's loaded start
(the load capacitor at VDDH/2) is not applied: at t = 0 lmid sat at 0.11 mV (PWM low at t = 0)
and VMID at 4.55 V instead of 4.5 V. Decks with an XSPICE instance (cal) keep their `.ic`
values, since their operating point takes another path (EVTop).

### rshunt: the operating point by gmin stepping (scratch runs R1-R3, V1)

`.option rshunt=1e12` puts 1 Tohm from every node to ground: about 1 pA a volt, some 7 nA
over the circuit's roughly 1800 nodes at their levels. A node-by-node count of the DC paths in
bsd_core (MOS channels and junctions, resistors, sources; gates and MIMs open) found no node
without one. That count takes an off channel for a path, though: a node between off devices
is set by leakage alone, and at the cold corners 1 pA a volt outweighs the devices' own
leakage. Two such nodes moved far (the n-switch's m between M4A and M4B, the p-switch's p1
and p2 while off; doc/failures.md, "M4A's gate-drain at 4.8 V while idle high" and "MP2 at
4.55 V drain-source on the first turn-on after an idle low at ss_cold") and now have defined
levels (XRM, XRPF). rshunt 1e15 kept that hazard (m still at 4.12 V at ss_cold) and lost the
convergence (the lshift and pretrim decks fell back to the transient), so 1e12 stays: it
errs toward more leakage, which a leakage-defined node must survive anyway.

- Run R1, the pretrim deck at ff_cold with rshunt: the operating point converges by dynamic
  gmin stepping (before: gmin, true gmin and source stepping failed, then the transient
  fallback), and the run passes 4.26 us, where it had stopped (below). Run R3, the same with
  1 nH in series with each board capacitor: also through. Two changes without rshunt, 1 nH of
  board capacitor ESL (E1) and no board capacitors (E10), failed at the operating point itself.
- Runs V1 (scratch `signoff sim` with rshunt, design of commit 61b7d3a), against run CI3
  (commit 4f8d752, the same circuit): pretrim tt +0.4041% (CI3 +0.398), sf_cold +0.5572%
  (CI3 +0.569); cal tt trim +2, e50 +0.0640 / e10 -0.3112 / e90 +0.4562% (CI3 +0.064 / -0.311
  / +0.456); cal sf_cold trim +3, +0.0389 / -0.3735 / +0.3833% (CI3 +0.038 / -0.374 / +0.383);
  stress tt steady 3.3136 V, peak 3.4668 V (CI3 peak 3.47 V, XB4P); idle tt
  75.77 uA (CI3 76.0); efficiency ff_cold 90.90% (CI3: stopped). The pretrim figures move by
  0.006 and 0.012 points: with a converged operating point ngspice applies the deck's `.ic`
  (loaded start), which the transient fallback had dropped.
- The operating point converges by gmin stepping in the pretrim, efficiency, idle, ron_p and
  lshift decks (tt, sf_cold, ff_cold seen). The stress deck without its held-idle transient
  (tried with `.nodeset` on VMID, VCAS and VNB) still needs the fallback at tt, with PWM held
  low and no `.ic`: it keeps its 100 us held idle, a defined start, so signoff's fallback note
  stays on that bench.
- The lshift bench at sf_cold, which had failed at its operating point with PWM held high,
  runs: trim step 0.523-0.554 ns, monotonic, dead_n 1.13 ns, dead_p 1.98 ns, steady 3.17 V,
  peak 3.34 V (run V1).

### rshunt against none: the stage bench at the cold corners (scratch runs S-R1 to S-R5)

`signoff sim` of the stage bench on commit 5069256 (schematic netlists), with the sign-off
options as they are (rshunt 1e12) and with rshunt taken out (a scratch copy of driver.toml).
Without rshunt the idle-high run's operating point at sf_cold fails (gmin, true gmin and source
stepping), and ngspice's transient fallback starts g3 at 6.04 V against the 6.61 V that the
converged operating point gives: the first edges then read 4.14 V. The same deck with a 100 us
transient operating point, sources held (`optran 1 1 1 100n 100u 0`, as the stress bench),
starts settled and gives the rshunt figures. The stress figures agree within 1.1 mV at both
corners, so rshunt decides no device's stress here; n2 of the n-switch while idle high, which
only the stack's leakage sets, moves 46-70 mV with it.

| corner | run | options | operating point, idle high | steady (V) | peak (V) | worst device | n2 max, idle high (V) |
|---|---|---|---|---|---|---|---|
| sf_cold | S-R1 | rshunt 1e12 | gmin stepping | 3.1721 | 3.6688 | MN3 vds | 5.5574 |
| sf_cold | S-R2 | none | transient fallback (10 us) | 3.4960 | 4.1425 | MN3 vds | 5.2241 |
| sf_cold | S-R3 | none, 100 us transient op | held transient | 3.1721 | 3.6699 | MN3 vds | 5.5109 |
| ff_cold | S-R4 | rshunt 1e12 | gmin stepping | 3.4602 | 3.7923 | MP3 vds | 5.7533 |
| ff_cold | S-R5 | none | converged | 3.4601 | 3.7923 | MP3 vds | 5.8232 |

The start is what moves the figure: a bench that starts from the fallback's short transient
is not judged from the idle the chip has, which the stress bench's held idle already avoids.

## Other attempts (scratch, pretrim deck at tt)

| change | accepted points (1.5 us) | effect | kept |
|---|---|---|---|
| the kit model's gate resistance off (diagnostic copy of the model card) | 6311 against 6360 | | no: kit model |
| its body network off | 6188 | | no: kit model |
| both, and its internal resistance | 5976 | operating point converges | no: kit model |
| four times the level shifter's internal wire loads | 6812 | window duty moved 0.27 points | no: slower edges keep their point count |
| 10 ns largest step | stopped at 1.391 us ('timestep too small', node vddh) | | no |
| `.option noopiter gminsteps=0 srcsteps=0` (skips the operating-point methods that fail) | 25517 against 25464 (6 us) | operating point 7.9 s against 23.0 s; duty -0.0013 points | not yet |
| binary trim legs and a compact stage-B load (bsd_lshift 301 to 111 MOS) | | lshift bench at tt 472 to 190 s; pretrim at tt 308.5 to 168.5 s, duty +0.4002% to +0.4051% | yes |

About 25 transitions follow one another in each burst (the level shifter's delay stages and
latches, both buffers, both stacks, OUT), each taking 10-25 points at 3-15 ps steps; the small
steps last 1-1.5 ns after a wide device switches while the kit model's internal nodes recover
(MN1's internal source node goes to -0.37 V as it turns off). No one node holds the step.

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
| cal | the notch sensor's waits: t10 34 to 24 us, run 45 to 35 us, windows moved with it (same lengths) | | tt: done 19.75 us, trim +2, 0.480% (trtol 1, scratch signoff sim) |
| cal | `set xtrtol=7` (analog trtol kept with the logic's A devices) | tt: e50 +0.0767, e10 -0.3057, e90 +0.4805%, trim +2, 24.2 CPU-min | tt: e50 +0.0721, e10 -0.3110, e90 +0.4759%, trim +2, 14.8 CPU-min |
| cal | tried: windows after a spell at no or full duty, 31 us (doc/failures.md) | tt 0.476% (e10 -0.311) | tt 0.471% (e10 -0.366): dropped |


## Cal bench stops at ff_cold and fs_hot

Scratch copies of the cal run folders (commit dc9b048, every node saved over the last 0.3 us):

- Both stops sit in the same place: 11.6 ns (ff_cold, 9.137 us) and 14.1 ns (fs_hot, 10.639 us)
  after a PWM falling edge, at the 1 ns largest step, while the level shifter's stage-b starved
  node xb ramps down (61 and 43 mV/ns, at 0.58 and 0.53 V) and its trip inverter's output b1
  starts to rise (0.21 V). No other node moves; OUT, the stacks and the sensor are quiet.
- The last accepted point is sound: against a 0.5 ns largest-step run of the same deck, b1 is
  6.7 mV high and every other node within 0.2 mV. From it no step converges: the step falls
  from 1 ns to the smallest (1e-20 s) and stops ('cause unrecorded' at ff_cold; at fs_hot the
  last attempt fails at vddh, where the 1 uF board capacitor at 1e-20 s leaves the matrix
  ill-conditioned: a symptom, not the cause).
- `.option itl4=100` stops at the same time. Any small change passes the point: a 0.5 ns
  largest step, 5 fF instead of 1 fF on yb and b1, or stage b's XBP removed (ff_cold, scratch,
  to 9.2 us). The stop is fragile, not a device that runs away.
- Kept: a 0.5 ns largest step in the cal deck, as the stress and lshift benches.

| corner | largest step | trim | done (us) | e50 / e10 / e90 (%) | time (min, one thread) |
|---|---|---|---|---|---|
| tt | 1 ns (run CI2) | +2 | 19.8 | +0.072 / -0.311 / +0.476 | about 15 |
| tt | 0.5 ns | +2 | 19.753 | +0.0723 / -0.3106 / +0.4743 | 17.8 |
| sf_cold | 1 ns (run CI2) | +3 | 19.8 | +0.047 / -0.373 / +0.406 | about 15 |
| sf_cold | 0.5 ns | +3 | 19.753 | +0.0443 / -0.3752 / +0.4075 | 19.4 |
| ff_cold | 1 ns | | | stopped at 9.137 us | 4.6 |
| ff_cold | 0.5 ns | +3 | 19.752 | -0.1134 / -0.3852 / +0.1761 | 17.5 |
| fs_hot | 1 ns | | | stopped at 10.639 us | 4.6 |
| fs_hot | 0.5 ns | +2 | 19.753 | -0.0382 / -0.5254 / +0.5670 | 15.8 |

Times for the 0.5 ns runs are wall minutes of one-thread runs on a shared machine (two at once).
The figures move by at most 0.003 points; the run costs about a fifth more.

## Cost by block (cal deck, tt, 3 us, scratch)

`rusage` on a 3 us cut of the cal deck; a block emptied (its outputs held by 1 Mohm):

| deck | accepted points | iterations | CPU |
|---|---|---|---|
| whole circuit | 12638 | 57263 | 89.7 s |
| bsd_comp emptied | 12647 | 57478 | 65.4 s |
| bsd_duty emptied | 12623 | 57212 | 68.5 s |
| both emptied | 12613 | 57131 | 57.3 s |

The sensor and comparator do not hold the step (same points and iterations); they cost per
iteration: 36% of the run together. The comparator has 27 of the circuit's about 120 sg13_hv devices,
whose PSP instances carry seven internal nodes each; it switches only on the
five strobes. The sensor's 49 rppd segments are r3_cmc instances with internal and thermal nodes.
The bursts after each edge are the level shifter's, the buffers' and the stacks' transitions in
sequence (1 ns bins: the p-side buffer 118 points, the n-side buffer 88, OUT and p2 85).
