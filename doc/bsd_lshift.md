# bsd_lshift: level shifter

Netlist: cells/bsd_lshift.spice. Bench: benches/lshift.sp. Design failures: doc/failures.md,
level shifter sections.

## Signal path

PWM (core, 0/VDD) goes through a current-starved delay (rising edge trimmed by T4..T0 and TH),
a matched falling-edge delay, a dead-time split and two core-to-VIO latches:

- NIN (0/VIO) drives the n-switch buffer input.
- A VIO to [VMID, VDDH] latch gives PIN (VMID/VDDH), the p-switch buffer input.

PWM high gives NIN low and PIN low. When PWM rises, NIN falls first and PIN follows after the
dead time. When PWM falls, PIN rises first and NIN follows after the dead time.

## Trim code

u = 16*(NOT T4) + 8*T3 + 4*T2 + 2*T1 + T0 = code + 16 (T4..T0 two's complement).

Rising delay = base + step*(u + TH/2).

One leg a bit (bsd_lshift_leg): a MIM strip from the starved node xa to a plate p, a switch
from p to ground, a PMOS pass and an NMOS holder from p to xa. While its bit is on, the switch
grounds p and the strip loads xa. While the bit is off, p follows xa, so the strip holds no
charge: the pass ties p to xa while xa is high, the holder (gate d, high once xa has fallen)
while xa is low, so every plate has a DC path in both PWM states. The starving current comes
from VIO through rppd.

The legs are binary: TH 0.5, T0 1, T1 2, T2 4, T3 8 and the not-T4 leg 16 units of about
3.47 fF each at tt. What scales with the weight:

- the strip: 1.5 um wide, its length the weight times 1.81 um, so area and edge scale;
- the switch, 0.5 um a unit, one finger, so its drain area scales (its 0.68 um of end
  perimeter does not);
- the pass, 0.15 um a unit (0.15 um also for TH), so its junctions and channel scale, and
  with them the time the plate takes to follow xa;
- the plate's wire estimate, 0.2 fF plus 0.03 fF a um of strip edge.

The holder (0.15/0.5, the same in every leg), the switch's end perimeter and the wire's fixed
0.2 fF do not scale. Each strip is 0.125 um longer to carry them, which leaves a residue that
follows the MIM's corner (plus or minus 10%) against the junctions'. The charge table below
asked for 0.14 um; with it the lshift bench read the carry steps about 1% of a step short of
the T0 steps at tt (a leg's fixed part as the 15 ns ramp of the table sees it is not quite the
one of the real discharge), so the offset is set on the bench. The 66
unit cells before had no residue and about 200 transistors; the binary legs have 18.

The holder is weak on purpose: while d is still high after PWM falls, each on leg's holder
draws about 35 uA (tt) from xa through its grounded plate while XMAP precharges xa, so xa sits
0.07 V low at code 0 and 0.15 V low at code 4 (tt) until d falls, about 15 ns later; at L 0.5 um it adds about 1 fF of
gate to d. PWM must stay low longer than that for xa to start its next fall from VDD.

Stage b is stage a at code 0 (16 units on, 15.5 off) plus one unit on, which makes up for the
PIN path being longer than the NIN path. It is not a replica: one MIM strip (1.5 x 34.24 um,
the on legs, one unit and the off legs' wires) and two devices that carry the off legs'
junctions (XBN: switch drains and holders, 9.4 um; XBP: passes, 2.4 um, its channel on). The
strip was set at tt for the rising and falling delays of the untrimmed driver as before the
change. Stage e's one-unit leg became a 1.75 x 1.83 um MIM to ground, since lengthened to
1.75 x 2.6 um for the n-side dead time ("Duty error at 10% and 90%" below).

Leg charges from tools/size_lshift.py (charge drawn from the starved node over its 15 ns fall
from VDD to 0.45 V, leg on less leg off, in units of the T0 leg; carry: the T4 leg less
T3..T0, ideally 1):

| corner | T0 leg (fF) | TH | T4 leg | carry 15 to 16 |
|---|---|---|---|---|
| tt, 27 C, 1.2 V, MIM typ | 3.435 | 0.495 | 16.153 | 1.040 |
| ss, 85 C, 1.08 V, MIM wcs | 3.870 | 0.503 | 16.009 | 1.006 |
| sf, -20 C, 1.08 V, MIM wcs | 3.851 | 0.501 | 16.066 | 1.013 |
| ff, -20 C, 1.32 V, MIM bcs | 2.997 | 0.484 | 16.344 | 1.085 |
| fs, 85 C, 1.32 V, MIM bcs | 2.991 | 0.482 | 16.447 | 1.132 |

## Measured

benches/lshift.sp, schematic of bsd_lshift, bsd_nswitch and bsd_pswitch, one run a corner.

| figure | tt | ss_hot | sf_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| trim step, least (ns) | 0.474 | 0.584 | 0.527 | 0.379 | 0.463 |
| trim step, greatest (ns) | 0.497 | 0.617 | 0.554 | 0.410 | 0.498 |
| TH step at code 0 (ns) | 0.241 | 0.305 | 0.268 | 0.186 | 0.227 |
| code 15 less code -16 (ns) | 14.99 | 18.43 | 16.63 | 12.01 | 14.69 |
| steps not positive | 0 | 0 | 0 | 0 | 0 |
| rising delay, code 0 (ns) | 17.72 | 22.06 | 19.12 | 14.54 | 18.38 |
| falling delay, code 0 (ns) | 17.50 | 21.75 | 19.39 | 14.32 | 17.50 |
| OUT rising less falling delay (ns) | -0.533 | -0.488 | -0.808 | -0.431 | +0.031 |
| dead time before MP1 turns on (ns) | 1.81 | 2.32 | 1.98 | 1.51 | 2.12 |
| dead time before MN1 turns on (ns) | 1.01 | 1.20 | 1.14 | 0.91 | 0.57 |
| static current, larger state (uA) | 12.6 | 9.75 | 11.8 | 16.4 | 11.7 |
| largest steady sg13_hv voltage (V) | 3.514 | 3.203 | 3.783 | 3.822 | 3.797 |
| largest peak sg13_hv voltage (V) | 3.514 | 3.312 | 3.783 | 3.822 | 3.797 |
| largest junction reverse voltage (V) | 7.996 | 7.376 | 8.590 | 8.620 | 8.592 |

At ff_cold the operating point with PWM held high fails (ngspice's transient fallback stops
on 'timestep too small' at node xp.b3 of bsd_pswitch), so signoff voids the run and skips the
stress script; the ff_cold stress figures above come from running tools/stress.py by hand on
that run's waveforms. The largest steady and peak voltages at sf_cold, ff_cold and fs_hot are
XSB2's drain-source with VIO absent (doc/failures.md, **Open: with VIO absent, XSB2 holds
VCAS - VNB = VDDH/2 drain-source**); the dead time before MN1 turns on is under 1 ns at
ff_cold and fs_hot, as it was with the unit cells at fs_hot (0.575 ns).

The rising and falling delays at code 0 were set at tt to those of the unit-cell level
shifter (OUT rising less falling -0.526 ns then, -0.533 ns now). Stage b's compact load does
not follow stage a's over the corners exactly: against the unit cells the OUT difference moved
by -0.16 ns at ss_hot (-0.326 then) and +0.12 ns at fs_hot (-0.093 then), about a quarter of a
trim step.

Bias and swing, not the legs, set the spread of the step over the corners (ff_cold least,
ss_hot greatest, ratio 1.63 against the window's 1.67); within a corner the steps fall by
about 5% from code -16 to 15 at every corner, as with the unit cells.

## Duty error at 10% and 90%

pretrim_duty bench (doc/benches.md): the whole circuit in reset, trim 0, 4 MHz, the load at its
mean for the duty, judged over 5-6 us; schematic. Run D0 is commit 5069256; run D4 is the same
with stage c's mirror XMCC 1.8 um (was 1 um), stage e's MIM 1.75 x 3.55 um (was 1.75 x 1.83)
and bsd_nswitch's turn-on pull-up XB4P 20 um (was 10 um). Scratch `signoff sim` runs, one a
corner and duty. Edge times in ns from the PWM edge; a dead time at the gates is 0.7 V from
each gate's off rail. The design of run D4 is not the one kept: XB4P went back to 10 um, since
20 um took MN3 over the start-up row at sf_cold, and stage e's MIM to 1.75 x 2.6 um (n-side
dead time 1.12 ns at fs_hot and 10% duty, scratch run PD-26, schematic); doc/failures.md, "XB4P
at 20 um took MN3 over the start-up row at sf_cold". The cal bench's figures of the kept design
are run CI7's (README).

| figure | ss_hot 10% | ss_hot 90% | fs_hot 10% | fs_hot 90% | ff_cold 90% |
|---|---|---|---|---|---|
| duty error, D0 (%) | -0.160 | +1.246 | -0.248 | +0.971 | +0.627 |
| duty error, D4 (%) | -0.015 | +1.075 | -0.137 | +0.773 | +0.633 |
| p-side dead time, D0 / D4 | 2.77 / 2.22 | 2.43 / 1.86 | 2.34 / 1.80 | 1.93 / 1.37 | 1.53 / 1.07 |
| n-side dead time, D0 / D4 | 1.57 / 1.97 | 1.66 / 2.06 | 0.87 / 1.04 | 0.98 / 1.14 | 1.15 / 1.46 |
| stage c, D0 / D4 | 1.78 / 1.23 | 1.79 / 1.23 | - / 0.82 | - / 0.82 | 1.12 / 0.67 |
| stage e, D0 / D4 | 2.87 / 3.73 | 2.87 / 3.73 | - / 2.78 | - / 2.78 | 1.75 / 2.30 |
| OUT rising from PWM, D0 / D4 | 26.13 / 25.60 | 25.05 / 24.76 | 21.52 / 21.00 | 20.45 / 20.10 | 16.08 / 15.72 |
| OUT falling from PWM, D0 / D4 | 26.04 / 26.03 | 28.02 / 27.32 | 21.09 / 20.92 | 22.72 / 21.93 | 17.48 / 17.20 |
| PIN to OUT rising, D0 / D4 | 2.99 / 2.99 hard | 1.79 / 2.01 soft | 2.70 / 2.71 hard | 1.75 / 1.92 soft | 1.23 / 1.30 soft |
| NIN to OUT falling, D0 / D4 | 3.00 / 2.11 soft | 5.17 / 3.59 hard | 3.10 / 2.25 soft | 4.81 / 3.34 hard | 2.83 / 1.99 hard |
| MP1 gate to OUT rising, D0 / D4 | 1.67 / 1.68 | 0.50 / 0.72 | 1.52 / 1.53 | 0.60 / 0.77 | 0.55 / 0.62 |
| MN1 gate to OUT falling, D0 / D4 | 1.40 / 0.99 | 3.57 / 2.46 | 1.54 / 1.19 | 3.24 / 2.28 | 2.01 / 1.41 |

(e90 - e10)/2 before trim: ss_hot 0.703 (D0) to 0.545 points (D4), fs_hot 0.610 to 0.455;
the budget after trim is 0.35. e50 at ss_hot (D4) +0.467%, so the part common to 10% and 90%
less e50 is +0.063 points (D0: +0.079, from run CI5's pretrim +0.464%); at fs_hot e50 +0.270%
and +0.048 points (D0: +0.056 from CI5's +0.306%). The D0 fs_hot runs came from the deck before
it printed the stage delays.

After trim, cal bench at ss_hot on D4 (run C1, schematic): trim code +2, DONE 19.75 us after
the reset release, e50 +0.099%, e10 -0.320%, e90 +0.629%: (e90 - e10)/2 0.474 points and
(e90 + e10)/2 0.155 (run CI5: -0.464 / +0.790%, 0.627 and 0.163).

Lshift bench at fs_hot on D4 (run L4, schematic; before: the Measured table above): dead time
1.72 ns before MP1 turns on (2.12) and 0.986 ns before MN1 turns on (0.57), each at 0.6 V from
the gate's off rail with the bench's ideal rails; trim step 0.459-0.522 ns (0.463-0.498), TH
0.224 ns, range 14.72 ns, monotonic; rising delay 18.28 ns, falling delay 18.59 ns (17.50:
stage e's longer MIM), OUT rising less falling -0.147 ns; static current 13.9 uA; largest
steady 3.17 V, peak 3.33 V. pretrim_duty at ff_cold, 10% (D4): dead times 1.20 ns (p) and
1.40 ns (n), duty error +0.138%; at sf_cold, 90% (D4): 1.54 ns (p) and 2.05 ns (n), duty error
+1.002%. Not run on D4: tt, and sf_cold at 10%.

Output stage held: stage bench at ff_cold (runs S10 before, S20 with XB4P 20 um; the bench drives
NIN and PIN itself, so only XB4P bears on it): steady 3.460 V both, peak 3.792 V both (MP3,
first rising edge after an idle low), MN3 3.717 V on the first falling edge after an idle high
(under 3.60 V at 10 um; 3.851 V at 30 um, run S30), swing 96.84%. Stress bench at ff_cold on D4
(run X4, schematic): steady 3.460 V, peak 3.798 V (MP3), junction 8.62 V, swing 96.85%, least
dead time at the gates 1.166 ns (run CI5: 3.46 / 3.80 V, 1.12 ns). Efficiency bench at ss_hot on D4
(run E4, schematic): 87.97% (run CI5: 88.1%).

What the figures say:

- At 10% the rising edge waits for MP1 (hard) and the falling edge follows MP1's turn-off
  with 70-76 mA of load current (soft); at 90% the reverse. So e90 - e10 carries both dead
  times and what each hard edge adds: at ss_hot in D0, OUT fell 1.98 ns later at 90% than at
  10% and rose 1.09 ns earlier.
- MN1's 10 um turn-on was the largest single term: 3.57 ns from its gate at 0.7 V to OUT at
  half VDDH on the hard edge at ss_hot, 1.40 ns on the soft one. At 20 um, 2.46 ns. The stage
  bench's first falling edge after an idle high limits it (MN3 3.717 V at 20 um, 3.851 V at
  30 um, ff_cold; doc/failures.md). MP1's hard edge adds about 1 ns more than its soft edge;
  its 60 um pull-down stays, since MP3 already reaches 3.792 V on the first rising edge after
  an idle low (stage bench, ff_cold, runs S10 and S20).
- Every delay that sets a dead time is slower at ss_hot than where that dead time is least:
  the p side is least at ff_cold at 90% (1.07 ns in D4, 1.86 ns at ss_hot); the n side is least
  at fs_hot at 10% (1.04 ns, 1.97 ns at ss_hot), where the PMOS-limited p-off path (PIN's rise
  through XPB2's PMOS, the p-switch buffer's XB2P and XB4P) runs 1.7 ns behind the n-on path,
  against 0.85 ns at ff_cold. Stage c and e are current-starved on the core rail and take 1.3 to
  1.8 times longer at ss_hot than at fs_hot or ff_cold. At ss_hot each dead time is about 1 ns
  over its least value, up to 0.8 points of e90 - e10 if each counted in full; doc/failures.md
  notes the two ways of tracking the corner that were tried.
- The n-side dead time was under 1 ns at fs_hot before (0.87 ns at 10%, as the stress bench's
  0.899 ns in run CI5); stage e's longer MIM brings it to 1.04 ns, and the faster MN1 turn-on
  would otherwise have taken it to about 0.6 ns.

## Sizing table

Generated by tools/size_lshift.py (tt, 27 C). The netlist refers to these rows by name.

| row | current | device and bias |
|---|---|---|
| bias_ref | 4.8 uA | rppd 0.5u x 56u b=19 from VIO into a 1u/2u diode |
| latch_pair_p | 1.84 uA | hv PMOS 0.15/8 at \|Vgs\| = \|Vds\| = 3 V |
| static_m1_n | 5.84 uA | hv NMOS 0.15/10 at Vgs 3.3, Vds 1 (alone; less in its stack) |
| follower_n | 7.94 uA | hv NMOS 0.5/0.45 at Vgs 1.4, Vds 3, Vsb 4.8 |
| vio_pd_n_low | 145 uA | hv NMOS 4/0.45 at Vgs 1.08 |
| vio_pd_n | 219 uA | hv NMOS 4/0.45 at Vgs 1.2 |
| vio_pair_p | 30.1 uA | hv PMOS 0.3/1 at \|Vgs\| 3.3 |
| starve_n | 4.8 uA | lv NMOS 1/2 with its gate at the reference |

## Timing at tt

benches/lshift.sp at tt (schematic):

- Stage a precharge on PWM falling (XMAP): about 0.2 ns.
- Latch pull-down gate drives: each rises fast and falls about 0.5 ns late. The weak-pull-up
  inverter bsd_lshift_invs has a rising output about 0.5 ns late into 2 fF.
- NIN (XNO) drives its 60 fF load in about 0.3 ns.

## Latch release hazard

If a core-to-VIO latch node is released before the opposite PMOS is on, the 4 um pull-down
gate's overlap pushes it about 0.5 V below VSS. That puts VIO + 0.5 V across the PMOS. The late
falling edge of the gate drives prevents this (doc/failures.md, **A VIO latch node undershot
to -0.55 V**).

## Delay bias

The bias current comes from VIO, not VDD, so it holds at VDD 1.08 while the inverters' trip
swing VDD - Vth falls. This offsets the R*C corners in the trim step. R*C alone spans +-21% in
the step (wcs with VDD 1.08, bcs with 1.32).

## hv inverters

bsd_lshift_invh uses L 0.5 (PMOS) and L 0.6 (NMOS) because its gate swing reaches VIO,
3.3-3.45 V.

## Upper latch with supplies missing or moving

Startup bench (schematic, whole circuit): the largest terminal voltage of any sg13_hv device
in the level shifter before and after the changes below.

- Middle gate of the static pull-downs (XSA2, XSB2): vmg = 0.45 VDDH from a compensated rhigh
  divider (6.2 Mohm, 1.4 uA at 8.4 V), in place of VNB. Off, the stack then splits about evenly
  (bottom near VDDH/3, top VDDH - VCAS + Vth) with VIO present or absent; on VNB the middle
  device held VCAS - VNB, up to VDDH/2 with VIO absent, and 4.01 V drain-source on the first
  edge after VIO's return (fs_hot), as XSA1 pulled sa1 down while XSA3 held sa2 at VCAS - Vth.
  VNB is no longer a port.
- sa2 and sb2 discharge through XDA2/XDB2 (PMOS, gate and well at VCAS) when VCAS falls.
  Without them both nodes kept 4.6-5.1 V after every supply had fallen, and XSA3 saw 4.47 V
  (tt) and 5.07 V (fs_hot) gate-source at 24 us.
- Tried and removed: 1 Mohm of rhigh from sa and from sab to VSS. With VIO absent their
  inverters float, and VDDH falling pulls them down through the coupling MIMs (about 0.13 uA
  on a 2 us fall): -0.47 V (tt) with no path, -0.30 V (sf_cold) with 1.5 Mohm, under -0.3 V
  nowhere with 1 Mohm. The resistors' own capacitance slowed the sa edges: at tt the rising
  delay grew 0.25 ns and the dead time before MN1 turns on fell from 1.01 to 0.69 ns (lshift
  bench, scratch runs with and without them). Open: sa and sab reach -0.45 V there.

- Power-up with VIO absent: p off (D3). On a VDDH ramp without VIO, ua and ub sit together at
  their clamp level VCAS - Vth, which the PIN buffer reads as low (p on), and the weak pair
  alone lifts neither in time. A VIO-absent signal vab (0.40 VDDH from its own compensated
  divider, 1.4 uA at 8.4 V, while VIO is absent; 0 while VIO is up) and VIO itself drive a small
  level shifter of VIO's presence in [clamp, VDDH]: nodes vw and vq with cross-coupled 0.15/8
  pull-ups (XPR, XPQ) and two three-deep stacks like the static ones (XW3-XW1 gated by vab,
  XQ3-XQ1 gated by VIO, each with 0.5 Mohm at its source); a 14 fF MIM from VDDH holds vq at
  VDDH at power-up, so the preset is on until a stack decides. With VIO absent vw sits at the
  clamp level and turns on XPV, which with XPG (gate ub) in series lifts ua to VDDH from VDDH
  about 2 V on; with VIO up vw sits at VDDH and XPV is off. The stack that holds its node at the
  clamp draws its current through the clamp follower (XFW or XFQ): the lshift bench at tt draws
  14.3 uA from VDDH with VIO up against 10.3 uA with vw's former 5 Mohm (scratch runs LS2 on
  commit d1be6e3 and LS1 on commit 265bcbe), and every delay and dead time there moves by 2 ps
  or less (rising delay 17.80 ns, dead times 1.56 and 1.48 ns).
  XPG leaves a written p-on state (ub high) alone, so a VIO drop-out with OUT high keeps the
  p-switch on as before. Resistor pull-ups on vw were dropped: their own capacitance held the
  preset on after a supply step with VIO up, and the whole circuit's operating point stopped
  (doc/failures.md, notes 106-107). Start-up bench, cold start with VDDH first (run CI11): OUT
  at most 21.1 mV until VIO comes. The lshift bench was run at tt only.

In the startup bench (run CI11, README) the level shifter's own devices peak at 3.28-3.60 V
over the five corners (XL1M drain-source at ff_cold; the preset's devices, the vw/vq level
shifter included, at most 3.45 V, XVAN gate-source, which is VIO, at ff_cold); the largest
figures there are on the switch blocks and on bsd_bias (doc/bsd_bias.md).

## Numerical stops in long benches

ngspice stopped the startup bench at ff_cold at 4.96 us ('timestep too small', node vddh;
commit dc9b048). In the last accepted points nothing switches but stage b: its starved node xb
ramps at the 1 ns largest step and the trip inverter's output b1 starts to rise (0.06 to
0.18 V in the last 0.59 ns step); the step is then cut to 1.25e-21 s, where the 1 uF board
capacitor on vddh leaves the matrix too ill-conditioned to converge. A scratch copy of the same
deck ran past that point with any of: output saved from 4 us only (a different first step),
5 fF instead of 1 fF on b1, or 100 nF instead of 1 uF of board decoupling; a 0.5 ns largest
step ran before (doc/simulation.md). With the changes above the ff_cold run went to the end,
and one intermediate version stopped the same way at sf_cold at 29.066 us (xb ramping, b1
rising from 0.21 to 0.55 V in the last step). No circuit node moves fast or runs away at
either stop: the cause is numerical.


Lshift bench after these changes (schematic): tt trim step 0.474-0.500 ns, TH 0.239 ns, range
15.00 ns, monotonic, dead time 1.81 / 1.01 ns (p / n), static current 13.9 uA (the vmg divider
adds 1.4 uA), steady 3.30 V, peak 3.49 V (scratch copy of the bench's tt run); ss_hot trim step
0.581-0.616 ns, TH 0.303 ns, monotonic, dead time 2.32 / 1.20 ns, 10.9 uA, steady 3.15 V, peak
3.31 V. Open: at sf_cold the operating point with PWM held high now fails (ngspice's transient
fallback stops on 'timestep too small' at node vddh), so the bench gave no figure there. With
rshunt=1e12 in the sign-off options (doc/simulation.md, "rshunt") the operating point converges
by gmin stepping and the bench runs at sf_cold: trim step 0.523-0.554 ns, TH 0.267 ns, range
16.63 ns, monotonic, dead time 1.98 / 1.13 ns (p / n), static current 12.9 uA, steady 3.17 V
(XM4P of the p-switch), peak 3.34 V (scratch signoff sim run V1, schematic).
