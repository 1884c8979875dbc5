# Benches

What each deck in benches/ does and prints, and figures of earlier runs that used to sit in the
decks' comments. The benches and their post scripts are listed in signoff/driver.toml; the
locked rows and the corners are in signoff/driver.limits.toml. Every figure is printed as
`name = number`.

## board.inc

The board around the driver, shared by the whole-circuit benches (cal, efficiency, idle,
pretrim, stress). Each supply comes from its regulator through 0.2 ohm of PCB trace, with 1 uF
of board decoupling (10 mohm ESR) at the pins. The load is the specification's: 100 ohm in
series with 10 nF, and 20 pF from the pin to ground. Supply currents are read at the
regulators: i(vsup_vddh), i(vsup_vio), i(vsup_vdd). The startup bench has its own copy, with
ramped supplies.

## bias

bsd_bias alone, one 180 us transient:

- start-up with VIO first (VIO up at 1-2 us, VDDH at 3-5 us);
- load steps on VMID: 0.5 mA sunk at 21-34 us, 0.5 mA sourced at 36-49 us (positive current
  flows into VMID, the direction of MP1's gate charge);
- VIO falls at 51 us with VDDH up, and stays away to 101 us; from 81 us to 100 us 8 uA leaves
  VNB (the n-switch's self-bias while on);
- VIO falls again at 131 us and VDDH at 140-142 us; VDDH returns first at 150-152 us, VIO at
  160 us.

Prints:

- vmid_v, vcas_v, vnb_v and iq_ua (sum of the magnitudes of the mean VDDH and VIO currents) over
  15-20 us, and vmid_err_mv, VMID against VDDH - VIO;
- vmid_shift_sink_mv, vmid_shift_source_mv: VMID's move over the last 4 us of each load step;
- vmid_fb_v, vnb_fb_v, vcas_fb_v, iq_fb_ua over 90-100 us with VIO absent, and their targets
  vmid_fb_target_v (2 VDDH/3) and vnb_fb_target_v (VDDH/3);
- vmid_ret_err_mv: VMID at 125-130 us, after VIO's return, against its first level;
- pside_ret_over_vio_mv: the largest VDDH - VMID over VIO while VIO returns;
- vnb_vio_fall_min_v: the lowest VNB while VIO falls with VDDH up;
- fall_min_v: the lowest of VMID, VNB, VCAS and the loop nodes a, b, d1 while VDDH falls with
  VIO absent;
- vmid_start2_err_mv: VMID at 175-180 us, after the start with VDDH first, against its first
  level.
- pside_ramp_max_v, pside_ramp2_max_v: the largest VDDH - VMID over 2-15 us (VIO-first ramp
  and settling) and over 150-165 us (VDDH-first ramp, VIO absent);
- vmid_share_ramp_max: VMID's largest share of VDDH over 4-15 us (an overshoot of the ramp
  boost shows here; the settled share is about 0.58-0.63).

## bias_loop

Loop gain of bsd_bias's VMID regulator, broken at its sense input VMS by Middlebrook's double
injection (1975): a series voltage vinj, then a shunt current iinj into VMID, one ac run each
(100 Hz to 1 GHz); T = (Tv*Ti - 1)/(Tv + Ti + 2). VMID carries the real p-switch block held on,
the most that hangs on VMID between edges. Three load cases: none, 0.5 mA sunk, 0.5 mA sourced.

Prints pm_deg (the least phase margin of the three), and pm_*_deg, ugf_*_mhz and dcgain_*_db for
each case (noload, sink, source).

Earlier run: with the p-switch held off instead, the margin was 3 deg higher at fs_hot.

## cal

The whole circuit (bsd_top, the logic in d_cosim) at 4 MHz, from the state that the chip has at
RST_N's release: PWM held low until the release at 1 us (the load empty, as after an idle low;
the duty sensor from its operating point in reset, with no .ic), then a 50% square wave in phase
with CLK until t10 = 27.5 us, then, with the trim held, 10% for 5 us and 90% for 6 us: three
pulse sources in series, each 0 outside its burst. 38.5 us run. The bias rails keep their .ic
(VMID, VCAS, VNB at their levels): the powerup bench shows that start right (run P2,
doc/ports.md). The deck is benches/cal.inc with tskew = 0 (PWM's delay behind CLK).

The load's 100 ohm and 10 nF settle in 1 us steps, so the 10% and 90% windows are each judged
over their last 1 us (4 periods), 4 and 5 time constants after their duty step; the 50% figure
over the 1.5 us before t10, after DONE. The duty error of a window is
mean(OUT)/mean(VDDH pin) - duty.

Prints done_us (DONE from the reset release), trim_code and err (read at 25.95 us), e50, e10,
e90 (signed, %), e_spread_pct = (e90 - e10)/2 (the part that grows with distance from 50%
duty) and e_common_pct = (e90 + e10)/2 (the part common to both windows), both signed,
duty_err_pct (the largest magnitude of e50, e10, e90), and vmid_min_v, vmid_avg_v over
2-38.5 us. A calibration not ended by t10 - 1.6 us leaves no duty figure: the run fails.

Start and length, before and after (sf_cold, schematic): the 35 us bench with every divider and
filter node of the sensor set by .ic to its 50% average and PWM from t = 0 (run CI5, the first
bit's wait 16 periods): trim +3, e50/e10/e90 +0.055/-0.400/+0.440%, done 19.8 us. From the
reset state with PWM from the release and the first wait 30 periods (scratch signoff sim run C1
in this worktree): trim +3, +0.0547/-0.3999/+0.4398%, e_spread 0.420, e_common +0.020, done
23.25 us, 19.0 CPU-min; ERR read 1 there, since the logic's PWM check had never been cleared
(doc/failures.md, "ERR rose with PWM held low in reset"). Run C2 with the mended logic: trim +3,
ERR 0, +0.054/-0.400/+0.439%, done 23.25 us, 18.6 CPU-min. Run C3 with bsd_core's VDDH
decoupling: trim +3, ERR 0, +0.054/-0.400/+0.439%, e_spread 0.420, e_common +0.020, done 23.25 us, 20.8 CPU-min.

Largest step 0.5 ns (`tran 0.5n 38.5u`): with 1 ns the run stopped on 'timestep too small' at
ff_cold (9.137 us) and fs_hot (10.639 us), 11-14 ns after a PWM falling edge, as the level
shifter's stage-b trip inverter began to switch (doc/simulation.md, cal bench stops).

## cal_late

The cal bench with PWM 10 ns (tskew) behind CLK from the release on, the 10% and 90% bursts as
in cal: the calibration interface's tolerance to skew (design review E6). The deck sets
tskew = 10 ns and includes benches/cal.inc, the cal bench's body, so the two measure the same
way. Prints the same figures as cal; a project figure, no row. Run CL1 at tt (scratch signoff
sim run, PWM from the release, schematic): trim +2, ERR 0, e50/e10/e90 +0.065/-0.340/+0.490%,
done 23.25 us, 19.6 CPU-min, against +2 and +0.067/-0.340/+0.490% in phase (cal, run CI5).

## comp

bsd_comp alone at 4 MHz (first CLK rise at 125 ns). The inputs sit at a common mode of VDDH/6
with a slow differential ramp, -10 mV to +10 mV and back (0.25 mV a CLK period), each input
through the sensor's filter impedance (166 kohm, 2.2 pF, the twin-T of 247 kohm and 178 fF,
506 kohm, 0.25 pF). An equal network without the comparator gives the undisturbed input, the
kickback reference.

Prints offset_mv (mean of the up and down flip points, INP-INN at the strobing CLK edge),
hyst_mv (up minus down flip point), t_decide_ns (CLK rising edge to DEC 50%, 10 mV input),
kick_mv (largest disturbance of one input) and kick_diff_mv (largest differential disturbance).
Figures: doc/bsd_comp.md.

## duty

bsd_duty loaded by bsd_comp (clock held low) and the wire loads of bsd_top. CLK rises at
125 ns + k*250 ns, where the comparator strobes. OUT is a 0/VDDH square wave through 6 ohm
(like the switches), duty 50.5% (x = 0.5%), its edges tdrv = 21 ns after CLK's: the driver's
CLK-to-OUT delay (19-29 ns over the corners) less the comparator's own (about 2 ns). RST_N is
released at 3 us; at 11 us every rising edge moves dtr = 4 ns later, the 8-step move of the
search's second bit. 18 us run.

Prints:

- settle_us: time after the release until SENSE-REF at every later strobe is within 0.05% of
  VDDH/3 (1/4 LSB of a 0.2% trim step) of its value before 11 us;
- settle40_us: the same to within 1/40 of that value (10 steps settled to 1/4 step);
- ripple_pct: peak-to-peak of SENSE over the 4 periods before 11 us, % of VDDH/3;
- strobe_err_pct: SENSE-REF at the strobes (mean of the 8 before 11 us), in % duty, minus x;
- strobe_slope_pct_ns: its change per ns of strobe delay, % duty per ns;
- step4_us, step8_us, step16_us, step32_us: time after the trim step until SENSE-REF at every
  later strobe is within 1/4 .. 1/32 of the step of its final value (mean of the last 8);
- iq_ua: mean current drawn from VDDH and from OUT by the block, 7-11 us;
- diff0_pct: SENSE-REF at the first strobe after the release, in % duty.

Figures: doc/bsd_duty.md.

## efficiency

The whole circuit held in reset (bsd_core, trim 0, the logic's clock stopped), PWM 50% at 4 MHz
through 100 ohm with 0.5 ns edges, loaded start, 0.5 ns largest step (was 1 ns; not run both
ways on one design). Means over the last 2 us (8 periods) of 6 us:
the bias and self-bias networks settle from the start in about 4 us (see pretrim). Supply power
is each pin's voltage times its regulator's current, VDDH, VIO and VDD summed.

Prints eff_pct (power in the 100 ohm over supply power), p_load_mw and p_supply_mw.

## idle

The whole circuit held in reset, CLK static, PWM held high for 0-10 us, then low for 10-20 us
(through 100 ohm). Each supply's mean current over the last 2 us of each state, at its
regulator.

Prints idle_high_ua and idle_low_ua (the sum of the magnitudes of the three supply currents in
each state) and idle_ua, the larger: a signed sum would hide current (doc/design_review.rst,
D13).

## latch

The whole circuit in reset (trim 0) with PWM held low or high, and the level shifter's upper
latch (ua, ub) held by `.ic` in the p-on state (ua at VDDH - VIO, ub at VDDH) or the p-off state
(the reverse) through the operating point, released at t = 0; four runs of 1 us, 0.1 ns largest
step. A `.nodeset` puts OUT near VDDH/2 for the case with both switches on. Each run checks that
PIN starts on the forced side (the transient fallback of an operating point drops `.ic`); if any
run did not, the bench prints no figure. Prints peak_vddh_ma (largest current into the VDDH pin
over the four runs, on-chip decoupling included) and t_ok_max_ns (longest time until PIN is past
the middle of [VMID, VDDH] on the side that PWM asks for).

Scratch `signoff sim` runs L1 (design of commit 9aec16d with rshunt):

| corner | PWM low, forced p on: peak (mA) / restored (ns) | PWM high, forced p off: peak (mA) / restored (ns) | states that PWM asks for: peak (mA) |
|---|---|---|---|
| tt | 263 / 46.9 | 196 / 11.8 | 0.10 |
| ss_hot | 181 / 71.6 | 138 / 16.0 | 0.07 |
| sf_cold | not forced (operating point) | 224 / 12.2 | 0.07 |
| ff_cold | not forced (operating point) | 271 / 8.8 | 0.14 |
| fs_hot | 207 / 57.1 | 162 / 12.1 | 0.11 |

In every forced run the static path puts the latch back within 72 ns and the output ends at
the rail that PWM asks for; the 138-271 mA is the p-switch charging the pin and load, or both
switches on together until the latch turns. At sf_cold and ff_cold the case with both switches
on does not start forced: its operating point fails gmin and source stepping even with `.nodeset`
on OUT, lmid, n2 and p2, and the fallback drops `.ic` (the bench then prints no figure).

## lshift

One bsd_lshift driving the real switch blocks: NIN into bsd_nswitch, PIN into bsd_pswitch, OUT
into 100 ohm + 10 nF with 20 pF at the pin; 30 fF of wire on NIN and PIN as in bsd_top. The
switch blocks have supply sources of their own (same values), so the supply currents of the
level shifter stay apart. VMID = VDDH - VIO and VCAS = (VDDH + VMID)/2 are bench sources
(bsd_bias stands in their place in the driver), and so is the n-switch's VNB = max(VIO, VDDH/3). The trim bits come from bench
sources through 100 ohm.

Two operating points, PWM held high, then low; both transients start from the PWM-low one.
Then two runs, both with a 0.5 ns largest step:

- the trim sweep, 2700 ns: a settling pulse at code -16 (PWM high 5-30 ns), then 33 windows of
  80 ns from 60 ns; window k holds code k - 16 (k = 0..31), window 32 code 0 with TH; PWM rises
  5 ns into each window and stays high 40 ns, and PWM rising to PIN falling is measured in
  each; the sweep ends as the supply sources start to remove VIO;
- at code 0, 3100 ns: 4 MHz 50% for four periods from 20 ns, PWM held high 300 ns and low
  300 ns (static current in both states), PWM low to 2.7 us, then VIO removed with VDDH up
  (VMID = 2 VDDH/3, VCAS = 5 VDDH/6, the n-switch's VNB = VDDH/3) and held 300 ns. Every node and the device
  list go to the run folder; tools/stress.py (the post script, --period 250e-9 --t0 520e-9)
  judges every sg13_hv device from the third period to the end.

Prints (ns, uA, V):

- delay_rise_ns (PWM 50% to PIN 50% falling), delay_fall_ns (PWM 50% to NIN 50% rising),
  out_skew_ns (PWM to OUT rising minus PWM to OUT falling), all at code 0, third period;
- dead_p_ns: least time from MN1's gate falling through 0.6 V to MP1's gate falling through
  VDDH - 0.6 V; dead_n_ns: least time from MP1's gate rising through VDDH - 0.6 V to MN1's gate
  rising through 0.6 V (2nd to 4th edges of each kind);
- step_min_ns, step_max_ns over the 31 code steps, th_step_ns (TH at code 0), range_ns (code 15
  less code -16), nonmonotonic_steps (1 if a step is not positive);
- iq_ua: the larger static state, iq_high_ua and iq_low_ua, each the sum of the magnitudes of
  the level shifter's five supply currents over the last 50 ns of its hold;
- op_high_* and op_low_*: NIN, PIN and the latch nodes ua, ub, q1, q2 at the two operating
  points; points_per_period: time points of the third carrier period.

Figures: doc/bsd_lshift.md.

Earlier run: the first PIN edge after the operating point came late by about 0.16 ns at tt,
hence the settling pulse before the first code.

## powerup

The whole circuit with the logic in d_cosim, from zero supplies: VDD 0-0.5 us, VIO 0.5-1.5 us,
VDDH 2-4 us, each through the board's trace and decoupling; PWM and CLK at 4 MHz, in phase, 50%,
from 0.5 us; RST_N released at 12 us (8 us after VDDH is up); 37.5 us with a 0.5 ns largest
step (34 us before the first bit's wait grew from 16 to 30 periods). The load starts empty.
Prints wait_us (reset release after VDDH up), done_us (DONE after the release), trim_code, err
and e50 (duty error at 50% over the last 1.5 us, signed). A calibration not ended by 35.5 us
fails the run. No row: `make powerup` runs it outside CI (19.0 CPU-min at tt, run P3: wait 8 us,
DONE 23.25 us after the release, trim +2, ERR 0, e50 +0.070%). Results: doc/ports.md,
calibration interface.

## pretrim

The whole circuit held in reset (trim 0), PWM 50% at 4 MHz through 100 ohm with 0.5 ns edges.
Loaded start (load capacitor at half VDDH, bias rails at their levels). Duty error =
mean(OUT)/mean(VDDH pin) - 0.5 over the last 1 us (4 periods) of 6 us. Largest step 0.5 ns, as
every whole-circuit bench (doc/failures.md, "'timestep too small' at stage b of the level
shifter"; with 1 ns it stopped at the sf_cold_vio_high crossing, doc/corners.md).

Prints duty_err_pct, in percent, signed (positive: the output is high too long).

Earlier run: the self-bias networks and VMID settle from the start in about 4 us; a 16 us run at
tt read -0.65% over 1-2 us, +0.13% over 4-5 us and +0.15 to +0.19% from 5 to 16 us.

## pretrim_duty

The pretrim deck at any duty: `signoff sim signoff/driver.toml pretrim_duty --corner C --at
duty=0.1` (0.5 when unset). No row; it runs outside CI, about 3-4 CPU-min a run. The load
capacitor starts at duty x VDDH, so the 6 us run judges a settled load. Prints duty_err_pct
(mean(OUT)/mean(VDDH pin) less PWM's own mean share, signed) and the terms behind it, each in
ns, taken in the period from 5.5 us:

- nin_fall_ns, pin_fall_ns, out_rise_ns from PWM rising; pin_rise_ns, nin_rise_ns, out_fall_ns
  from PWM falling (NIN and PIN at the middle of their swing, OUT at VDDH/2);
- dead_p_ns (MN1's gate falling through 0.7 V to MP1's gate through VDDH - 0.7 V) and dead_n_ns
  (the reverse), the stress bench's measure;
- stage_c_ns and stage_e_ns (d to dd, rising and falling), d_rise_ns and d_fall_ns (PWM to d),
  ncm_nin_fall_ns, ncm_nin_rise_ns, pcm_pin_fall_ns, pcm_pin_rise_ns (the split to the pins);
- nin_gn_off_ns, nin_gn_on_ns, pin_gp_on_ns, pin_gp_off_ns (pin to switch gate at 0.7 V);
- nin_out_rise_ns, pin_out_rise_ns, pin_out_fall_ns, nin_out_fall_ns, gp_out_rise_ns,
  gn_out_fall_ns (pin or gate to OUT).

At 10% duty the rising edge is hard-switched and the falling edge soft; at 90% the reverse.
Figures: doc/bsd_lshift.md, "Duty error at 10% and 90%".

## ron_n

bsd_nswitch on, VNB from bsd_bias: NIN held at VIO through 100 ohm, 20 mA forced into OUT.
Prints ron_ohm = V(OUT)/20 mA after 1 us.

## ron_p

bsd_pswitch on, VMID from bsd_bias: PIN held at VMID through 100 ohm, 20 mA drawn from OUT.
Prints ron_ohm = (V(VDDH) - V(OUT))/20 mA after 1 us, VDDH at the block's pin, after the supply
resistance.

## sense

Decision point of bsd_duty and bsd_comp together, static, one mismatch sample a run. OUT is held
at a DC level through 6 ohm (the filter then carries no ripple); RST_N is high, so the tie switch
is open. Each step of a 12-step binary search over OUT/VDDH - 0.5 in [-2%, +2%] sets OUT, lets
the operating point settle the dividers and filters, strobes the comparator once on a CLK rising
edge with a real edge (at 20 ns) and reads DEC at 55 ns. The dividers' ratio comes from the
operating point at OUT = VDDH/2.

Prints:

- dpoint_pct: OUT/VDDH at the flip, minus 50%, in % duty (signed), and dpoint_abs_pct, its
  magnitude (the row sense_decision_point, 20 seeds);
- div_pct: the dividers alone, REF against SENSE at OUT = VDDH/2, in % duty;
- comp_mv: SENSE-REF at the flip (comparator offset with its kickback), and comp_pct, the same
  in % duty; div_pct + comp_pct restates dpoint_pct.

## sense_noise

bsd_duty's output noise, SENSE-REF, from .noise at OUT = VDDH/2 held through 6 ohm, 1 kHz to
1 GHz. The comparator loads the sensor with its clock low. An estimate: ngspice has no periodic
noise analysis, so the switching of OUT and the comparator's clocked noise are not in it.

Prints noise_uv (rms over 1 kHz to 1 GHz), noise_pct (the same in % duty) and spot_nv (at
1 kHz, nV/sqrt(Hz)).

## stage

The output stage alone (bsd_nswitch, bsd_pswitch, bsd_bias) at 10 MHz into the specification's
load. NIN 0/VIO and PIN (riding on VMID) from 0.5 ns pulse sources through 100 ohm, 2 ns dead
time at the sources on both edges; supplies through 0.2 ohm with board decoupling. Two runs of
6 us, each from the operating point with the sources held (the stage's Newton converges), the
load included (no .ic):

- run 1, idle low (n on): n off at 5 ns, p on at 7.5 ns, p off at 52.5 ns, n on at 55 ns, every
  100 ns;
- run 2, idle high (n off, p on): the same edges from 52.5 ns (p off) on.

Prints swing_pct (the smaller of the two runs, last 2 periods), g3_max_v, n2_max_v, g3p_min_v,
p2_min_v (extremes over both runs from 5 ns). Writes devices.txt, stage_0.raw and stage_1.raw
for tools/stress.py, which judges both runs from t0 = 2.5 ns (half periods end 2.5 ns before
the p-side turns off and the n-side turns off) with --settle 8.

Before (one run from a loaded .ic, 10 nF at VDDH/2, 500 ns, judged over the last two of five
periods) the bench never saw the hard-switched first edges after an idle. At sf_cold with
bsd_nswitch's M4A/M4B: steady 3.173 V (bsd_bias XMPOC), peak 3.691 V (MP2 drain-source, first
rising edge after an idle low), MN3 3.674 V on the first falling edge after an idle high,
drift 0.01/0.02 mV, 137 s CPU.

## stage_package

The stage bench (two runs of 6 us at 10 MHz, from the idle low and the idle high, sources and
post script as in stage) behind a package: 0.5 nH in series with each pad (VDDH, VSS, VIO,
OUT) and 1 pF from the pad's chip side to the chip's ground; the VSS pad's 1 pF goes to the
board's ground. The chip's ground VSS is its own node behind the VSS pad: every block takes its
body ties and returns from its VSS port. The board keeps the supplies' 0.2 ohm and decoupling;
the load (100 ohm, 10 nF, 20 pF) sits on the board side of the OUT pad. The chip side carries
bsd_core's decoupling as MIMs of the same size: VIO 100 pF, VDDH to VSS 500 pF beside the stack. NIN's
source sits on the chip's ground, PIN's on VMID.

Prints swing_pct (at the board's pin, the smaller of the two runs, last 2 periods), out_peak_v
(OUT's highest on the chip) and vss_bounce_v (the chip ground's largest excursion from the
board's). tools/stress.py judges both runs as in stage, with --substrate vss (the PMOS n-wells'
junction against the chip's ground): peak_max_v is the project row stage_package_peak, at most
3.9 V at ff_cold. `make -j2 package` runs the five corners, each in build/package.CORNER.

Figures of `make package` (run K4, schematic, with bsd_core's 500 pF VDDH decoupling; CPU time
of the bench):

| corner | steady (V) | peak (V) | VSS bounce (V) | OUT on chip (V) | swing (%) | CPU (s) |
|---|---|---|---|---|---|---|
| tt | 3.307 bsd_bias XMPS | 3.539 bsd_bias XMNGA (VIO over VSS) | 0.156 | 7.91 | 97.1 | 408 |
| ss_hot | 3.171 n-switch XM5 | 3.376 n-side buffer XB4P | 0.091 | 7.27 | 94.5 | 330 |
| sf_cold | 3.173 bsd_bias XMPOC | 3.669 MN3, first edge after idle high | 0.170 | 8.47 | 97.9 | 352 |
| ff_cold | 3.462 bsd_bias XMNO | 3.818 bsd_bias XMNGA (VIO over VSS) | 0.207 | 8.49 | 99.6 | 345 |
| fs_hot | 3.175 p-side buffer XB3P | 3.596 MP3 | 0.120 | 8.48 | 95.3 | 336 |

Without the decoupling, ff_cold (run K1): peak 4.176 V at XMNGA, VSS bounce 0.375 V, OUT on the
chip 8.60 V, 380 s (doc/failures.md, "Behind a package the chip's VIO rail rang to 4.18 V over
its VSS").

## first_edges

The output stage (bsd_bias, bsd_nswitch, bsd_pswitch with the stage bench's drive: NIN 0/VIO and
PIN on VMID through 100 ohm, 0.5 ns edges, 2 ns dead time each edge) from the operating point
with the sources held, then its first edges at 10 MHz: run 1 from the idle low, run 2 from the
idle high, 500 ns each, supplies and load as in stage (both decks include benches/stage.inc;
after the include, first_edges gave the same figures as run CI7 at tt and ff_cold, 3.4586 and
3.7928 V, and stage at tt the same as run E5, peak 3.4586 V, swing 95.594%; scratch signoff sim
runs, n-switch extracted). tools/stress.py --peak-only judges every
sg13_hv device over both runs: peak_max_v is the project row first_edges_peak, at most 3.9 V at
the five corners, and the planted fault pswitch_c_swap's target. The deck prints out_over_v
(OUT's highest less VDDH, idle low) and out_under_v (OUT's lowest below ground, idle high),
signed. About 12 CPU-s a corner.

## startup

One 42 us transient of the whole circuit held in reset (trim 0), CLK static, 0.5 ns largest
step (with 1 ns it stopped at ff_cold and sf_cold on the stage-b solver stop, doc/failures.md):

- 0-0.5 us VDD up; 0.5-1.5 us VIO up; 2-4 us VDDH up (VIO first);
- 4.5-6 us PWM at 10 MHz (15 periods): swing_pct over 5.5-6 us;
- PWM low (n-switch on): 6.5-7 us VIO falls to 0, held 10 us with VDDH up, back at 17-17.5 us;
- PWM high from 18 us (p-switch on, OUT high): 18.5-19 us VIO falls, held 10 us with VDDH up,
  back at 29-29.5 us; PWM low at 29.95 us; 30-31 us PWM at 10 MHz;
- 31.5-32 us VIO falls, 32.5-34.5 us VDDH falls (all off but the core);
- 35.5-37.5 us VDDH up first; 38.5-39.5 us VIO up; 40.5-41.5 us PWM at 10 MHz.

Then a second transient of the same netlist, 14 us, its sources altered: a cold start with
VDDH first, every node from 0 V (no .ic): VDD up at 0-0.5 us, VDDH at 2-4 us, VIO at 9-10 us,
5 us after VDDH is up, PWM held low throughout.

PWM is low between bursts (n-switch on) but for the hold high over the second VIO drop. Every
node of both runs (stress.raw, stress_cold.raw) and the flattened device list go to the run
folder; tools/stress.py --peak-only (the post script) judges every sg13_hv device over each
whole run and takes the worst: peak_max_v, junction_max_v. The deck prints swing_pct and
peak_vddh_ma of the first run, the largest current into the IP's VDDH pin (the on-chip
decoupling's charging included), measures the swing of the second and third bursts, and prints
cold_out_max_v, OUT's highest in the second run before VIO is up (the p-switch held off: near
0 V).

Length: the cold start adds 14 us. Run SU5 (scratch, eight runs at once on 8 cores): 12.1-12.8
min a corner for both runs, of which the cold start 1.8-2.0 min (file times of the run folder).

Length: the 30.5 us bench dropped VIO only with PWM low. The second drop, with OUT high, adds
11.5 us; at ff_cold the 42 us run took 7.6 CPU-min (7.4 a corner for 30.5 us in run CI5), since
the spells without VIO switch nothing. Scratch signoff sim run SU1 at ff_cold (schematic):
peak 3.793 V, MP3 drain-source on the third burst after VDDH came up first (CI5: 3.81 V, same
device); with OUT high and VIO absent MN2 holds 3.18 V drain-source (n2 5.67 V, n1 2.49 V, VNB
3.05 V) and peaks at 3.28 V as VIO falls, MP3 3.62 V on PWM's rise at 18 us. Run SU2, with
bsd_core's VDDH decoupling: the same peak and device, 7.3 CPU-min.

Hazard: at a 1 ns largest step, where a current-starved node of the level shifter ramps for
tens of ns and its trip inverter begins to switch, ngspice can cut the step to 1.25e-21 s and
stop ('trouble with node vddh'); see doc/bsd_lshift.md, numerical stops.

## stress

The whole circuit held in reset (trim 0). Two runs of the same netlist: PWM held low, then held
high (the source altered between the runs). Each starts from 100 us with PWM held: ngspice's
transient operating point (`optran 1 1 1 100n 100u 0`), since Newton, gmin and source stepping
all fail on the whole circuit; the load starts from that idle too (10 nF at 0 V or at VDDH), so
the first edges switch the full load current. Then 100 ns more of the idle, and 10 MHz, 50%,
from 100 ns on, through 100 ohm with 0.5 ns edges, until 6.5 us.

Parameters `duty` (PWM's high share, 0.5) and `per` (the period, 100 ns) serve the duty
extremes outside CI: `signoff sim signoff/driver.toml stress --corner C --at duty=0.1 --at
per=250e-9`. The post script takes them from signoff's SIGNOFF_DUTY and SIGNOFF_PER (0.5 and
100 ns when unset). At 10 MHz the extremes cannot be made: the level shifter drops a pulse
shorter than its rising-edge delay, about 17 ns (signoff/pending,
min-pulse-width). Scratch runs D10 and D90 at tt, 4 MHz, on
an interim design (commit 475a439 less the p-switch's XRPF, rshunt 1e15): 10% steady 3.403 V
(bsd_bias XMPS) / peak 3.485 V, 90% steady 3.306 V (bsd_bias XMNO) / peak 3.467 V (XB4P);
dead time 1.08 and 1.16 ns.

tools/stress.py (the post script) judges every sg13_hv device of both runs from the first edge
to the end (steady: last 20% of every half period; peak: instantaneous) and prints how far the
worst of the last 8 periods moved from the 8 before (steady/peak_drift_mv).

The deck prints swing_pct (the smaller over both runs, last 2 periods), vmid_min_v and
vmid_avg_v over the switching, vddh_vmid_over_vio_mv (the largest VDDH - VMID over VIO), and the
least dead time at the switch gates in the last period, dead_min_ns, with its four parts
dead_np/pn_idle_low/high_ns (MN1 gate and MP1 gate through 0.7 V of their off rail).

Start and length, figures before and after (sf_cold, schematic, the design before bsd_nswitch's
M4A/M4B): ngspice's default 10 us fallback and 3 us gave steady 3.950 V and peak 4.628 V (MN3
drain-source after an idle high, g3 at 5.43 V against 6.14 V settled); the 100 us idle and 3 us
gave 3.716 V and 4.374 V (MN3), the 10 us fallback costing 2 s less a run. The same design ran
with a 1 ms idle at 100 ns steps (29 s) and a 10 ms idle (280 s): g3 5.77, 5.93 and 6.06 V after
0.1, 1 and 10 ms, n2 creeping with the off devices' leakage; with M4A/M4B g3 sits at its divider
level after 0.1 ms (6.614 V against 6.614 V from the block's own operating point). A 10 us
largest step in the idle stopped on 'timestep too small'.

Length: the worst figure over all devices follows VMID (5.27 V held, 5.49 V after 0.5 us of
switching, back to 5.27 V after 8 us, bsd_bias's loop following the load's mean) through the
upper latch's XSA2/XSB2. In an 8 us scratch run at sf_cold (idle low, with M4A/M4B) the drift
of the worst of the last 8 periods against the 8 before fell under 5 mV after 64 periods
(3.94/4.13 mV steady/peak; 23 mV at 29 periods, 3 us), hence 6.5 us; the worst values come
early (steady 3.552 V at period 6, peak 3.698 V at the first edge) and fall afterwards.

Figures of the 6.5 us bench (schematic, with M4A/M4B; worst device, CPU time of the bench):

| corner | steady (V) | peak (V) | drift steady/peak (mV) | CPU (s) |
|---|---|---|---|---|
| tt | 3.314 bsd_bias XMPS | 3.467 n-side buffer XB4P | 0.01 / 0.06 | 852 |
| ss_hot | 3.598 bsd_comp XMT | 3.598 bsd_comp XMT | 7.94 / 7.89 | 681 |
| sf_cold | 3.552 upper latch XSA2 | 3.698 XSA2 | 4.08 / 4.30 | 880 |
| ff_cold | 3.460 p-side buffer XB2P | 3.788 MP3, first edge after idle low | 0.00 / 0.92 | 861 |
| fs_hot | 3.635 bsd_comp XMT | 3.904 upper latch XSB2, first edge after idle high | 9.80 / 0.65 | 800 |

At ss_hot and fs_hot the drift left is bsd_comp's common-source node TL, which floats while
the comparator's clock is stopped and is pulled to -0.44 V through the input pair as SENSE falls
from 1.80 V (idle high) to VDDH/6; its figure peaks and then falls slowly.
