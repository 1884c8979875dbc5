# bsd_comp

Figures for cells/bsd_comp.spice: kit model at tt unless stated.

## Input pair and tail

- hv PMOS mismatch sigma(Vth) = 4.5 mV/sqrt(W*L[um2]) (kit mismatch file). Pair W*L = 32 um2:
  1.1 mV sigma of the pair. Gate area 32 um2, about 140 fF beside the 1.5 pF filter capacitor at
  each input.
- Weak tail (1/2 um): high gm/I of the pair, so D1-D2 grows before the latch starts and the
  latch pairs' mismatch (6.4 mV each) is divided by that gain. With an 8/0.5 um tail the latch
  set the offset (8 mV sigma) (doc/failures.md, **Comparator offset about 8 mV sigma**; also
  **Tried and reverted: 16 um2 latch devices and a 64 um2 pair with the old tail**).

## CLK up-shifter

- hv NMOS at Vgs = VDD gives 37 uA/um at 1.08 V: 6 um = 220 uA against the 0.5/0.5 um PMOS load
  (about 85 uA at tt, about 100 uA at sf_cold, at Vgs -3.3 V).

## Regeneration and output

- Both StrongARM outputs rise together before regeneration, to 1.1 V at tt with 0.5 mV at the
  input; the skewed VIO inverters' threshold of about 2.0 V keeps that rise off the down-shift
  and the NOR latch (doc/failures.md, **30 ps glitches on DEC near the offset**).
- The NOR latch can sit mid-rail in an operating point; the comp and sense benches set Q and
  QB with `.ic` (doc/failures.md, **Sense bench stopped at one seed ('timestep too small', node
  vdd)**).

## Source impedance and kickback

The comp bench feeds each input through the sensor's impedance: 166 kohm into 2.2 pF, the
twin-T (247 kohm, 178 fF), 506 kohm into 0.25 pF, as cells/bsd_duty.spice. The comparator's own
gate (about 0.15 pF) is then more than a third of the input's capacitance, and the kickback
grows with it. Comp bench, schematic, against the two-section filter (166 kohm, 5.3 pF,
557 kohm, 1.5 pF; scratch run of the deck at tt):

| figure | notch filter, tt | notch filter, sf_cold | two-section filter, tt |
|---|---|---|---|
| offset_mv | -0.0000 | -0.0000 | -0.0002 |
| hyst_mv | 0.401 | 0.391 | 0.266 |
| t_decide_ns | 10.88 | 10.46 | 10.56 |
| kick_mv | 602 | 495 | 155 |
| kick_diff_mv | 21.0 | 20.9 | 5.0 |

The kick is common mode while the two inputs' networks are equal; its differential part comes
after the decision. The hysteresis is the previous period's kick left at the next strobe; in
the search the strobes are at least 11 periods apart.
