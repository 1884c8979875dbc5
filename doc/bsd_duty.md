# bsd_duty

Schematic runs of cells/bsd_duty.spice, with the run named as recorded.

## Kit figures

Kit model, DC and AC runs at tt / sf_cold / fs_hot:

- Unit Ru: rppd w=0.5u l=97.5u = 49.7 kohm tt (sf_cold +9%, fs_hot -9%). At w = 0.5 um instead
  of 1 um: a quarter of the area and a third of the distributed capacitance, whose lag along the
  500 kohm top of the OUT divider moved the ripple's mean crossing away from the strobe
  (doc/failures.md, **Strobe 37 ns off the ripple's mean crossing**).
- R2 segment: rppd w=0.5u l=273u, 138.8 kohm; four make R2 = 557 kohm.

Beside the devices, no run named:

- Tie switch XMT: Ron 3.7 kohm at 1.3 V, tt (against R2 = 557 kohm).
- Up-shifter: hv NMOS at Vgs = VDD gives 37 uA/um at 1.08 V, 74 uA for XMLA/XMLB, against about
  12 uA of the PMOS load at Vgs -3.3 V; the latch flips at VDD = 1.08 V.

## Dividers and filter

- OUT divider 10 Ru over 5 Ru (ratio 1/3, 745 kohm), REF divider 20 Ru over 4 Ru (ratio 1/6,
  1.19 Mohm): both have the source resistance Rs = 10/3 Ru = 166 kohm, so the two chains have
  the same dynamics. Common mode at SENSE and REF: VDDH/6 = 1.2-1.4 V.
- Current from VDDH: 11.8 uA at 50.5% duty (duty bench, tt). OUT static high, by Ohm's law:
  7.8/745k + 7.8/1.19M = 17 uA (budget 20 uA), 18 uA at 8.4 V.
- Section 1: Rs * C1 = 166k * 5.3 pF = 0.88 us. Section 2: R2 * (C2 + comparator gate) =
  557k * 1.58 pF = 0.88 us. Loading (Rs * C2 = 0.26 us) splits them into about 1.5 us and
  0.5 us at tt: the slow pole is about 105 kHz at tt, below the 150 kHz target at sf_cold
  (doc/failures.md, **Open: slow pole about 105 kHz at tt**).
- C2 = 1.43 pF at each comparator input, 1.58 pF with the comparator gate (about 0.15 pF), the
  total it had before the comparator's input pair doubled. R2 stays one section apart from the
  first and its distributed lag (about R2^2) stays small; the comparator's kickback is common
  mode (duty/comp).

## Ripple and strobe (duty bench, tt)

- Ripple pk-pk at SENSE: 0.25% of VDDH/3.
- The strobe (CLK rising) falls about 12 ns before the ripple's mean crossing (lag of the
  resistors' own capacitance): SENSE-REF at the strobe is +0.045% duty off the true average.

## Reset tie

- Tying the first sections as well as SENSE to REF left a release-phase-dependent error of
  -0.23% duty at the first strobe (doc/failures.md, **First decision depended on where in the
  PWM cycle reset was released**). With only the comparator nodes tied, the first sections hold
  the true average with their ripple in phase, and the first decision sees a one-pole step from
  zero.
- From empty the sensor needs about 11-12 us of PWM, so PWM runs before RST_N rises
  (doc/failures.md, **Duty after trim 1.009% at sf_cold was the sensor starting empty**;
  doc/ports.md, calibration interface).
