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
change. Stage e's one-unit leg became a 1.75 x 1.83 um MIM to ground.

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

The level shifter's own devices now stay under 3.5 V in the startup bench at every corner
run; the largest figures there are on the switch blocks and on bsd_bias (doc/bsd_bias.md).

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
