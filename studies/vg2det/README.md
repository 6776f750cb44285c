# frast_vg2det: the Vg2 generator, schematic level

The Vg2 generator of the 2×VDD output buffer paper (Section II-D 2), Fig. 6: a
VDDIO detector), designed for this project's driving stage (frast_drvstage), not
the paper's. Schematic level, before any layout; the cell is not in frast/cells.

| file | what |
|---|---|
| `frast_vg2det.cdl` | the candidate, hand-written in the project's CDL style; its header says how it works and why each part is there |
| `study.py` | writes and runs every deck (the kit's models, the held-state bench's step control, the stage's kpex netlist driven as frast/signoff/held.py drives it) and writes `table.md` |
| `table.md` | every figure below, each with where it came from |

Run (from the repo root; about 10 minutes on 6 cores, one ngspice a core, one
thread each; the decks, logs and `summary.json` go to the run folder):

    nice -n 19 taskset -c 2-7 python3 studies/vg2det/study.py \
        --stage <a CI clone's build/frast_drvstage/pex/frast_drvstage_pex.spice> --run <run folder>
    python3 studies/vg2det/study.py --stage x --run <run folder> --table-only   # table.md again

The stage's netlist is the CI clone's kpex extraction of the stage at this
branch's base commit (2217398); the study reads it, it does not build it.

## The decision: VG2 = max(0, VDDIO - VDD), in both modes, with no switch

Tracking VDDIO - VDD within 0.1 V is reached in the 2 x VDD band by a sound
circuit, and it is the only choice of the three that keeps the stage's stress
rule at power-up; the paper's VG2 = VDD buys nothing at VDDIO 2.64 V. The
target the spec should state is max(0, VDDIO - VDD) within 0.1 V, which is what
the stage's benches already assume (cell.py `levels()` at the two modes,
`power_up()` in between). The reasons, all measured (table.md):

1. **A switch between the bands overstresses the stage at power-up.** Inside
   the band VG2 would still be 0, and the stage's IOVDD-to-VG2 pairs (MD1P,
   MBP, MD1N) see VDDIO: with an ideal VG2 = 0, MD1P_a's gate-drain is 1.525,
   1.774 and 2.023 V at VDDIO 1.5, 1.75 and 2.0 V; with VG2 = VDDIO - VDD
   1.233 V at each. A VG2 that is 0 at VDDIO 1.32 V must leave 0 with a slope
   of at least one right there. So "the VDDIO band where it switches" can only
   be the knee at VDDIO = VDD, inside the top of the 1 x VDD band; the issue's
   rule that the band not overlap [1.08, 1.32] V cannot be met together with
   the stress rule. This is not met, and the study does not pretend it is.
2. **VG2 = 0 at VDDIO 1.32 V overstresses the stage too**: MD1P_a GD 1.347 V
   (ideal VG2 = 0); with VG2 = 0.12 V (the law) 1.231 V. So the 1 x VDD
   target of 0 is itself not stress-clean at the band's top.
3. **At VDDIO 2.64 V (VDD 1.2 V) the stage is over the limit whatever VG2 is**:
   MHN_T1's gate-source (PAD - VDD) is 1.500-1.505 V with any VG2. VG2 = VDD
   (the paper's) makes it 1.515 V (MP2_b GS; MBP, MD1N, MD1P and MP2 of every
   path over) and puts VDDIO - VDD = 1.44 V DC across MP1's, MBP's and MD1P's
   gate oxide; VG2 = VDDIO - VDD gives 1.500 V (MHN_T1; MHP_T1, MN2 and MP2
   also over); VDDIO / 2 = 1.32 V 1.505 V (MHN_T1). The paper's level would also be
   0.24 V off VDDIO - VDD at 2.16 and 2.64 V.

What tracking costs, against the paper's two switches onto the VDD rail: a
regulator (about 45 uA from IOVDD, 5.5 uA from VDD) and 18 pF of decoupling,
since VG2 is not a supply rail and the stage moves up to 1.3 pC on it each edge.

## The candidate

A current-comparison regulator (frast_vg2det.cdl): MS (pMOS, gate VG2, source
IOVDD) is held at the current of MR (pMOS, gate IOVSS, source VDD), so IOVDD -
VG2 = VDD; the excess of MS's current is mirrored 100 x into VG2 (MPU), a
constant 5 x MR's current pulls VG2 down (MNK, cascoded by MNKC). 15 MOS (one
of them the decoupling MCDEC), one MIM, three isolated p-wells:

| device | size (w total / l, um) | role |
|---|---|---|
| MR, MS | 0.5 / 4, 0.48 / 4 | the reference and the sense (MS 4 % narrower: takes back the copies' error) |
| MNB, MNJ | 4 / 1 | the diodes under MR and MS (the same drain-source on both) |
| MNB2, MNBC, MNBC2, MPD1, MPD2 | 4 / 1, 0.5 / 0.5, 0.5 / 0.5, 8 / 1, 8 / 1 | MR's current into the IOVDD..VG2 domain (MNBC by VDD, MNBC2 by VG2, in parallel) |
| MNJ2, MPU0, MPU | 4 / 1, 0.3 / 0.13, 30 / 0.13 | MS's excess at U, x 100 into VG2 |
| MNK, MNKC | 20 / 1 each | the constant sink (5 x MR's current, which is 3 to 5.5 uA over the corners), cascoded |
| MCDEC | 90 / 10 (pMOS, gate VG2, rest IOVDD) | about 11 pF to IOVDD |
| CDECS | 70 x 70 MIM | 7.35 pF to IOVSS (no gate oxide: VG2 reaches 1.44 V) |
| DNC, DJ, DKC | isolbox | p-wells on NC (MNBC, MNBC2), VG2 (MNJ, MNJ2), KC (MNKC) |

## The figures (worst over 5 corners x -40 / 27 / 125 C unless said)

1. **Levels** (operating points, VDD 1.2 V, the generator alone and with the
   stage in PU, PD, Z0, Z1): VG2 - (VDDIO - VDD) is +0.022 V at 2.16 V (mos_sf
   125 C), -0.030 V at 2.4 V (mos_fs 27 C, PD), -0.058 V at 2.64 V (mos_fs
   -40 C, PD): within 0.1 V. In the 1 x VDD band VG2 is at most 0.043 V at
   1.08 V and 0.077 V at 1.2 V (mos_ff 125 C); at 1.32 V it is 0.122-0.165 V:
   against 0 that **fails** by up to 0.065 V (mos_ff 125 C), against
   the law (0.12 V) it is +0.045 V.
2. **Switching**: no switch. Swept slowly (0 -> 2.64 -> 0 V, 5000 steps each
   way), VG2 rises past 0.1 V at VDDIO 1.243-1.296 V (bench and ngspice .meas
   agree to 1 mV), the same up and down (at most 2.8 mV apart), and is within
   0.1 V of VDDIO - VDD from 1.157 V up; it never leaves the law by more than
   0.074 V over the sweep. Inside the band VG2 is the stage's power-up
   assumption.
3. **Static current** of the generator: from IOVDD 44.6 uA at 2.64 V, 44.1 at
   2.4 V (mos_ff -40 C), 21.9 at 1.2 V, 30.6 at 1.32 V; from VDD 5.5 uA. With the
   stage in PD or Z0 it also supplies the stage's DC load on VG2 (the GP3
   leakers MLP, up to 40 uA at 2.64 V): 85 uA from IOVDD there.
4. **Stress and forward bias** of the generator: worst pair 1.291 V at the DC
   points (MNBC and MNBC2 D-S, VDDIO 2.64 V, mos_sf 125 C), 1.244 V at power-up
   with VDD first (MS G-S, 10 ns ramp, mos_ss -40 C), 1.267 V in the load runs
   (MS G-S); worst junction 0.135 V (KC's p-well, VDD first, 10 ns). VDDIO first
   (reported: the pad requires VDD first): with VDD at 0 MR carries nothing and
   VG2 follows VDDIO up to 2.18 V; MNBC GD 2.35 V, MNKC GD 2.17 V, MNB2 DS
   2.05 V, MNK DS 1.42 V are over. The stage's own worst pair in that order is
   then 1.40 V (its report has 2.40 V with VG2 at 0).
   Power-up with VDD first: over the 10 us ramp VG2 stays within 0.079 V of
   the law; over the 10 ns ramp (faster than the regulator) VG2 moves with its
   decoupling's ratio, up to 1.257 V at the ramp's end (0.56 V off the law
   during it), no pair over 1.244 V. The runs with the stage attached stop
   where the stage's own power-up stops (its p-wells, UNMET.md), before VDDIO
   moves; the generator's figures there come from the runs with the stage's
   VG2 load lumped, which reach their end.
5. **Load and recovery** (the stage at 5.25 pF, mos_tt and mos_ss 27 C, both
   modes, every held-state transition and the data pattern's first run, 400 ns
   after the last event): VG2 moves +70 / -58 mV at 2.4 V and +60 / -36 mV at
   1.2 V; back within 20 mV in 60 ns after a rise (MNK's constant sink), 18 ns
   after a fall (MPU) at 2.4 V, 131 ns after a rise at 1.2 V (mos_ss). The
   stage's worst pair in the transitions is the same as with an ideal VG2
   (1.288 V); in the pattern at mos_ss its MP3_a D-S is 1.322 V against 1.297 V
   (an open UNMET row of the stage: 1.353 V at -40 C with an ideal VG2).
   **The decoupling chosen**: 18.5 pF (MCDEC + CDECS). At half of it the fall
   at 2.4 V takes VG2 104 mV down and the stage's MD1P G-S (IOVDD - VG2) to
   1.314 V, 6 mV from the limit; at three quarters 1.283 V; as chosen
   1.267 V. Its two halves are near equal so that the 10 ns VDDIO ramp leaves
   VG2 near VDDIO / 2. With an ideal VG2 the edges move +1.33 / -1.23 pC at
   2.4 V (4.3 mA peak) and +1.28 / -0.73 pC at 1.2 V.

The worst generator pair and junction of each transient group and the stage's
MP3_a D-S above were measured again by ngspice's own .meas on the same decks:
equal to 0.1 mV.

## What is doubtful, what is not done

- **The level test and the band rule as the issue states them are not met**
  (the 1.32 V point against 0, the knee inside the 1 x VDD band): items 1 and
  2 above say why no circuit meets them and the stress rule together. The
  spec's target and the issue's band check would have to become max(0, VDDIO -
  VDD) within 0.1 V over the whole VDDIO range; the deliverable's text
  ("Vg2 at 0 ... and at VDD for VDDIO = 2 x VDD", deliverables.toml) says the
  paper's levels. Those are the mission's to change, not this study's.
- **Area**: CDECS is a 70 x 70 um MIM (4900 um2); the pad slot's Metal5 and
  TopMetal1 are the ring's rails, so it would have to be built on the IOVSS
  rail's Metal5 as its bottom plate (kit-notes: such a MIM is DRC-clean), about
  all of the IOVSS rails' area; MCDEC is 900 um2 of gate. The stage's GP3 hold
  MIMs (CGP3, CGP3X) on VG2 are half of the 2.4 V kick: re-tied to IOVSS they
  would move +0.69 / -0.59 pC instead of +1.33 / -1.23 (the 1.2 V rise stays
  1.28 pC), a what-if on the extracted netlist for the stage's designer.
- VDDIO first overstresses the generator's crossing devices (above): a guard
  that holds VG2 near VDDIO / 2 while VDD is absent is not designed.
- Corners only: no mismatch. MS against MR is the accuracy (a 1 % current
  mismatch is about 4 mV at their 0.8 V overdrive; both 4 um long); the
  copies' mismatch is not in the figures. No small-signal stability analysis:
  the loop is judged by its step responses to the stage's edges (no ringing
  past the recovery times above) and by the held states settling.
- The isolated p-wells' a and p are the study's, not a drawing's; CDECS at
  cap_typ only (cap_bcs, cap_wcs move the 10 ns ramp's ratio).
- The Vg1 generator is ideal here (each IN1 = VG2 + (VDDIO - VG2) x its logic
  level): frast_vg1ls's own current into VG2 is not in the load.
- The 1 x VDD mode's recovery after a rise (up to 131 ns) is MNK's constant
  sink at a few 10 mV; a larger MNK costs static current in both modes.
