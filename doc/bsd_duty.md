# bsd_duty

Schematic runs of cells/bsd_duty.spice, with the run named as recorded. "Scratch" runs are
copies of a bench's deck run by hand with ngspice at the corner named.

## Kit figures

Kit model, DC and AC runs at tt / sf_cold / fs_hot:

- Unit Ru: rppd w=0.5u l=97.5u = 49.7 kohm tt (sf_cold +9%, fs_hot -9%). At w = 0.5 um instead
  of 1 um: a quarter of the area and a third of the distributed capacitance, whose lag along the
  500 kohm top of the OUT divider moved the ripple's mean crossing away from the strobe
  (doc/failures.md, **Strobe 37 ns off the ripple's mean crossing**).
- rppd w=0.5u: 508 ohm per um (138.8 kohm at 273 um). Rt: l=485.8u, 247 kohm; Rt/2: l=242.9u;
  R2 segment: l=497.6u, 253 kohm.
- rppd capacitance to the substrate (kit model, cax 90 aF/um2, cpx 25 aF/um): about 0.1 fF per
  kohm at w = 0.5 um in the runs (the lumped fit to the AC runs takes 55% of the model's
  nominal figure).
- MIM: 1.5 fF/um2 plus 40 aF/um of perimeter; Ct 10.9 um square = 180 fF; C1 38.3 um = 2.21 pF;
  C2 12.8 um = 0.25 pF. The comparator's input gate adds about 0.15 pF at SENSE and REF.

Beside the devices, no run named:

- Tie switch XMT: Ron 3.7 kohm at 1.3 V, tt (against R2/2 = 253 kohm).
- Up-shifter: hv NMOS at Vgs = VDD gives 37 uA/um at 1.08 V, 74 uA for XMLA/XMLB, against about
  12 uA of the PMOS load at Vgs -3.3 V; the latch flips at VDD = 1.08 V.

## Dividers and filter

- OUT divider 10 Ru over 5 Ru (ratio 1/3, 745 kohm), REF divider 20 Ru over 4 Ru (ratio 1/6,
  1.19 Mohm): both have the source resistance Rs = 10/3 Ru = 166 kohm. Common mode at SENSE
  and REF: VDDH/6 = 1.2-1.4 V.
- Each chain: Rs into C1 (2.2 pF, 0.37 us), a twin-T notch (Rt = 247 kohm, Ct = 178 fF, 2Ct as
  two Ct units, Rt/2 as half an Rt), then R2 = 506 kohm into C2 (0.25 pF) and the comparator
  gate. The REF chain is a copy of the SENSE chain: equal dynamics from the reset tie, and the
  comparator's kickback stays common mode.
- The notch carries no DC: its capacitor path ends in Rt/2 to VSS, so the DC path is Rs, 2 Rt and
  R2 with no current at the comparator, and the dividers' ratio sets SENSE and REF alone.
- Current from VDDH and OUT: 9.8-14.3 uA at 50.5% duty (duty bench, five corners), as before;
  static high 17-18 uA by Ohm's law.
- MIM per chain 3.2 pF (6.7 pF before).

Dominant time constant (tail of the settling after a trim step, scratch runs of the duty deck
taking the difference of two runs with and without the step, schematic) and the next poles and
the notch (lumped RC model of the cell, its dominant pole fitted to those runs):

| corner | dominant | pole | next poles (model) | notch (model) |
|---|---|---|---|---|
| tt | 0.816 us | 195 kHz | 0.28, 0.08 us | 3.7 MHz |
| ss_hot | 0.989 us | 161 kHz | 0.34, 0.10 us | 3.0 MHz |
| sf_cold | 0.939 us | 169 kHz | 0.32, 0.09 us | 3.2 MHz |
| ff_cold | 0.669 us | 238 kHz | 0.23, 0.06 us | 4.5 MHz |
| fs_hot | 0.731 us | 218 kHz | 0.25, 0.07 us | 4.1 MHz |

The two RC sections it replaces (AC runs of the kit, a three-pole fit below 3 MHz): slow pole
1.51 us (105 kHz) tt, 1.85 us (86 kHz) ss_hot, 1.80 us (88 kHz) sf_cold, 1.22 us ff_cold,
1.26 us fs_hot; second pole 0.40-0.60 us. The slowest sensor corner is ss_hot, not sf_cold.

## Ripple at the strobe

The comparator strobes about 2 ns after CLK's rising edge (an estimate: the logic's bridges and
buffers and the clock up-shift; not a run). OUT's edges come 19-29 ns after CLK's (scratch
copies of the pretrim deck, whole circuit in reset, mean of the rising and falling edges' 50%
points at the eighth period: tt 23.2, ss_hot 29.3, sf_cold 24.8, fs_hot 24.5 ns; ff_cold 19.1 ns
at the third, since that run stopped at 1.14 us on 'timestep too small'). With two RC poles the ripple's
fundamental lags OUT by 180 degrees plus the resistors' own lag (11-16 ns, AC runs), so the
strobe falls 30-40 ns before the ripple's mean crossing, not at it. The two-section sensor read
+0.093% (tt) and +0.131% (fs_hot) at the strobe on the duty bench with OUT 21 ns after CLK,
against +0.045% and +0.058% with OUT's edge at the strobe.

A faster two-section sensor makes this worse: with the slow pole at 150 kHz at the slowest
corner the ripple doubles (0.7% pk-pk at tt, lumped model) and the error at the strobe is
0.23-0.43%. A lead capacitor from OUT to S1 can put the mean crossing back at the strobe at one
corner, but the ripple doubles again and the error moves 0.015% per ns of driver delay: about
+-0.07% over the corners' 19-29 ns (lumped model).

The notch takes out the fundamental instead, so the error at the strobe no longer depends on
where the strobe falls in the period: 0.0003-0.0012% per ns of strobe delay, against 0.0018-
0.0027% per ns before (duty bench). Its frequency follows rppd (3.0-4.5 MHz over the corners),
and the residue at the detuned corners sets the error. Duty bench, schematic, x = 0.5%, OUT
21 ns after CLK:

| corner | ripple pk-pk | error at strobe | per ns of delay | at the corner's own delay |
|---|---|---|---|---|
| tt | 0.146% | -0.036% | -0.0003% | -0.036% (21.2 ns) |
| ss_hot | 0.223% | -0.056% | -0.0012% | -0.063% (27.3 ns) |
| sf_cold | 0.231% | -0.063% | -0.0012% | -0.065% (22.8 ns) |
| ff_cold | 0.136% | +0.056% | +0.0009% | +0.052% (17.1 ns) |
| fs_hot | 0.101% | +0.037% | +0.0008% | +0.038% (22.5 ns) |

The last column adds the slope times the difference between 21 ns and the corner's delay less
the comparator's 2 ns. The ripple
pk-pk now comes mostly from the edges passing the notch's capacitor path, away from the strobe.

## Settling and the search's waits

Duty bench, schematic: after the reset tie opens (10 steps off, to a quarter step: 1/40) and
after a trim step (to 1/4, 1/8, 1/16 and 1/32 of the step, the moves of 1, 2, 4 and 8 steps);
time from the event to the first strobe from which every later strobe is inside:

| corner | tie, 1/40 | step 1/4 | 1/8 | 1/16 | 1/32 |
|---|---|---|---|---|---|
| tt | 2.88 us | 1.63 | 2.38 | 2.88 | 3.38 |
| ss_hot | 3.88 us | 2.13 | 2.88 | 3.38 | 4.13 |
| sf_cold | 3.63 us | 1.88 | 2.63 | 3.38 | 3.88 |
| ff_cold | 2.38 us | 1.38 | 1.88 | 2.38 | 2.88 |
| fs_hot | 2.63 us | 1.63 | 2.13 | 2.63 | 3.13 |

The scratch difference runs give the same times, except 1/16 at ss_hot: 3.63 us.

rtl/bsd_cal.sv waits, from ss_hot: a bit strobes WAIT + 1 periods after its trial is applied,
and the first edge with the new trim may come a period later, so WAIT >= (t - 0.125 us)/0.25 us
for a trim step and WAIT >= t/0.25 us for the tie (the release may fall just before a CLK
edge); one period more on each trim step carries the quarter step left from the bit before
(0.25 us at 0.99 us is a factor 1.3):

| bit | settles | t at ss_hot | wait | before |
|---|---|---|---|---|
| B4 | tie, 1/40 | 3.88 us | 16 | 25 |
| B3 | 8 steps, 1/32 | 4.13 us | 17 | 29 |
| B2 | 4 steps, 1/16 | 3.63 us | 15 | 24 |
| B1 | 2 steps, 1/8 | 2.88 us | 12 | 19 |
| B0 | 1 step, 1/4 | 2.13 us | 9 | 14 |

Sum of the waits 69 periods (17.25 us, 111 before); reset release to DONE 81 carrier periods,
20.25 us (123 periods, 30.75 us before; tb/bsd_cal_tb.sv).

## Comparator load

- SENSE and REF carry 0.4 pF with the comparator gate (1.6 pF before). The comparator's
  kickback there is about four times larger: comp bench at tt, 602 mV common mode and 21 mV
  differential (155 and 5.0 mV before), hysteresis 0.40 mV (0.27 mV), decision 10.9 ns
  (10.6 ns) with a 10 mV input. In the search the next strobe is at least 11 periods later: the
  differential kick spread over the chain and decayed by the slow pole is about 0.01% duty.
- Noise at SENSE-REF, .noise at OUT = VDDH/2 (sense_noise bench, tt): 153 uV rms, 0.0059% duty
  (73 uV, 0.0028% before).

## Decision point with mismatch

Sense bench, 20 seeds, schematic: worst decision point 0.227% at tt (sample 17) and 0.202% at
sf_cold (sample 17), row sense_decision_point (at most 0.3%); comparator offset sigma 1.92 mV
(tt), 1.69 mV (sf_cold); dividers sigma 0.081%. Before: 0.260% (tt) and 0.231% (sf_cold), run
CI1. The seeds draw other devices since the cell has more of them.

## Reset tie

- Tying the first sections as well as SENSE to REF left a release-phase-dependent error of
  -0.23% duty at the first strobe (doc/failures.md, **First decision depended on where in the
  PWM cycle reset was released**). With only the comparator nodes tied, the first sections
  and the notch hold the true average with their ripple in phase.
- From empty the two-section sensor needed about 11-12 us of PWM, so PWM runs before RST_N
  rises (doc/failures.md, **Duty after trim 1.009% at sf_cold was the sensor starting empty**;
  doc/ports.md, calibration interface). Scratch copies of the duty deck at ss_hot with every
  node starting at 0 V (VDDH up from the start) and RST_N released after 4, 6 or 8 us of PWM:
  the tie settling to 1/40 took 3.63 us in each, as from a filled start (3.88 us), since the
  two chains fill alike and the tie holds SENSE at REF.

## Duty bench

The bench puts OUT's edges 21 ns after CLK (tdrv), releases RST_N at 3 us, moves the rising
edge 4 ns at 11 us and judges the settling after each. Before, OUT's rising edge fell on the
strobe, the release came at 1 us and the run ended at 17 us. The two-section sensor on both
(tt / fs_hot): strobe error +0.045 / +0.058% before, +0.093 / +0.131% now. With the reference
value judged 4-6 us after the release, the tie settling at ss_hot read 3.63 us; 7-8 us after
it, 3.88 us (scratch run), so the bench judges it there.
