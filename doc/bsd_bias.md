# bsd_bias

Schematic runs of cells/bsd_bias.spice. The run is named where it was recorded; otherwise the
corner or the condition is given as recorded.

## Kit figures

- rhigh: 3.24 kohm per um of length at w = 0.5 um (DC run of the kit model, tt). The
  resistances beside the devices are this figure times the drawn length.

## VNB fallback

- The two 100 um pass PMOS (MPA1, MPA2) in series: about 250 ohm at tt.
- With one pass gated from VIO, VNB followed a falling VIO down to 1.25-2.0 V and MC saw
  4.1-4.9 V (doc/failures.md, **VNB followed a falling VIO down to 1.25 V, MC saw 4.9 V**).
- MPB with its source on the tap t2 dragged t2 down by 1 V while VIO fell; its source is now VNB.
- Without the 1 pF on gf (XCF2), MPA1's gate charge took gf from 1.9 to 0.2 V and VNB to 1.34 V
  with a falling VIO.
- 1 pF from VDDH on tn (a compensated tap) took tn to -0.5 to -0.9 V when VDDH fell; tn carries
  no capacitor.
- At 1.5 uA the tap lagged a 2 us VDDH ramp (gf behind 2.3 pF) and MC saw 5.1 V while VNB caught
  up; with MNS at 4 um, VNB lagged t2 by 0.5 V and MC saw 4.2 V (doc/failures.md, **With VDDH
  first, MC saw 5.1 V**). Now 4.5 uA and 40 um.
- A sink-only fallback let VNB fall to 1.2 V under the n-switch's 8 uA self-bias current
  (doc/failures.md, **Open: start-up stress 6.06 V**).

## VMID reference

- RT = 0.984 RB: VMID sits 0-60 mV above VDDH - VIO over the corners (doc/failures.md, **VMID
  8-40 mV under VDDH-VIO**).
- With the loop's current reference fed from branch A instead of branch C, the loop's currents
  spread 0.8-2.2 uA over the corners.
- With MDP's drain directly on MC2 (no RD), MC2 saw 3.6-4.4 V (doc/failures.md, **MC2
  drain-source 3.6-4.4 V**).

## VMID loop

- Slew: with 1 uA in the chain and 2 uA in the tail, VMID lagged a 2 us VDDH ramp and
  VDDH - VMID reached 3.95 V. With 3 and 6 uA node a slews at 1 V/us either way.
- Degeneration: with 120 k each side the margin was 51 deg at fs_hot (doc/failures.md, **Phase
  margin 51 deg at fs_hot**).
- Zero: without RZ the loop crossed at 90 kHz for 60 deg and VMID took 6 us to settle once
  switching started. With 1.5 pF and 600 k: 58 deg at fs_hot.
- Integrating capacitor split: with none on b to VSS, MPO's gate charge took b to -0.38 V; with
  3/4 on VDDH, a reached -0.31 V (doc/failures.md, **VDDH falling with VIO absent took the
  chain's bottom node to -0.38 V and VMID to -0.30 V**).
- MK at L 2 um left a loop offset (doc/failures.md, **Loop offset -35 to -60 mV**); L 6 um.
- Followers: with 10 um fingers or L = 0.5 um (DIBL at 3 V against the diodes' 1 V) the
  quiescent came out 2-3x the ratio (doc/failures.md, **Follower quiescent 35-74 uA instead of
  the designed 22 uA**).
- Cascode gates at 0.5 VMID: MA saw 3.53 V with VMID at 2/3 of 8.4 V (VIO absent); now 0.55 VMID.
- Decoupling split: with all of it to VDDH, VMID fell to -0.8 V when VDDH fell with VIO absent;
  at 2/3 exactly it still reached -0.30 V at fs_hot. Now 0.63 to VDDH.

## Ramp boost

On a 2 us VIO-first VDDH ramp VMID lagged: early in the ramp VMID sits above VDDH - VIO and the
loop sinks, and the integrating node a then slews at about 1.5 V/us (MT2's 3 uA into about
2 pF) against 4.2 V/us of VDDH. VDDH - VMID reached 3.77 V (tt) and 4.03 V (sf_cold) at the end
of the ramp (bias bench, pside_ramp_max_v).

- Tried: a lag detector, MTB's gate on an RC from VDDH (400 k, 1 pF). With a 1/2 um device
  VMID overshot to 0.765 of VDDH (sf_cold), with 0.3/8 um the peak fell to 3.28 V there but
  stayed at 3.90 V at ff_cold and 3.83 V at fs_hot: the gate drive followed rhigh's corner and
  temperature and the PMOS threshold.
- Kept: C_R (0.5 pF) from VSS charged through a PMOS diode MDR from VDDH, mirrored 1:1 by MTB
  onto a: a pull-up of C_R dVDDH/dt (2.1 uA at 4.2 V/us) only while VDDH rises, off while it
  is steady or falls.

| figure (bias bench) | tt | ss_hot | sf_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| pside_ramp_max_v, before | 3.774 | | 4.034 | | |
| pside_ramp_max_v, with the boost | 3.250 | 3.091 | 3.135 | 3.408 | 3.286 |
| vmid_share_ramp_max, with the boost | 0.622 | 0.624 | 0.638 | 0.618 | 0.632 |
| iq_ua, with the boost | 43.1 | 36.0 | 31.7 | 56.5 | 64.7 |

With the boost the ramp's peak is the settled VDDH - VMID (within 0.15 V at fs_hot), and VMID
does not overshoot its settled share of VDDH.

## Open

- Quiescent 64.7 uA at fs_hot against the 60 uA budget (bias bench iq_ua).

## Faster loop, tried and not taken

Scratch runs on a copy of commit 61b7d3a (bias, bias_loop, stage at the five corners; stress at
tt, ss_hot, sf_cold; startup at ff_cold and sf_cold; schematic). Sizes: RB2 (branch C) and RD in
rppd, RD 960 k (0.6 RB2; in rhigh MC2 took 3.98 V at the ff_cold start-up); RSA/RSB 200 k rhigh
to 64 k rppd (at 10-16 k node a fell to -0.47 V with VDDH falling and VIO absent); RZ1/RZ2
450 k rhigh to 324 k rppd (in rhigh the margin at fs_hot fell to 40-44 deg); CC1/CC2 1.33/0.67
to 1.07/0.53 pF; chain DN/DP 8 to 7 fingers; ramp-boost mirror MTB 1:1 to 1:2.

| | tt | ss_hot | sf_cold | ff_cold | fs_hot |
|---|---|---|---|---|---|
| VMID within 5 mV after the first edge, stage bench, idle low/high (us) | 2.1 / 2.4 | 2.8 / 3.0 | 2.4 / 2.7 | 1.5 / 1.8 | 1.8 / 2.0 |
| pm_deg (before) | 51.7 (72.0) | 50.0 (68.4) | 55.0 (78.5) | 52.6 (74.1) | 47.5 (63.8) |
| bias iq_ua (before) | 45.8 (43.1) | 37.8 (36.0) | 39.8 (31.7) | 57.3 (56.5) | 55.7 (64.7) |

Before, VMID took 3.3-8.3 us. The slowest corner's settling traded against the least margin
along one line over the sizes swept (2.2 us at 44.4 deg, 2.4 at 45.6, 2.7 at 47.5, 3.0 at 50.4):
VMID's 484 pF on the followers' 0.7-0.8 mS puts a pole at 210-260 kHz. Stress rows held at the
three corners run (steady/peak 3.314/3.467 V tt, 3.180/3.312 V ss_hot, 3.193/3.676 V sf_cold);
startup_stress rose to 3.875 V at ff_cold (25 mV under the limit) and 3.781 V at sf_cold. Cut
short, those stress runs' 8-period drift was at most 0.48 mV at 3.5 us, so this loop would allow
a 3.5 us stress bench. Not taken before a sign-off run: the start-up and phase margins left were
too thin to land without one (signoff/pending, bias-quiescent).
