# Frast

A cell library for the IHP SG13G2 open kit. Its first product is `frast_txpad`, a slew-compensated, mixed-voltage (VDDIO 1.2 V or 2.4 V) tri-state output pad built from 1.2 V core devices (`sg13_lv_nmos`/`sg13_lv_pmos`). The pad ports the architecture of "A 40-nm CMOS 2×VDD output buffer with slew-rate variation compensation and dynamic leakage reduction" (cited as the 2×VDD output buffer paper, with its section): dual N/P PVT variation detectors, a leakage-reduction circuit, code logic, a predriver, the Vg2 and Vg1 generators and a driving stage of three switched paths per side.

A cell counts only when it is clean in the kit's own DRC and LVS, works after extraction, abuts, and routes.

## The cells

| cell | what |
|---|---|
| `frast_drvstage` | the driving stage: its three weighted paths (`frast_drvslice`, `frast_drvslice_b`, `frast_drvslice_c`) and the `frast_casbias` trackers they share, abutted; its held-state bench is the stage's stress sign-off |
| `frast_drvslice`, `frast_drvslice_b`, `frast_drvslice_c` | paths a, b and c: a three-high pMOS and nMOS stack, each device's bulk its own source (two isolated p-wells, two NWells of their own), two bleeders, and the slew-limited last predriver stage of each side, at the path's strength (`frast/cells/frast_drvstage/paths.toml`) |
| `frast_casbias` | the PAD trackers: GN3 = max(VDD, PAD - Vtn) and GP3 = min(VG2, PAD + \|Vtp\|) for the stacks' top gates, with their MIM hold capacitors |
| `frast_ndly`, `frast_ndly2` | the N-PVT variation detector's N-Delay Cells 1 and 2: a high-skew inverter (a long, narrow nMOS stack against an always-on pMOS fight stack), its MIM (C_N1, C_N2), a comparator against VN and an output inverter |
| `frast_pdly`, `frast_pdly2` | the P-PVT variation detector's P-Delay Cells 1 and 2: the low-skew mirror (C_P1, C_P2), comparing against VP |
| `frast_pvtbias` | the detectors' bias: two diode-connected pMOS, each bulk on its own source, VREF = VDD/2 (one instance gives VN, one VP) |
| `frast_vg2det` | the Vg2 generator: VG2 = max(0, VDDIO - VDD) (spec `[vg2]`) by a current-comparison regulator, with its decoupling (MCDEC to IOVDD, CDECS on the iovss rail's Metal5), drawn in its band of the pad slot |
| `frast_vg1ls` | the Vg1 generator: three current-mode level shifters, Vg1a/b/c = VDDIO for Pa/Pb/Pc = 1 and VG2 for 0, with the keep-alive bias they share; Metal1 and Metal2 only (it sits under the pad slot's rails) |

The driving stage's three paths differ only in their strength (the paper's Section II-C weights them: path a always on, b and c added at the typical and slow corners), so they are three cells drawn by one drawing, `frast/cells/frast_drvstage/slice.py`, with the path as its parameter; each path's strength, in units of the first slice's stack, is in `frast/cells/frast_drvstage/paths.toml` (written by its derivation, `python3 -m frast.cells.frast_drvstage.derive`), drawn as 4 x strength / S fingers of S = 2 times the first slice's widths, so the three stacks are equally tall and share the frame's tracks (`frast/frame.py`).

The two delay cells of each detector differ only in their capacitor, so they are two cells drawn by one drawing with the capacitor as its parameter (`frast/assemblies/pvt/dly.py`; the cells' folders name which capacitor they carry). Two cells, not one cell with a parameter, because every sign-off step (DRC, LVS against a hand-written schematic, the array, LEF, kpex) works on a cell with one schematic.

## The Vg1 generator (`frast/cells/frast_vg1ls/`)

Paper: 2×VDD output buffer paper, Section II-D, 3) (Fig. 7). The circuit is `studies/vg1ls/vg1ls.cir` (its comments say why each device is there; `studies/vg1ls/table.md` its schematic-level figures), drawn as one cell of the three shifters and their shared bias: each output drives its slice's IN1 (MD1P + MD1N), so each path's last inverter is sized by the path's strength (paths.toml), and the rest is one drawing per band. Floor plan, bottom to top: the bias band, then bands c, b, a, each an IOVSS rail, the substrate nMOS, a row of the VDD NWell and the isolated p-wells (A1, A2 on VDD rings; E11, E21, E12, E22 and the path's VG2 well on IOVDD rings), the IOVDD pMOS and the IOVDD rail (`draw_cell.py`). It sits in the upper part of the pad slot (`slot_place`: its top on the slot's top edge, y 89 to 180), under the ring's iovdd, iovss, vss and vdd rails, so it has FEOL, Metal1 and Metal2 alone: every net is wired by a two-layer grid router (`route.py`, 0.5 um pitch, a node usable by a net only where its via pad keeps the spacing of both metals from every other net's shape and lands on, or keeps clear of, its own), deterministic, in an order it settles itself (a net that finds no way goes first the next time). Its pins are Metal2 squares: the inputs on the top edge (the core's side), the outputs and the biases VG2 and V09 on the bottom edge (towards the stage and the Vg2 generator), the supplies on their rails. The array netlist gives VG2 and V09 to each copy: abutment joins only the rails.

Its bench: `levels()` drives Px from 0 to VDD and holds VG2 at `spec.vg2_target` and V09 at VDD; `window()` wants a 1 from `swing.high` x VDDIO and a 0 within `levels.tolerance` of VG2's level (not 0 V); the held states are L, H, A (path a alone up) and BC, the levels sweep's `LEVEL_PINS` are the three outputs against `target()`, and `swing()` puts OUTPUT's 10/50/90 % points on its swing VG2..VDDIO (`held.swing_points`, and the independent deck's own `remeasure._swing`). Each output's load is its IN1's gate, computed from the slice's devices (`LOADS`: 1.5 fF per um of gate and 5 fF of wire), not measured from an extraction. Every output's edges are timed (`TIMED`: `held.pin_edges` finds each other output's edge and the input that makes it, `held.edge_times` times it; figures `delay|slew <pin> <edge> ...`, re-measured from the case's `edges`).

What `make` measured (`reports/frast_vg1ls.md`, `figures.json` here): every level within 0.000 V of its target (VG2's level or VDDIO) in every held state, both modes and their tolerances, every corner and temperature; every output's 50 % delay 0.65 to 1.04 ns and 10-90 % slew 73 to 158 ps (Vg1b's the slowest: the most load per um of its last inverter, the 5 fF of wire on the smallest) over every edge at mos_tt and mos_ss, 27 C, both modes; the largest terminal pair 1.319 V (MB2Pb D-S, 1.2 V mode, mos_ss, -40 C, A>BC) and the largest forward bias 0.293 V (the E wells into their rings at power-up with VDD first, 10 ns). One power-up run (VDD first, 10 ns, mos_ss, 125 C) stops in ngspice at 9.47 ns: an UNMET.md row. Reported, not gated: with VDDIO first, a pull-up's D-S reaches 2.4 V (MB2Pb: VG2 is 0 V while VDD is, and the output sits at VG2 under a pull-up at VDDIO) and MNM2's drain 0.32 V of forward bias; at the VDDIO tolerances (1.08, 1.32, 2.16, 2.64 V) the flow holds each state (no edge), where the worst pair is 1.283 V (2.64 V) and 1.2 V (1.32 V). The study's edges at VDDIO 1.32 V (`studies/vg1ls/table.md`: 1.373 V on MB2Nb, schematic level, the stage as the load) are not re-run after layout by any sweep of the flow: the tolerance sweep (`HELD_LOADS`) runs edges at the upper mode only.

## Assemblies: cells signed off together

An assembly is a folder like a cell's, `frast/assemblies/<name>/`, and the flow runs it like a cell (`frast.flow.Assembly`): its `assembly.py` declares
- `CELLS`: the cells whose extracted netlists it simulates (each through its cell's own pex stage);
- `STEPS`: its own steps in order, each a function of the Assembly object, run once and timed like a cell's stages;
- `figures()` and `target()`: what it measures and what each figure must be, for the one unmet check (`frast.unmet.check`, the same checker as a cell's rows);
- `failures()`, `REPORT` (its report module) and `RECOMMIT` (what `--recommit` copies back into its folder).

The next assemblies (the stage with its Vg1/Vg2 cells, the predriver chain, the pad) are new folders; the first of them is a patch in `studies/vgstage/` (not applied: ngspice finds no operating point of the composed circuit at some points; its README says what was run and found). `frast.assemblies.names()` lists them; `python3 -m frast.flow pvt` signs one off alone.

## The PVT detectors (`frast/assemblies/pvt/`)

Paper: 2×VDD output buffer paper, Section II-A, Fig. 2, equations (1)-(8), Table I. The assembly of `frast_pvtbias` (twice: VN, VP) and the four delay cells; its steps are the derivation, the bench, the bench on shuffled netlists (order; its verdict is a figure of the one unmet list), the independent re-measure, its figures (`figures.json` here: each point's codes, crossings, switching points and currents), the damaged reference and the keys of its sweeps (`record.json` here). `make` runs the bench at all 20 points; CI holds every deck to the record and simulates the nominal temperature's five corners from the clock low, each re-measured on its own waveforms and re-simulated with the kit's flip-flops (`fixed_points()`).

| file | what |
|---|---|
| `derive.py` | `python3 -m frast.assemblies.pvt.derive`: measures the skewed inverters' currents (ngspice, every MOS corner and temperature), evaluates the paper's (4) and (8) (empty for this kit: it needs a 2x spread between corners) and the crossing criterion (4'), (8') the comparators apply, chooses C_N1, C_N2, C_P1, C_P2 with their margins at cap_cmim's own corners, and writes `caps.toml` and `derivation.md` |
| `caps.toml` | the chosen MIM sizes: the delay cells draw them, their schematics state them, CI regenerates the file and compares |
| `table1.toml` | Table I reconstructed from the text: corner to NS NF PS PF |
| `bench.py` | the dual detector on kpex-extracted cells at 100 kHz, the kit's two delay gates on the clock (instances from its own netlist) and ideal flip-flops (XSPICE adc_bridge, d_dff, dac_bridge; NS is Q_N, NF Q, PS Q, PF Q_N) at its step `detector.bench_step`: every corner and temperature, the code on three consecutive periods; its clocking and idle currents are the detector's without its flip-flops |
| `remeasure.py` | the independent deck: the codes, crossings, switching points and clocking current by ngspice's `.meas`, over every bench run's own waveforms (its raw file: the same netlist with the same settings gives the same waveforms), and the circuit written anew and simulated at every corner of the nominal temperature with the kit's flip-flops (sg13g2_dfrbp_1 and its inverter, at `detector.step`), which must capture the bench's codes; they sit on a supply of their own (VFF), so its VDD current is the bench's circuit's and VFF's is the flip-flops' share, reported apart; the idle current from its own operating point |
| `assembly.py`, `report.py` | the declaration (cells, steps, figures and targets of its UNMET rows) and `reports/pvt_detector.md` |
| `dly.py`, `dly_vectors.vh` | the drawing and the vector source the four delay cells share |

`make` runs it beside the cells (`python3 -m frast.flow pvt` alone) and writes its `figures.json` and `record.json`; `--recommit` also copies a regenerated `caps.toml` and `derivation.md` into `frast/assemblies/pvt/`.

Why three high, why trackers and a slow turn-on: `studies/drvstage/` (the study script, its table and the chosen schematic; `python3 studies/drvstage/study.py`, about 11 minutes on 6 cores (it uses the cores `nproc` counts), `--quick` for a 27 C subset). `studies/drvstage/baseline_2high.json` keeps the post-layout figures of the two-high slice it replaced, which the stage's report compares against.

## The driving stage at a board's load (`frast/cells/frast_drvstage/`)

The stage drives the spec's stated load: 5 pF on the board and the pad's own 0.25 pF (`load.stated`, `load.pad_own`; the kit's sg13g2_IOPadTriOut16mA states 0.241 pF on its PAD pin). Its paths are weighted (2×VDD output buffer paper, Section II-C): path a is always on, the detectors' typical code adds b, the slow code adds c; the pull-down side follows the N detector (NS, NF), the pull-up side the P detector (PS, PF).

| file | what |
|---|---|
| `derive.py` | `python3 -m frast.cells.frast_drvstage.derive`: ngspice measures one path's current (today's first slice, strength 1) at every corner, temperature and VDDIO mode, both sides; it chooses integer strengths a, b, c whose drive, with each corner's code, is flattest over the five corners (both sides, both modes: one slice holds both stacks), scales a + b so that the typical corner's edges with its code are 15 % faster than the reference pad's at the stated load (its Liberty, `frast/kitpad.py`; the margin is for the layout's parasitics), grows the hold MIMs on GN3 and GP3 with the paths, and predicts every edge with the code and with every path on; it writes `paths.toml` and `derivation.md`. The flow's `derivation` stage runs it anew and holds the result to the committed files |
| `paths.toml`, `derivation.md` | a, b, c = 17, 2, 4; four frast_casbias (`casbias`) and hold MIMs x 8 of one frast_casbias's (`mim`); the unit currents, the predictions, the spreads, the rates |
| `slice.py` | the drawing the three paths share (`frast_drvslice` is path a, `frast_drvslice_b`, `frast_drvslice_c`): 4 x strength / 2 fingers of twice the first slice's widths, and the last predriver stages at strength x the first slice's |
| `mims.py` | the rest of the hold capacitance on GN3 and GP3 (CGN3X, CGP3X), cap_cmim over the slices in the stage's own cell |

The trackers: the derivation's hold MIMs keep GN3 still while PAD falls fast, and post-layout one frast_casbias's MHN drained them too slowly (GN3 1.40 V above PAD, across gate oxides); four in parallel keep every oxide within the limit (`studies/trackers/`: the extracted stage with the trackers' devices multiplied). The stage is then 113.8 um wide, wider than the pad slot; the floor plan's gates say by how much, and the stage's Metal3 tracks, frast_casbias's Metal4 lanes and the MIMs lie under the slot's rails. Both are UNMET.md rows; the stage will need its tracks on Metal2 and a second row of cells (or taller paths) before the pad is assembled.
| `cell.py` | the stage: placements, held states, the loads of its held-state bench (`HELD_LOADS`), its data `PATTERN`, the codes (`CODES`, `code_of`, `code_states`), the data rate's toggle and its search (`TOGGLE_BITS`, `RATE_BOUNDS`, `RATE_STEPS`), how its inputs follow the supplies at power-up (`power_up`), its gates (`gates`) and its place in the pad slot (`slot_place`) |

Its sign-off adds to every cell's: the held-state bench at both loads and the data pattern at the spec's rate (`rate.bits_per_s`) from every held state (`PATTERN`: every ordered triple of the four drive states PU, PD, PU1, PD1, a state repeated included, so every ordered pair too, in the shortest sequence that holds them, a de Bruijn sequence of order 3 derived from the held states, 66 bits run as 8 runs of 10 bits overlapping by two; every pair alone found less than the ten-bit pattern before, `studies/pattern_order/`); the code bench (each corner's code and every path, at the stated load); the power-up bench (each supply first, ramps of 10 ns and 10 us; VDD first is the order the pad requires, `supply.power_up_first`: with VDDIO up and VDD at 0, V09 and GN3 sit at 0 and gate oxides see VDDIO, so the other order is reported with the protection it would need); the supply tolerances (reported); the data rate as a simulated toggle (below); and the gates: at the typical corner with its code, the data rate the toggle reaches at least the spec's (`rate.bits_per_s`: its shortest bit time no longer than one over the rate) and each edge's slew within the reference pad's, the compensated spread over the corners no larger than the uncompensated, and nothing of the stage on Metal3 to TopMetal2 under the pad slot's rails (`frast/floorplan.py` reads the rails from the kit's sg13g2_io LEF). `reports/frast_drvstage.md` holds the tables: per corner and code, delay, slew, IOVDD peak current and energy beside the reference pad; the spreads; the data rate at mos_tt and mos_ss, with the code and with every path, bench and independent deck, beside the derivation's prediction; the floor plan against the slot; the reported scenarios.

The data rate is what the mission defines (spec `[rate]`: the highest toggle rate at which PAD goes 10 % to 90 % within half a bit), simulated on the extracted stage (`frast/signoff/rate.py`): at the stated load and the nominal temperature, at mos_tt and mos_ss, both VDDIO modes, with the corner's code and with every path on, a toggle of `TOGGLE_BITS` bits from PAD settled low (each change break before make from its bit's start) passes where every transition crosses 10 % and then 90 % of VDDIO (a fall 90 % then 10 %) within its bit, the two at most half a bit apart. The shortest passing bit time is bisected between `RATE_BOUNDS` (1024 and 3072 ps: the shorter must fail, the longer pass, else the search is an error) in `RATE_STEPS` = 12 halvings, a resolution of 0.5 ps; the figure (`toggle bit <VDDIO>V <corner> 27C 5.25pF code|all`, ps) names the run at it, which must pass, and the run 1 ps under it, which must fail. The independent deck (`frast/signoff/rate_deck.py`: the held-state re-measure's circuit and sources, `meas ... WHEN` crossings per bit and its verdict judged in ngspice) bisects alone and its bit time must agree with the bench's within the re-measure tolerance; at the bench's bit time it must pass, 1 ps under fail. At 2.4 V every rise of a toggle after the first is 11.5 to 14.9 ps slower than the first, from a settled state, so the toggle's rate is below the derivation's prediction (one over twice the slower settled edge's slew of the code bench), which the report keeps beside it; at 1.2 V the later rises are faster and the first, settled rise sets the rate, as the prediction has it. With 16 bits instead of 8 the slowest transition moves by at most 0.1 ps, less than half the search's step (`studies/toggle_bits/`).

## The Vg2 generator in the pad slot (`frast/cells/frast_vg2det/`)

Paper: 2×VDD output buffer paper, Section II-D 2), Fig. 6 (a VDDIO detector). The schematic-level study (`studies/vg2det/`) chose a current-comparison regulator that gives VG2 = max(0, VDDIO - VDD) in both modes with no switch between the VDDIO bands; `frast_vg2det.cdl` says how it works. The cell is drawn for its band of the 80 x 180 um pad slot (`frast/floorplan.py`, the kit's sg13g2_io LEF): the slot's full width, from y = 5 um to the iovdd rail at 66 um, over the two lower iovss rail bands and their gap (`slot_place`, `band()`). Under the rails it has FEOL, Metal1 and Metal2 only: four rows of devices, each sending its terminals down on Metal2 to Metal1 tracks in the channel below it, the tracks of one net joined on a Metal2 spine in the left margin, where the pins are (VG2, VDD, IOVDD, IOVSS on Metal2). CDECS is six cap_cmim (23.9 x 26.6 um, 3,814 um2, about 5.7 pF at cap_typ) over the devices: the bottom plate is the iovss rail's own Metal5 (labelled IOVSS), the top plate one TopMetal1 island (VG2) that keeps the rail's TopMetal1 at both slot edges; each plate comes down to its spine by a via stack in the gap above the upper iovss band (y 60-66), the only Metal3 and Metal4 of the cell. MCDEC (87.5/8 um, 700 um2 of gate) keeps the study's split between IOVDD and IOVSS, so a 10 ns VDDIO ramp still leaves VG2 near VDDIO / 2: post-layout, VDD first, VG2 is 1.191 to 1.297 V at the 10 ns ramp's end over the 15 corners and temperatures (the power-up sweep's decks run again with VG2 written out), and within 0.075 V of the law along the 10 us ramp. The floor plan allows a MIM's plates (Metal5, TopMetal1 within the MIM's footprint grown by MIM.c) under a rail that carries one of the MIM's own nets, reported as `floorplan MIM on rail bands`; everything else on Metal3 to TopMetal2 under a rail counts as before.

Its sign-off adds to every cell's: one held state (`on`, nothing switches) held at every PVT point in both modes; the levels sweep (`LEVEL_PINS`: VG2 against `target()` at each mode and its tolerances); the power-up bench (VDD first gated, VDDIO first reported; no input follows the supplies); and VG2's DC sweep (`DC_SWEEP`, `frast/signoff/dcsweep.py`): VDDIO over `spec.vg2_sweep()` by one ngspice `.dc` at each MOS corner and temperature, its largest distance from `spec.vg2_target` gated at `levels.tolerance`, the static current from IOVDD and VDD over each mode's band reported; every run re-measured by its own plain deck (`frast/signoff/dc_deck.py`: the law written anew as a behavioural source, `meas dc`). The mission's fault, VG2's only contact removed (MNBC2's gate runs on Metal1 to the VG2 spine on one contact), is the damage `contact`: LVS catches it.

## On a fresh machine

```sh
make          # build and sign off every cell, run every sweep; figures, records and reports/<cell>.md
make test     # the tests (CI): every cell built and signed off, every sweep's key checked, the fixed list re-simulated
```

Both commands install what they need first (`make setup`):
- the pip packages in `requirements.txt`;
- klayout-pex 0.6.12 in its own Python 3.12 venv (`.venv-kpex`).

The tools themselves (Magic, KLayout, ngspice, Icarus, Yosys, OpenROAD) are the machine's own. The kit is found at `$PDK_ROOT/ihp-sg13g2`; `PDK_ROOT` defaults to `/opt/pdk`. Without the kit, both commands stop and print `nokit <path>`. CI runs `.ci/run`, which calls `make test`, prints UNMET.md and each stage's time and adds them to `reports/ci-cost.md`.

`make` writes every sweep's figures and record into the cells' (and assemblies') folders, so review shows what changed; after a deliberate design change, `python3 -m frast.flow --recommit` also copies the regenerated LEF and a derivation's files there. `python3 -m frast.flow frast_drvstage` signs off one cell (`pvt` the detector assembly); `--help` (`-h`) prints the usage, the options and the known cells and assemblies and exits 0; an unknown cell or option stops with one line naming the known cells and assemblies (or the usage) and exit 2.

## Sweeps, records, and what CI simulates

A sweep is every deck one bench of a cell or an assembly runs: the stage's held-state bench (every ordered pair of held states at 30 PVT points and two loads, with its data pattern), its code bench, the data rate's toggle (`rate`: each point's bisection, its found bit time and 1 ps under), power-up, supply tolerances, the bench on a shuffled netlist (`order`), the independent re-measure of every figure and the data rate's independent deck (`rate_remeasure`); the PVT detector's bench at its 20 points, its shuffled run and its re-measure. A bench first plans its runs (`held.plan_held`, `plan_codes`, `plan_power_up`, `plan_tolerance`: each run's deck and case, written before anything runs), then simulates them. The data rate's bisection plans each run from the verdict before it, so its sweep's record keys the runs its figures name (at each found bit time and 1 ps under, bench and independent deck): those prove the rate, the bisection's other runs only lead to them.

- **Grouped runs.** The runs that share a start state, a PVT point and a netlist (so one operating point) run in one ngspice process (`sim.group_deck`: the circuit read once, then for each run its sources and load set with `alter`, its `tran`, its waveforms written, `destroy all`), and both loads share one operating-point hint (a load's value does not enter it). A run gives the same figures, bit for bit, in its group as alone (`tests/test_record.py`); a group costs about 0.56 of its runs alone.
- **Converged step control.** Every bench and independent deck runs `option trtol chgtol` and `tran <step> <end> 0 <tmax>` from the spec (`bench.tmax` 1 ns, `bench.trtol` 1, `bench.chgtol` 1e-17; the power-up's 10 us ramp at its own 5 ns unit). The convergence study `studies/step_control/` chose it: against a reference at a quarter of the step over six full PVT points at both loads with the pattern, every code run, the power-up and the tolerance runs, it is within 6.4 mV in stress and forward bias, 0.7 ps in delay, 2.3 ps in slew and 1 % in the IOVDD peak, all inside the spec's convergence tolerance (`tolerance.converge_*`), at 0.59 of the old fixed 10 ps step's CPU, which was 22.5 mV off. `tests/test_step_control.py` holds the spec's control to the study's choice (its `summary.json`) and its errors to that tolerance.
- **A run ngspice gives up on** ("Timestep too small") is never measured as if it had ended: a model-following run fails, a bench run keeps what it reached and says where it stopped in a figure of its own (`stop <scenario>`: the earliest stop, a miss until every run ends; its independent deck must stop at the same time). The power-up with VDD first and the 10 ns ramp stops at 14 of 15 points: ngspice 45's level-1 diode steps the kit's isolbox junction-capacitance charge at fc·php (`studies/powerup/`), an UNMET.md row.
- **Records.** Each sweep's key is a sha256 over its decks written without machine paths (the kit as `$KIT`, the build tree as `$BUILD`, a build file it includes by its content's hash), the simulator's version (`ngspice -v`) and the hash of every kit file the decks read (each `.lib` section followed through its includes, the OSDI module, the kit's cell netlists) (`frast/record.py`). `make` (`python3 -m frast.flow`) runs every sweep and writes each cell's `record.json` (every sweep's key, each deck's hash, the kit files' hashes, and the verdicts of what it ran that CI does not run again: each run's levels and settled start, the shuffled order, the independent deck's agreement, each data rate passing at its bit time and failing 1 ps under, the rate's independent deck agreeing with it) and its `figures.json`, which carries the record's key and names for each figure the run it came from and what the independent deck measures of it.
- **What CI does.** `make test` builds and signs off every cell and assembly from source in full (layout, DRC alone and abutted, LVS and array LVS against the hand-written schematics, extraction, the model-following benches at the typical and slow corners in both VDDIO modes with their independent decks, LEF, uniqueness, damages) and writes every sweep's decks anew without simulating them: a key that differs from the committed one fails, naming the first deck that differs and the command to run (`make`, then commit). On every landing it then re-simulates a fixed list, each run with its independent deck, each figure within the committed tolerance of the committed one: the run of every gated or reported worst figure (each stress and forward-bias maximum, each reported scenario's worst, each stop, the gates' slews and the spreads' slowest and fastest runs; the gated data rates, at mos_tt with the code in both VDDIO modes, as the toggle at the committed bit time, which must pass, and 1 ps under, which must fail, each with the bench and the independent deck: 8 toggle runs, not the 2 x 15 of each point's bisections), and the detector's five nominal-temperature points, whose independent re-simulations keep the kit's flip-flops. The damaged copies that re-ran a bench (the stage 20 % narrower, and its widths-unchanged control, a second clean build whose flat layout, schematic and record must equal the stage's) run that fixed list (the control's extraction and decks are the stage's, each simulated once). `make` runs every sweep: the data rate's 8 points each bisected by the bench and again by the independent deck (6 distinct toggles a side: at mos_ss the code is every path).
- **Why.** A sweep's figures depend only on its decks, the simulator and the kit files: with the same key they are the same numbers, so CI proves them by the key and spends its CPU where a new build could differ (every sign-off step, the worst runs, the independent decks) rather than on the 2,500-odd runs `make` simulates.

## One pool, and what a run costs

Every step of every cell and assembly starts at once, each in a thread of its own (`frast/steps.py`): a step runs once whoever asks for it first, and waits only on the steps it reads (the detector's bench on its cells' pex stages, never on their DRC). Every tool run (Magic, KLayout, kpex, ngspice, Icarus, Yosys) is one job of one pool of as many workers as the process may use cores, as `nproc` counts them (`runner.cores()`: `taskset -c 0-1` gives 2), and a bench's runs are jobs of that same pool (`runner.fanout`). Queued runs are taken in the order of `runner.PRIORITY`: first what the long benches wait on (layouts, extracted netlists), then the benches, then DRC, LVS, LEF and the damaged copies, which nothing waits on; a free worker never waits while a run is queued (Python's ThreadPoolExecutor takes runs first come, first served, so the pool is a priority queue of cores() worker threads, `runner.Pool`). The tests do the same: once collected, every step of each cell and assembly the sign-off tests read (`pytest.mark.signoff`) starts, and each test waits for what it reads.

Each tool run's CPU time (wait4: the tool and its children) and each step's own threads' CPU are charged to the step: every run of the whole test suite (CI) and of `make` writes `reports/ci-cost.md` with the wall and CPU time per step and per cell, the cores used and the sums, one section per job and core count (CI on all cores and pinned to 2, `make` on all cores side by side; `.ci/run` adds its stage times). The spec's goals (`ci.cores`, `ci.goal_minutes`): CI within 40 minutes on 2 cores and 12 on 8; a miss is an UNMET.md row with its measured value. Measured on clean clones (`CI=true HOME=$(mktemp -d) bash .ci/run`): CI of 2217398 44.2 min pinned to 2 cores (4983 CPU-s) and 16.0 min on 8 (6361 CPU-s); with issue 17's two generators, CI of 9bdd355 18.7 min on 8 cores (7768 CPU-s; on 2 cores about 53 min estimated at 2217398's CPU ratio, not run): within the mission's hour and past both goals (UNMET.md rows, with where the CPU goes); `make` of c84a6e2 (with CI set) 24.8 min on 8 cores (7858 CPU-s, on a machine shared with other work: reports/ci-cost.md says how). Before issue 26, CI of c84a6e2 took 36.8 min on 2 cores and 10.6 min on 8. Cost is cut only where it buys nothing:
- an extracted netlist writes a device's identical fingers once, with the kit model's multiplier (`pex.merged`: exact in a capacitance-only extraction, where a device's fingers share their nodes): the stage's 380 MOS elements are 92;
- runs from one start state at one PVT point share one ngspice process and one operating-point hint (above: grouped runs);
- a deck asked for twice in one run is simulated once (`held._measured`, keyed by the deck's text: the widths-unchanged damage control's flat layout and schematic are the stage's bytes, so it takes the stage's extraction (`Stages.pex`) and asks for the same decks);
- the detector's independent deck measures every bench run's own waveforms (its raw file) with ngspice's `.meas`, and simulates the circuit anew only at the nominal temperature's corners, not the same netlist with the same settings at all fifteen points again (a run with the kit's flip-flops is about 200 CPU seconds);
- the detector's bench samples with ideal flip-flops (XSPICE) at a 10 ns step: at every point the same codes and verdicts as a 0.25 ns reference, crossings within 0.5 ns, for 0.09 of the CPU of the bench with the kit's flip-flops at 1 ns (`studies/detector_ideal/`); the kit's flip-flops stay in the independent deck's five re-simulations.

Not cut, because the comparison says the figures need them: the step control of `studies/step_control/` (above; the fixed 10 ps step before it was 22.5 mV off, and a fixed 20 ps step 73 mV, `studies/held_step/`) and the 1 ns step wherever the kit's flip-flops are simulated (`studies/detector_step/`: at 2 and 5 ns a flip-flop bit flips at some points).

## Reproducible extraction

kpex writes the same circuit with its devices in another order, and its inner nets under other numbers and its ports in another order, from one run to the next (KLayout's netlist extraction), and ngspice's matrix, pivots and time steps follow the order. `pex.canonical` writes every extracted netlist in one order: unnamed nets named by what they connect (colour refinement over the elements they touch), D and S (and a capacitor's ends) in name order, elements sorted and numbered, the ports in name order; the date line dropped. Two extractions of one layout are the same bytes (`tests/test_pex_order.py`, on frast_pdly2; and CI's key check holds every cell's extraction, the stage's included, to the one `make` committed); a second clean build of the stage writes the same flat layout and schematic, byte for byte, and the same decks (`tests/test_record.py`). The benches must still converge whatever the order, on netlists shuffled by `pex.shuffled` with a fixed seed: the stage's order sweep runs its held-state bench (every transition at one point) on one, and the detector's order step runs its bench at the fast corner and the lowest temperature; each holds its figures to the bench's within the re-measure tolerances (`make` runs them; CI reads their verdicts in the records). With the kit's flip-flops in the bench, 2 of 5 shuffled orders stopped ngspice there with "Timestep too small" (a Newton attempt at a flip-flop's or a delay cell's output edge failing with every retry; `studies/detector_step/`); with the ideal flip-flops the bench samples with now, seeds 1 to 5 run to the end with the same figures (`studies/detector_ideal/`). The kit's flip-flops remain in the independent deck's five nominal re-simulations, which run in the canonical order.

## The spec

`spec.toml` holds the mission's numbers, once: supplies, the stress limit (VDD + 10 %), the swing, VG2's target (`[vg2]`: max(0, VDDIO - VDD) within `levels.tolerance` at every VDDIO from 1.08 to 2.64 V, swept in 0.01 V steps; `spec.vg2_target`, `spec.vg2_sweep`), MOS corners (and the timing corners), temperatures, the PAD load, the detector clock and window, tolerances (committed, re-measure, settle), and how benches drive cells (step, holds as step counts). Code reads it through `frast.spec` (`python3 -m frast.spec stress.limit` prints one value). `tests/test_spec.py` holds the mission's own copy of every value, fails on any value that differs and on any key that one has and the other lacks (with a planted change for each tolerance, the timing corners, the settle level and the detector window), and scans `frast/` for any of them written as a literal. The gate tests (`tests/test_gates.py`, the detector's in `tests/test_pvt.py`) test each limit with fixed numbers just past it on each side and just inside, never with values read back from the spec.

## The one list: UNMET.md and deliverables.toml

`UNMET.md` is the one list of what is not met and not built; CI prints it on every run, it is empty only when everything is built and met, and no release is cut while it holds a row.

- **Not met**: a figure of a built cell past its limit (`<cell>: <figure>`, checked by `frast/unmet.py` against the measurement) or of the PVT detector (`pvt: ...`, `frast/assemblies/pvt/assembly.py`).
- **Not built**: `deliverables.toml` names every deliverable of the mission (the central cells, the leakage-reduction cell, the code logic, frast_mux2 and its Liberty, the routed row block, frast_txpad and its Liberty, the ring segment, the datasheet, the acceptance figures, the named faults, the next release) and the evidence that shows it built: a cell folder, a path, a damage its cell declares, a committed figure. Each one not built is a row `build: <key>`; `frast/deliverables.py` fails on a deliverable not built without its row and on a row for one that is built (`python3 -m frast.deliverables` lists each with its evidence). A built deliverable is then signed off by the tests like everything else. `tests/test_deliverables.py` holds the mission's own copy of every deliverable's key and evidence (`MISSION`) and fails, naming the deliverable, on a widened glob, a dropped or added deliverable, a changed count or a changed cell, net or figure; and on evidence looser than its `what` (a glob for one file, a wildcard in a folder, a count the `what` does not state, a path that does not name its own cell or block).

`tests/test_defects.py` keeps the tests honest against defects that once passed the tests of the part they touch (a step's error not kept, `runner.once` with a lock per call, the switching-point agreement strict at its tolerance, the CI-time rows held to a tolerance written in code, the datasheet's evidence widened, `--help` an error): each is a patch in `tests/cases/defects/`, headed as a deliberate test bug and naming the tests that must catch it; the test applies it to a copy of the package in tmp_path, and those tests must fail there and pass on the unpatched copy.

`tests/test_citations.py` holds the project to citing papers by title and section (the 2×VDD output buffer paper, the short-circuit current driver paper), never by a file name or a path outside the project.

## A cell is a folder

`frast/cells/<cell>/` holds everything of one cell; a newcomer adds a cell by adding a folder.

| file | what |
|---|---|
| `cell.py` | parameters, drawing (klayout.db placing Magic-generated devices, or a composed cell's `SUBCELLS`), and how benches drive it: `levels()`, `BIAS`, `HELD`, `DAMAGE` (the nets its damaged copies hit) |
| `<cell>.cdl` | hand-written schematic |
| `<cell>.v` | Verilog model |
| `<cell>_vectors.v` | vector source of the model-following bench |
| `<cell>_array3.cdl` | hand-written netlist of the abutment array |
| `<cell>.lef` | committed LEF view |
| `figures.json` | committed figures: what the report states, each naming its run; written by `make` with its sweeps' key |
| `record.json` | the cell's sweeps: each one's key, its decks' hashes, the kit files they read, the verdicts of what `make` ran (`frast/record.py`) |

## How a cell is made and signed off

Each stage runs in its own folder, `build/<cell>/<stage>/`.

| stage | what | tool |
|---|---|---|
| layout | Python writes Tcl for Magic's sg13g2 device generators (batch); klayout.db places and wires them and labels every net | `frast/magic_devgen.py`, `frast/build.py`, `cell.py` |
| drc | `run_drc.py --no_density` on the cell and on 3 cells abutted, every second one mirrored | `frast/signoff/drc.py` |
| lvs | `run_lvs.py` on the flat cell (only the top cell's labels name nets) against the hand-written `.cdl` expanded flat (an instance's inner net `<net>_<instance>`); every named layout net must pair with its namesake | `frast/build.py`, `frast/cells/__init__.py`, `frast/signoff/lvs.py` |
| lvs_array | `run_lvs.py` of the flat abutment array against its hand-written netlist: rails and Metal3 tracks shared, every other net its own. The netlist instantiates the cell by position, as a user's netlist does; the layout's instance pins are labelled by name from the netlist's nets (`<port>_<i>`, or a shared net named as the port: `build.array_ports`), never from the order of the cell's `.SUBCKT` line, so a schematic whose port order is not its layout's fails here. The kit's deck runs in its strict port mode (KLayout's `flag_missing_ports`: every top-level pin on the layout net of its own name) | `frast/build.py`, `frast/signoff/lvs.py` |
| pex | klayout-pex 2.5D, capacitance (`--mode CC`): a held-state run of the stage takes about 2 CPU seconds, against 45 s with resistances; the netlist written in the canonical order (`pex.canonical`: D and S in name order with their areas and perimeters), a device's identical fingers once with the model's multiplier m (`pex.merged`) | `frast/signoff/pex.py` |
| sims | model-following bench: the vector source (`<cell>_vectors.v`) runs the Verilog model in Icarus and prints every vector with the model's output: `VEC <bits> <expected>` is simulated, `SKIP <bits> <expected> <why>` is not and says why (a crowbar the predriver never asks for; an edge of a bias input that never moves: VG2, GP3, GN3, V09, the delay cells' reference VN or VP). At the end of each vector a 1 is at least `swing.high`, a 0 at most `swing.low` of VDDIO, a z holds the level before it; an expected x in a simulated vector, or a z with nothing before it, fails. `sim.coverage()` holds every listing against the model's truth table: every expected value the model's, every x a SKIP, every input both edges, driven or stated by a SKIP (`tests/test_vectors.py`, planted listings in `tests/cases/vectors_*.txt`); the report lists the skipped vectors. Both VDDIO modes at the timing corners (a cell without a pad supply: the core supply alone; the detectors' delay cells on the detector's time base, `detector.step` and `detector.vector_steps` with the largest step `detector.bench_step`, which changes no level at any vector's end: `studies/follow_step/`, from one source `frast/assemblies/pvt/dly_vectors.vh`; a cell without inputs, `frast_pvtbias`: its operating point against its window) | `frast/signoff/sim.py` |
| sims_remeasure | every output at every simulated vector's end of every run of the `sims` stage (a cell without inputs: its operating point), re-measured by an independent plain ngspice deck written from what the bench ran: the VEC lines Icarus printed (kept with the run), the cell's `levels()`, supplies, loads and `window()`, the extracted netlist as a subcircuit, the spec's step control for the cell's time base (the detector's fixed step and its module's `SOLVER` for the delay cells); `meas tran ... FIND v(out) AT=t` at each vector's end, and the deck's own verdict on it, judged in ngspice by the rule written anew (0.9/0.1 of VDDIO, the window, a z holding the deck's own level before it), both echoed as `REMEASURE <measure> <value>`. Each level agrees with the bench's within `resim_abs_v` and each verdict equals the bench's, read back from the deck's log (`frast/agreement.py`); `tests/test_follow_deck.py` plants each way it must fail | `frast/signoff/follow_deck.py`, `frast/flow.py` |
| dc_sweep, dc_remeasure | a generator's DC sweep (`DC_SWEEP`): its output over VDDIO (`spec.vg2_sweep()`, one `.dc` a MOS corner and temperature, from the operating point beside the one without the isolated wells' diodes); the worst distance from the module's `target()` gated at `levels.tolerance`, each supply's largest static current over each mode's band reported; each run re-measured by an independent plain deck (`meas dc`), judged on its log (`frast/agreement.py`) | `frast/signoff/dcsweep.py`, `frast/signoff/dc_deck.py` |
| held | held-state bench (`make`: every run; CI: the fixed list, the runs of the worst figures): every ordered pair of held states, from the operating point of the first (found beside the one without the isolated wells' diodes, which can hold a false one), break-before-make, at every VDDIO mode × MOS corner × temperature, at every PAD load the cell names (`HELD_LOADS`: the stage at the light load, 100 fF, and at the stated load, 5 pF with the pad's own 0.25 pF); for a cell with a data `PATTERN`, the pattern (each of its parts) from every held state at the spec's data rate (a state a bit, each change break-before-make) at the stated load. In a Z state the outside driver (50 ohm) drives PAD across at the spec's fastest edge (`bench.outside_driver_edge`) | `frast/signoff/held.py`, `frast/signoff/sim.py` |
| codes | a stage's code bench (`code_states`): at the stated load and the nominal temperature, every VDDIO mode and MOS corner, PAD driven up and down by the paths of the corner's code (Table I's bits; 2×VDD output buffer paper, Section II-C) and by every path: delay, 10-90 % slew, IOVDD peak current and energy per edge, the slew spread over the corners with and without the codes, the derivation's predicted data rate (one over twice the slower edge's slew); the gates (`gates()`): the typical corner's slew with its code within the kit's reference pad's (its Liberty at the same load, read by liberty-parser: `frast/kitpad.py`), the compensated spread no larger than the uncompensated | `frast/signoff/held.py`, `frast/figures.py`, `frast/kitpad.py` |
| rate | a stage's data rate as a toggle (`RATE_BOUNDS`): at the stated load and the nominal temperature, each VDDIO mode and timing corner, with the corner's code and with every path, the shortest bit time at which every transition of the toggle goes 10 % to 90 % within half a bit, bisected (`make`), its run and the run 1 ps under it simulated (CI: those of the gated rates); the gate (`gates()`): at the typical corner with its code, the bit time no longer than one over `rate.bits_per_s` | `frast/signoff/rate.py` |
| rate_remeasure | the data rate by its independent deck: its verdict at the bench's bit time (pass) and 1 ps under (fail) and the slowest transition there, and (`make`) its own bisection, whose bit time must agree with the bench's; rows judged on its log (`frast/agreement.py`) | `frast/signoff/rate_deck.py` |
| power_up | a cell that says how its inputs follow the supplies (`power_up()`): at the highest VDDIO, every corner and temperature, each supply first, each ramp of `supply.power_up_ramps` (the step: the ramp over `bench.power_up_steps`, where longer than the bench's); the order the pad requires (`supply.power_up_first`) is gated with the held-state bench, the other reported | `frast/signoff/held.py` |
| tolerance | VDDIO and VDD each `supply.tolerance` above and below, every held-state edge at the spec's tolerance points, the light load: reported (the largest pair and forward bias of each supply corner, re-measured) | `frast/signoff/held.py` |
| levels | a generator whose outputs have target levels (`LEVEL_PINS`, the module's `target(pin, state, vddio, vdd)`): every held state held (`held.hold`; a cell of one held state is benched that way at every point) at each VDDIO mode `supply.tolerance` below and above, every MOS corner and temperature, the light load; with the held-state bench at the mode itself, each output's largest distance from its target per state and mode is a figure (`level <pin> <state> <mode>V`, re-measured by the independent deck at the run's end) gated at `levels.tolerance` (0.1 V); its stress reported, as the supply tolerances' is | `frast/signoff/held.py`, `frast/figures.py` |
| order | the held-state bench at one point (the highest VDDIO, the typical corner, the nominal temperature), every transition, on the extracted netlist shuffled (`pex.shuffled`, a fixed seed); every figure within the re-measure tolerances of the bench's (run by `make`; CI reads its verdict in the record) | `frast/flow.py`, `frast/signoff/held.py` |
| stress | over the held-state bench, its data pattern and the power-up in the required order: largest \|V\| of each terminal pair of each device, D and S named by the schematic; gate oxide above the limit always fails; the largest forward bias of every junction (each MOS drain and source into its well, each isolated p-well into its ring, each well into the substrate) against `stress.forward_limit` | `frast/flow.py` |
| figures | stress and forward-bias maxima, the timing of every edge the stage drives (delay, 10-90 % slew, IOVDD energy per edge), and the IOVDD leakage and bias-input currents of every held state, each naming its run and measure; `make` writes them into `figures.json` with the record's key; CI holds the fixed list's to the committed ones (1 % or the unit's floor), and every run a committed figure names must be a run of its sweep | `frast/figures.py` |
| remeasure | each figure re-measured by an independent plain ngspice deck (`meas`, `vecmax`), written from the run's case by code that shares nothing with the benches. Agreement is never a stored flag: each re-measured figure keeps its deck's log and the measure's name in it, and `frast/agreement.py` reads the value back from the log with that deck's own reader and compares it with the bench's under the spec's resim tolerances (the PVT detector's deck alike: codes exactly, switching points within `resim_abs_switch`); a missing log, a missing measure or a stored value the log does not hold fails. The verdict, the reports, the tests and the other-corner damage all use it; `tests/test_remeasure.py` plants each way it must fail | `frast/signoff/remeasure.py`, `frast/agreement.py` |
| keys | CI: every sweep's decks written anew (no simulation) and keyed (`frast/record.py`) against the committed `record.json`: a key that differs fails, naming the first deck that differs; `figures.json` must carry the record's key, and every verdict the record holds must be a pass | `frast/record.py`, `frast/flow.py` |
| unmet | `UNMET.md` rows against the measurements: keys, values, targets | `frast/unmet.py` |
| lef | Magic `lef write`; equal to the committed LEF, every pin on its own net's metal (KLayout's LEF reader); DIRECTION and USE (read back by OpenROAD's OpenDB) as the Verilog model says, never a table of the cell's own: every model declares all its schematic's ports, a supply as `inout VDD; supply1 VDD;` (power) or `supply0` (ground), which Yosys reads as an inout tied to 1 or 0; an output is OUTPUT TRISTATE where the model can leave the cell's output at z. The schematic's wells must agree with the supplies (a pMOS bulk or an isolbox tub is power, an nMOS bulk or an isolbox's substrate ground); a port missing on either side or a supply its wells contradict stops the stage (`tests/test_lef_roles.py`, planted models `tests/cases/lef_roles_*.v`) | `frast/signoff/lef.py`, `frast/model.py` |
| unique | KLayout XOR of Activ/GatPoly/Metal1 against every sg13g2_stdcell and sg13g2_io cell | `frast/signoff/unique.py` |
| damages | damaged copies of the cell and of its views and lists; each must be caught by the step named, and each control must pass (those LVS alone must catch, on every cell: below) | `frast/damage.py`, `frast/flow.py` |

Rule values and layer numbers are read from the kit's own files (`frast/rules.py`, `frast/layers.py`).

### Damages LVS alone must catch

`flow.damage_cases` gives every cell these four, whatever its `DAMAGE` declares (`tests/test_cells.py` requires each caught and the control passing):

- **The tolerance.** The kit's deck compares a MOS device's W and L with KLayout's default parameter compare: every primary parameter (W and L of a MOS4; AS, AD, PS, PD are not primary) within a relative 1e-6 of the two values' mean, no absolute tolerance (KLayout's source, the netlist database's device classes: `EqualDeviceParameters`, its `default_relative_tolerance`, and the MOS3/MOS4 parameter definitions). The deck sets `equal_parameters` only for its inductors (5 %) and diodes (1 %) (its rule decks' custom device classes), and its schematic reader takes a card's W x M and L unrounded. 1e-6 of a 10 um gate is 10 pm, far below the 1 nm database unit (`damage.LVS_RELATIVE`).
- **The layout one grid step past it.** The cell's longest gate (ties: the lowest, then the leftmost) one 5 nm drawing-grid step shorter in L: its GatPoly edge on one source/drain side moves in along its whole straight edge (`damage.shorter_gate`). One step is the smallest change a layout can carry. The kit's DRC (`run_drc.py --no_density`, as the drc stage runs it) finds nothing in this copy of any of the ten cells, so LVS alone catches it.
- **The schematic just past it and just inside it.** Nothing finer than a grid step can be drawn, so the boundary is shown on the schematic side: the longest l of the flat schematic times (1 - 2e-6) must fail LVS; times (1 + 0.5e-6), the control, must pass (`damage.scaled_length`).
- **Two ports swapped in the `.SUBCKT` line** of a copy of the schematic, the layout untouched (`damage.swapped_ports`): the first port that is not a supply and the cell's ground (its supply at 0 V), one rule for every cell, never two supplies a circuit cannot tell apart. The array is built and compared from that copy with a copy of the array netlist beside it, as the lvs_array stage does, and must fail. A swap of a per-instance net with a rail changes the array's topology; a swap of two shared nets (frast_casbias: PAD and IOVSS) only trades names, which the deck's strict port mode rejects. The cell's own LVS passes such a copy (the deck pairs the top circuit's pins by name, not by order); so would the driving stage's LVS with a swapped path's or tracker's two own nets (its labels follow the subcell's `.SUBCKT` order, `build.label_instances`), though a swap with the ground, a rail the stage's abutment shares, fails it. The PVT assembly wires each extracted cell by port name (kpex's ports in name order), so no `.SUBCKT` order reaches its benches.

What is not met or not built is listed in `UNMET.md`, the one list (above).
