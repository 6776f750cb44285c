# vgstage: the driving stage with its Vg2 and Vg1 generators, benched as one cell (issue 17, item 5)

Not built on main. `composed.patch` beside this file is the work, as a diff
against the commit that added it (`git apply studies/vgstage/composed.patch`
from the repo root); it was developed on a branch that a session's stop
does not keep. What it adds, what was run, what was found and what is left
are below. Paper: 2×VDD output buffer paper, Section II-D (the Vg2
generator, 2), Fig. 6; the Vg1 generator, 3), Fig. 7; the driving stage,
Fig. 5).

## What the patch adds

- **An assembly benched as one cell** (`frast.flow.Composed`): an assembly
  whose `assembly.py` names `HELD` runs every stage of a cell that reads no
  layout of its own (model-following bench and its independent deck, the
  held-state benches its module asks for, power-up, levels, order, stress,
  figures, independent re-measure, record keys, unmet check) on its cells'
  extracted netlists wired by its hand-written schematic
  (`frast.signoff.pex.compose`: each cell's ports on the schematic's nets,
  inner nets and elements tagged `<net>_<instance>` as
  `cells.flat_netlist` names them; kpex's extra ports, the labelled inner
  nets, tagged too). `cells.module`/`folder` resolve such an assembly;
  `tests/test_compose.py` plants netlists for each way it must refuse.
- **`frast/assemblies/vgstage/`**: frast_vg2det + frast_vg1ls +
  frast_drvstage; inputs the stage's with each IN1 asked for through the
  shifter's P; V09 an ideal bias; PAD at the stated load (5.25 pF);
  `LEVEL_PINS = VG2` against `spec.vg2_target` at every run's end (6 ns
  after the edge) and in every held state at the VDDIO tolerances; VG2's
  largest distance from its law after each edge reported (`KICKED`,
  figure `excursion VG2 <mode>V`, re-measured by the independent deck's
  `meas MAX` of |v - law|); its model the three cells' models wired as the
  schematic wires them; the stage's vector codes shared
  (`frast/cells/frast_drvstage/stage_codes.vh`: the stage's VEC and SKIP
  lines byte for byte the same).
- **Operating-point robustness**: a module's `SOLVER` line in every deck
  (`sim.deck_head`, `remeasure.deck`, `follow_deck`; no module of main but
  the detector's delay cells names one, and their decks only move the line);
  an operating-point hint (and the independent deck's start) that finds no
  point tried once more with a 10 GOhm shunt from every node
  (`sim.HINT_RSHUNT`, `remeasure.START_RSHUNT`; the hint alone, the run then
  finds its own point without it). No deck of a cell on main changes (the
  hint lines are added at run time, not in the keyed decks).

## What was run (`python3 -m frast.flow vgstage` on the patch over this commit's cells, 8 cores shared)

- **Model-following bench, post-layout** (the three cells' kpex netlists
  composed): PAD follows the model at every vector, mos_tt and mos_ss, both
  VDDIO modes (15 vectors each; 4 runs).
- **Held-state bench** (every ordered pair of the six held states, 30 PVT
  points, 900 runs in 180 groups), with `SOLVER = ".option noopiter
  itl1=1000 gminsteps=100"`: **3 groups stop at t = 0**, ngspice finding
  no operating point ("Transient op failed, timestep too small", trouble
  at frast_vg2det's isolated p-well KC's tub diodes `xn19_g`):
  1.2V mos_fs -40C from PD1, 1.2V mos_ss -40C from PU, 2.4V mos_ss 27C
  from PU1. The levels sweep (360 held states): **13 of 360 stop** the
  same way (at 1.08, 1.32, 2.16 and 2.64 V, every corner but ff). The
  power-up runs (75) start. A run that cannot start fails the flow, so
  nothing past these was measured (stress, figures, re-measure, record).
- **Operating points, what each option did** (decks of the failing groups,
  run by hand): ngspice's default solved neither 2.64 V mos_ss 27 C PU1
  (needs itl1 >= 400) nor, in the order sweep's shuffled netlist at 2.4 V
  mos_tt 27 C from PU1, the true point: the direct Newton iteration from
  the hint's nodesets converged to **a false point, VG2 at -1.313 V with
  7.9e28 A from IOVDD** (the canonical order: VG2 1.19194 V); `noopiter`
  (straight to gmin stepping) finds 1.19194 V there; at 2.64 V mos_ss
  -40 C PU the point needed `gminsteps=100` too; then other points fail
  (above). A shunt of 1 TOhm from every node (`rshunt=1e12`) also started
  the runs tried, but changes the circuit. The hint without the isolated
  wells' diodes itself failed at 2.4 V mos_ff 27 C from PU1 (the retry
  with 10 GOhm finds it) and, in PU1, put PAD at 0.012 V where the stage
  pulls it to VDDIO: the hint is a poor start for the composed circuit.
- **VG2 in the 1 x VDD mode** (with the schematic-level study's vg1ls
  netlist in place of the drawn cell, and VG2 read at each vector's end of
  the model-following bench): 0.10 to 0.19 V after the stage pulls PAD
  up, against its law 0 and the 0.1 V tolerance: PAD's rise kicks VG2 up
  through GP3's hold MIMs and frast_vg2det's constant sink (MNK) pulls it
  back slowly (`studies/vg2det/`: 131 ns to within 20 mV at mos_ss). The
  level gate at 6 ns after an edge would miss in that mode.
- **The mission's fault in the assembly**: frast_vg2det's damaged copy
  (the only contact of MNBC2's VG2 gate removed, caught by the cell's LVS)
  extracted and composed in place of the cell: **PAD still follows the
  model** in all four model-following runs (2.4 V and 1.2 V, mos_tt and
  mos_ss); MNBC, gated by VDD in parallel, still carries the regulator's
  crossing. So the fault as drawn is not shown by PAD; a check on VG2's
  level or on stress in the VDDIO-first power-up would be needed.
- **Models**: frast_vg2det's model writes VG2 as 1 (present); the stage's
  and the shifters' models read VG2 at its bias as 0 (their `BIAS`). The
  patch's `vgstage.v` maps one to the other; changing frast_vg2det's model
  to 0 changes its decks (the outside driver's level in its held state),
  so its record must be made again (`make`).

## What is left

- A start that ngspice finds at every point of the composed circuit:
  every one of the 16 failing groups above must start, and the order sweep
  must agree, before any figure of the assembly means anything.
- Then `make` (`python3 -m frast.flow vgstage`) for its figures and record,
  UNMET rows for its misses (the stage's own stress and junction rows
  recur; VG2's level in the 1 x VDD mode; the power-up stops), CI's fixed
  list (about 1,000 CPU-s more, estimated: CI on 2 cores nears the hour).
