# bsd_nswitch layout

layout/bsd_nswitch.py draws the block from the kit's PCells (nmosHV, pmosHV, rhigh, cmim, one
klayout -zz -r call) and places and wires them itself; `make layout` writes
build/gds/bsd_nswitch.gds and `make layout-png` the picture below. Coordinates are the block's
own, in um. Runs named here: scratch DRC runs D1-D3 (the kit's run_drc.py, one thread, no
density), signoff runs L1 and L2 (before XRM) and L3-L5 (this worktree, with XRM; L4 and L5
with the planted fault, L5 on the final drawing, whose geometry equals L4's) and S1, S2 and M1
(scratch copies), scratch signoff sim runs G1-G5 (stage bench, before XRM), and `signoff sim`
runs E1-E7 (this worktree, driver.toml with the extracted block) and H1-H4 (a clean copy of
commit 5069256, schematic with its estimated wire loads).

![bsd_nswitch layout](bsd_nswitch_layout.png)

## Floorplan

423 x 88 um, 37242 um2 (signoff figure bsd_nswitch.area_um2, run L5); the five MIM units take
68% of it.

| x (um) | what |
|---|---|
| -88 to -76.5, y 7.6 to 59.8 | XRM: 12 rhigh units of 51.415 um in series, m to n2 |
| -75 to -46 | CR2 (26 um MIM, bottom plate VNB) |
| -44 to -7, y 0 to 28 | buffer: NMOS row on the VSS bus, PMOS row flipped under the VIO rail, one well with its tie; stages XB1..XB4 left to right |
| -41 to -22, y 36 to 41 | M5, M4B, M4A, each PMOS in its own well with its tie (bodies m and g3) |
| -62 to -11, y 56 to 64 | R1A, R1B, R2: one row of 51 rhigh units |
| 0 to 55 | output stack: MN1 (y 0), MN2 (y 25), MN3 (y 50), 56 fingers of 20 um each, in thick oxide |
| 64 to 329 | C2 C1 C2 C1 C2, 50.91 um units |

In each stack device the source columns run down and the drain columns up, so one bus lies
between two devices: VSS under MN1, n1 between MN1 and MN2, n2 between MN2 and MN3, OUT over
MN3. Each gate has a poly bar with one contact a finger and a Metal1 bar: gn and VNB leave to
the left on Metal2, g3 to the right, down a TopMetal1 riser to the C2 plates' rail. A substrate
ring closes round the stack (contacts and Metal1 broken on the right where g3 leaves), and a
tie runs under every bus (the kit's LU.b: 20 um from any N+ to a tie). The buffer's NMOS row
has a tie along its foot, its PMOS well a tie along its top; M4A and M4B each have a well tie
beside the device; the resistor row has a tie under it. XRM's two ends are both at the top:
m leaves on Metal4 down the row's left edge and along y 37 to m's Metal3, n2 on Metal2 to the
n2 bus, which runs on left to x -76.

## Metal for 100 mA

Limits from the kit's technology LEF (DC average): Metal1 1 mA/um, Metal2-5 2 mA/um, TopMetal1
15 mA/um, Via1-4 0.4 mA a cut, TopVia1 1.4 mA a cut.

| path | metal | holds (DC average) |
|---|---|---|
| VSS bus (410 um) and OUT bus (131 um, TopMetal1 on to the C1 plates) | Metal2-5 and TopMetal1, 8 um; full via arrays between | 120 mA on TopMetal1 alone |
| each source or drain column, 3.6 mA peak (two half-fingers of 1.8 mA) | Metal1 0.29 + Metal2 0.6 + Metal3 0.6 um, Via1 and Via2 every 0.48 um (41 cuts each) | 2.7 mA; 1.8 mA average at half duty |
| n1, n2 buses | Metal2 + Metal3, 3 um | 12 mA; they pass only one column's current sideways |
| gn (last buffer stage to MN1's gate bar) | Metal3 1 um, Metal2 0.8 um; gate bar Metal1 1 um over 55 um | gate charge only |

## Matching

- R1 and R2: 47 units of rhigh, 0.5 x 7.875 um, one row at 1.0 um pitch, all the same way up.
  R1 (16 units: R1A the left 8, R1B the right 8) sits at every third place among R2's 31, so both
  see the same gradient; k = 31/47 = 0.660 by count. Two dummies at each end, both heads tied to
  the substrate tie. Each chain turns at alternate ends; links are Metal3 tracks over Metal2
  stubs. Schematic lengths are unchanged: R1A 8 x 7.875 = 63 um, R1B 63 um, R2 31 x 7.875 =
  244.1 um (schematic 244 um), matched within 0.05% after the series merge. Each unit has its
  own two heads (the kit model's 80e-6 ohm m a head): an operating point of the kit model at tt
  gives 25.82 kohm a unit, 63 um 204.3 kohm and 244 um 790.4 kohm, so R1A drawn is 1.1% and R2
  1.3% over the schematic, and k is 0.6596 drawn against 0.6592.
- C1 and C2: one unit size, 50.91 um square (MIM.g allows 75 um): C1 two units, C2 three,
  in a row C2 C1 C2 C1 C2 with both centroids on the middle unit; c = 2/5 = 0.40. C1's top
  plates (OUT) rise to the OUT rail, C2's top plates (g3) and C1's bottom plates (g3, through
  TopVia1) meet on a TopMetal1 rail under the row; C2's bottom plates drop to the VSS bus on
  Metal5. The schematic changed with this (cells/bsd_nswitch.spice): XC1 72 um became XC1A,
  XC1B, and XC2 88 um, over MIM.g, became XC2A-XC2C, all 50.91 um; C1 7.78 pF as before, C2
  11.7 pF (+0.4%).
- CR2 is one 26 um unit.

## Results

Each figure names its run and whether it is of the extracted block or of the schematic.

| check or figure | result | netlist | run |
|---|---|---|---|
| DRC, the kit's KLayout deck, one thread | no violation | layout | L5 |
| LVS | "24 devices and 5 ports match" | layout against cells/bsd_nswitch.spice | L5 |
| pex | 2127 fF of wiring, no resistors | extracted (Magic) | L5 |
| ron_n at tt, ss_hot, sf_cold, ff_cold, fs_hot (at most 12 ohm) | tt 5.03, ss_hot 6.88, sf_cold 4.43, ff_cold 3.78, fs_hot 6.18 ohm | extracted (Magic) | L5 |
| planted fault nswitch_r2_short (resistor row one unit short: R2 29 units, one left hanging from r2) | caught by lvs: "rhigh: 5 in the layout, 4 in the schematic", an open rhigh end (tests/faults/nswitch_r2_short.patch) | layout | L5 |
| the same checks after XB4P went back to 10 um in one finger and the resistor rows took one placer (same polygons) | DRC, LVS, pex, ron_n (3.78-6.88 ohm) pass, the fault caught: SIGNOFF PASS | extracted | CI7 (README) |
| every whole-circuit row of driver.toml with this block extracted | met at the five corners (stress peak 3.30-3.80 V, startup 3.34-3.81 V, efficiency 88.0-90.9%) | extracted, merged fingers | CI7 (README) |

Extracted netlist (Magic, build/extracted/bsd_nswitch.spice from `make merged`; run L5's pex
netlist is the same): 276 devices, 207 of them
MOS fingers (168 in the stack), 63 rhigh units and 6 MIM; 2127 fF of wiring. Magic leaves each
rhigh body as a net of its own with only its capacitance (about 1 fF to VSS for a short unit),
which signoff ties off with 1e15 ohm: 63 such nets.

Merged fingers: `make merged` runs tools/merge_fingers.py on Magic's netlist, one device for
each model, gate, body, length and drain-source pair, w and junction areas and perimeters
summed, ng counted: 207 fingers into 14 devices. It also drops the 63 body nets with their
capacitors (119 fF), since their 1e15 ohm ties made the operating point fail
(doc/failures.md, "The stage bench's idle-high operating point failed with the drawn
n-switch"); the kit's rhigh model carries the body's capacitance itself. driver.toml takes this
netlist as the block's `extracted =`. Before XRM, as the project's own netlist in nswitch.toml
(scratch copy, run M1) it passed LVS and pex and gave the same ron_n to the sixth digit at all
five corners.

Wiring capacitance against the schematic's old estimates (total on the net, run L5):

| net | estimate (fF) | extracted (fF) | mostly to |
|---|---|---|---|
| a1 | 5 | 17 | |
| a2 | 10 | 41 | |
| a3 | 20 | 82 | |
| gn | 60 | 214 | VSS 157 (gate bar over the stack's ties, bus to the buffer) |
| n1 | 30 | 736 | VSS 334, n2 317: the column straps side by side across MN1 and MN2 |
| n2 | 30 | 764 | OUT 318, n1 317: the same across MN2 and MN3 |
| g3 | 20 | 331 | VSS 203, OUT 77: the TopMetal1 rail and riser, the Metal5 bar over the stack |
| r2 | 4 | 16 | |
| t | 4 | 6 | |
| m | 2 | 11 | |

The drain-to-source wiring of each stack device (about 320 fF) comes from stacking Metal2 and
Metal3 over every column for the current; it lies across the device, in parallel with its own
drain-source capacitance.

## Whole circuit with the extracted block

`signoff sim signoff/driver.toml BENCH --corner C`: bsd_nswitch extracted (merged netlist),
every other block from its schematic. The schematic runs H1-H4 are the same benches on a clean
copy of commit 5069256, where bsd_nswitch is its schematic with the estimated wire loads (cw_*).
CPU time is ngspice's user time for the bench at one corner. MN1-MN3 figures are the largest
drain-source voltage from the first edge (tools/stress.py's window), run 1 (idle low) / run 2
(idle high, its first edge after the idle).

| figure | stage tt, extracted (E5) | stage tt, schematic (H1) | stage sf_cold, extracted (E4) | stage sf_cold, schematic (H3) | stage ff_cold, extracted (E7) | stage ff_cold, schematic (H4) |
| --- | --- | --- | --- | --- | --- | --- |
| swing_pct (%) | 95.594 | 95.590 | 96.126 | 96.123 | 96.841 | 96.837 |
| steady_max_v (V) | 3.3047 (bsd_bias XMPS) | 3.3046 (XMPS) | 3.1721 (bsd_bias XMPOC) | 3.1721 (XMPOC) | 3.4602 (p-side XB2P) | 3.4602 (XB2P) |
| peak_max_v (V) | 3.4586 (XB4P, run 1) | 3.4672 (XB4P, run 2) | 3.6666 (MN3, run 2) | 3.6688 (MN3, run 2) | 3.7928 (p-side MP3, run 1) | 3.7923 (MP3, run 1) |
| MN3 drain-source, run 1 / run 2 (V) | 2.518 / 3.343 | 2.502 / 3.346 | 3.098 / 3.667 | 3.079 / 3.669 | 2.643 / 3.518 | 2.622 / 3.525 |
| MN2 drain-source, run 1 / run 2 (V) | 2.425 / 3.071 | 2.812 / 3.191 | 2.591 / 3.466 | 3.029 / 3.581 | 2.733 / 3.340 | 3.160 / 3.454 |
| MN1 drain-source, run 1 / run 2 (V) | 2.893 / 2.953 | 2.641 / 2.892 | 2.759 / 2.860 | 2.466 / 2.712 | 3.239 / 3.209 | 2.982 / 3.038 |
| g3_max_v / n2_max_v (V) | 6.483 / 5.342 | 6.508 / 5.346 | 6.646 / 5.557 | 6.645 / 5.557 | 6.987 / 5.751 | 7.018 / 5.795 |
| g3 / n2 at the start of run 2, idle high (V) | 6.275 / 5.304 | 6.273 / 5.333 | 6.616 / 5.516 | 6.614 / 5.545 | 6.720 / 5.711 | 6.717 / 5.739 |
| CPU time (s) | 179 | 136 | 195 | 137 | 243 | 169 |

| figure | pretrim tt, extracted (E6) | pretrim tt, schematic (H2) |
|---|---|---|
| duty error before trim (%) | 0.418 | 0.405 |
| CPU time (s) | 174 | 157 |

What moved against the schematic: with n1 and n2 at 0.74 and 0.76 pF of wiring, 0.32 pF of
it across each stack device, against 30 fF estimated to VSS, the stack shares its voltage
differently on the edges. MN2 takes less (0.11-0.12 V less on the first edge after the idle
high, up to 0.44 V less on run 1's edges) and MN1 more (up to 0.29 V more; at ff_cold 3.24
against 2.98 V, now the stack's largest in run 1); MN3 is within 25 mV, and the worst devices
of the bench are where they were: outside the stack at tt and ff_cold, MN3 at sf_cold. n2 sits
about 29 mV lower in the idle high. The duty error before trim at tt rises by 0.013 points. The
stage bench costs 32% more CPU at tt, 42% more at sf_cold and 44% more at ff_cold; pretrim 11%
more. Runs E1-E3 were E4-E6 with the 63 body nets still in the netlist (before the mend): the
same figures within 2 mV and 0.001 points, and 229, 198 and 174 s of CPU (stage sf_cold, stage
tt, pretrim tt). The extracted block has been run in no
other bench, and the stage bench at no other corner, yet.

Operating points: every run here converged by dynamic gmin stepping, none through the
transient fallback. Before XRM and the body-net mend, scratch run G3 (sf_cold) had the drawn
block's idle-high operating point fall back to ngspice's 10 us transient, which gave MN3 4.131 V
on the first edge against 3.667 V from a 100 us held idle (G4); doc/failures.md, entries 91
and 92.
