# bsd_nswitch layout

layout/bsd_nswitch.py draws the block from the kit's PCells (nmosHV, pmosHV, rhigh, cmim, one
klayout -zz -r call) and places and wires them itself; `make layout` writes
build/gds/bsd_nswitch.gds and `make layout-png` the picture below. Coordinates are the block's
own, in um. Runs named here: scratch DRC runs D1-D3 (the kit's run_drc.py, one thread, no
density), signoff runs L1 and L2 (this worktree; L2 on the final drawing, with the stack's
ring) and S1, S2 and M1 (scratch copies), scratch signoff sim runs G1-G5 (stage bench).

![bsd_nswitch layout](bsd_nswitch_layout.png)

## Floorplan

410 x 88 um, 36080 um2 (signoff figure bsd_nswitch.area_um2, run L2); the five MIM units take
70% of it.

| x (um) | what |
|---|---|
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
beside the device; the resistor row has a tie under it.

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

| check | result | run |
|---|---|---|
| DRC, the kit's KLayout deck, one thread | no violation (20 s) | L2; also D7 with the deck's run_drc.py |
| LVS | fails: "the schematic holds ideal elements, which can't be drawn: cw_a1, cw_a2, cw_a3, cw_gn, cw_n1 and 5 more" | L2 |
| LVS with the ten cw_* lines taken out of the schematic | passes; netgen: "Circuits match uniquely", 25 devices and 15 nets after merging | S2 (scratch copy) |
| ron_n, extracted layout | tt 5.03, ss_hot 6.87, sf_cold 4.43, ff_cold 3.78, fs_hot 6.18 ohm (at most 12) | L2 |

Extracted netlist (Magic, build/extracted/bsd_nswitch.spice, run L2): 264 devices, 207 of them
MOS fingers (168 in the stack), 51 rhigh units and 6 MIM; 594 capacitors, 2043 fF of wiring.
Magic leaves each rhigh body as a net of its own with only its capacitance (about 1 fF to VSS),
which signoff ties off with 1e15 ohm: 51 such nets.

Merged fingers: `make merged` runs tools/merge_fingers.py on Magic's netlist, one device for
each model, gate, body, length and drain-source pair, w and junction areas and perimeters
summed, ng counted: 207 fingers into 14 devices, the capacitors unchanged. As the project's
own netlist (`extracted =` in a scratch copy of nswitch.toml, run M1) it passes LVS and pex and
gives the same ron_n to the sixth digit at all five corners. In the stage bench at sf_cold
(scratch runs, schematic bias and p-switch) the merged netlist took about 12 minutes for the
two runs, the per-finger one over 30 (stopped at signoff's limit), the schematic 8.

Wiring capacitance against the schematic's estimates (total on the net, run L2):

| net | estimate (fF) | extracted (fF) | mostly to |
|---|---|---|---|
| a1 | 5 | 17 | |
| a2 | 10 | 41 | |
| a3 | 20 | 82 | |
| gn | 60 | 214 | VSS 157 (gate bar over the stack's ties, bus to the buffer) |
| n1 | 30 | 736 | VSS 334, n2 317: the column straps side by side across MN1 and MN2 |
| n2 | 30 | 758 | OUT 318, n1 317: the same across MN2 and MN3 |
| g3 | 20 | 331 | VSS 203, OUT 77: the TopMetal1 rail and riser, the Metal5 bar over the stack |
| r2 | 4 | 16 | |
| t | 4 | 6 | |
| m | 2 | 5 | |

The drain-to-source wiring of each stack device (about 320 fF) comes from stacking Metal2 and
Metal3 over every column for the current; it lies across the device, in parallel with its own
drain-source capacitance.

## Stage bench at sf_cold, drawn against schematic

Scratch copies of the project with the drawn n-switch in driver.toml (`layout`, `parasitics =
"c"`, the cw_* lines removed); bias network and p-switch as schematics; worst sg13_hv device
over both runs (tools/stress.py).

| n-switch | start | steady_max_v | peak_max_v | MN3 drain-source, first edge after idle high | swing_pct | run |
|---|---|---|---|---|---|---|
| schematic (with cw_*) | operating point | 3.173 (bsd_bias XMPOC) | 3.691 (p-side XMP2) | 3.673 V | 96.13 | G1 |
| drawn, one transistor a finger | operating point | - | - | - | - | G2: over 30 minutes, stopped by signoff |
| drawn, fingers merged | operating point failed, ngspice's transient fallback | 3.496 (MN3) | 4.131 (MN3) | 4.131 V | 96.13 | G3 |
| schematic (with cw_*) | 100 us held idle (optran, as the stress bench) | 3.173 | 3.691 | 3.673 V | 96.13 | G5 |
| drawn, fingers merged | 100 us held idle (optran) | 3.173 (bsd_bias XMPOC) | 3.691 (p-side XMP2) | 3.667 V | 96.13 | G4 |

With the drawn n-switch the second run's operating point (idle high) fails: ngspice reports a
singular matrix at the R1/R2 unit junctions, then dynamic and true gmin stepping and source
stepping fail, and its 10 us transient fallback leaves g3 at 6.47 V and n2 at 5.21 V against
6.64 and 5.63 V (doc/failures.md). From a 100 us held idle the drawn block's figures equal the
schematic's: the worst devices are outside the n-switch, MN3's first-edge peak is 3.667 V.
A DC operating point of the block alone, OUT held at 8.2 V (scratch deck, sf_cold models),
gives g3, n2, n1, t, r2 and m within 4 mV of the schematic's.
