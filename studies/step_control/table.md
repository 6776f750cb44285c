# The driving stage's benches: which step control

Written by `studies/step_control/study.py` (`--compare-only` rewrites it from the kept JSON). frast_drvstage's extracted netlist (kpex 2.5D, capacitance only, built from this branch), the project's own bench functions (frast.signoff.held), 4 runs at a time in the one pool (`taskset -c 4-7`: 4 cores of a machine shared with other work).

## What was run

Step controls (unit: the bench's print step, bench.step = 10 ps; the power-up's ramp / 2000 where longer, 5 ns for the 10 us ramp):

* `old`: tmax = unit (10 ps), trtol 7, chgtol 1e-14 (ngspice's defaults; before fa86158)
* `spec`: tmax 1 ns, trtol 1, chgtol 1e-17 (spec.toml at fa86158)
* `trtol1`: tmax 1 ns, trtol 1, chgtol 1e-14 (default)
* `chgtol`: tmax 1 ns, trtol 7 (default), chgtol 1e-17
* `trtol2`: tmax 1 ns, trtol 2, chgtol 1e-17
* `chg16`: tmax 1 ns, trtol 1, chgtol 1e-16
* `ref`: tmax = unit / 4 (2.5 ps), trtol 1, chgtol 1e-17: the reference
* `ref2`: tmax = unit / 8 (1.25 ps), trtol 1, chgtol 1e-17: the reference's check

The old control written as this study writes it (`option trtol=7 chgtol=1e-14`, tmax = unit) is the deck before fa86158: one old run's deck (2.4V_mos_ss_-40C_Z1-PD) simulated with and without the option line gives byte-identical waveform files (771 lines; `--old-check`).

The old control reproduces the committed figures, so this extracted netlist is the one they were measured on: its figures against frast/cells/frast_drvstage/figures.json where this study measured the same key (the edges and static currents at mos_tt 27 C, both loads and modes, and the code bench): 352 compared, 352 within the committed tolerance (1 % or the unit's floor), largest relative difference 0.00 % (slew Z1>PD1 2.4V mos_tt 27C 5.25pF).

Every schedule is the same in every variant (holds, leads, gaps, bits, ramps); only the deck's `option trtol chgtol` and the tran line's tmax differ. On the 10 us power-up ramp every candidate's tmax is its unit, 5 ns (ref 1.25 ns, ref2 0.625 ns).

Runs of each kind (the reference's; every candidate ran the same):

| kind | runs | what |
|---|---|---|
| held light | 180 | run_all, every ordered pair of the 6 held states at 100 fF, at 2.4 V mos_ss -40 C; 2.4 V mos_sf 125 C; 1.2 V mos_ss -40 C; 2.4 V mos_tt 27 C; 1.2 V mos_tt 27 C; 2.4 V mos_ff -40 C |
| held stated | 180 | the same at 5.25 pF |
| pattern | 36 | the data pattern from every held state at 5.25 pF, the same points |
| code | 40 | code_runs: every run (5 corners x code/all x rise/fall x 2 VDDIO modes, 5.25 pF, 27 C) |
| power-up 10ns | 4 | power_up_all at mos_sf -40 C and mos_ss -40 C, VDD first and VDDIO first, 10 ns ramp (2.4 V) |
| power-up 10us | 4 | the same with the 10 us ramp |
| tolerance | 120 | tolerance_runs at (mos_ss, -40 C): VDDIO 2.64/2.16 V x VDD 1.32/1.08 V, every transition, 100 fF |

### Runs ngspice stopped before their end

These runs end in `Timestep too small` (their logs; none of the benches checks that a transient reached its end, so their figures are those of the waveforms up to there). They are left out of every comparison below, in every variant.

| run | old | spec | trtol1 | chgtol | trtol2 | chg16 | ref | ref2 |
|---|---|---|---|---|---|---|---|---|
| 2.4V mos_sf -40C power-up VDD first 10ns | stopped at 10.96 ns (node nn2_a) | stopped at 10.96 ns (node nn2_a) | stopped at 10.96 ns (node nn2_a) | stopped at 10.96 ns (node nn2_a) | stopped at 10.96 ns (node nn2_a) | stopped at 10.96 ns (node nn2_a) | stopped at 10.96 ns (node nn2_a) | stopped at 10.96 ns (node nn2_a) |
| 2.4V mos_ss -40C power-up VDD first 10ns | stopped at 10.90 ns (node nn2_a) | stopped at 10.90 ns (node nn2_a) | stopped at 12.58 ns (node vvg2#branch) | stopped at 12.58 ns (node vvg2#branch) | stopped at 12.58 ns (node vvg2#branch) | stopped at 12.58 ns (node vvg2#branch) | stopped at 10.90 ns (node nn2_a) | stopped at 10.90 ns (node nn2_a) |

Not run: the other 24 PVT points of the held bench; the power-up at the other 13 corner/temperatures; the tolerance runs at (mos_ff, 125 C); the order stage's shuffled netlist; ref2 on the tolerance runs.

## Summary

Each candidate's largest error against the reference over every figure of every run studied (the runs that stopped early left out), how many figures are beyond the proposed convergence tolerance (below), and its transient CPU over the old control's (full run):

| candidate | stress | forward | delay | slew | energy | peak >= 1 mA | peak | beyond the tolerance | CPU |
|---|---|---|---|---|---|---|---|---|---|
| old | 22.54 mV | 22.54 mV | 0.52 ps | 0.84 ps | 0.09 % | 3.87 % | 131.36 uA | 1452 | 1.00 |
| spec | 6.43 mV | 6.04 mV | 0.73 ps | 2.31 ps | 0.18 % | 1.02 % | 22.28 uA | 0 | 0.59 |
| trtol1 | 55.62 mV | 55.62 mV | 1.66 ps | 4.93 ps | 0.81 % | 2.60 % | 86.54 uA | 4627 | 0.41 |
| chgtol | 71.95 mV | 72.42 mV | 4.07 ps | 12.60 ps | 1.13 % | 4.14 % | 161.03 uA | 8411 | 0.42 |
| trtol2 | 13.28 mV | 13.28 mV | 1.37 ps | 3.73 ps | 0.34 % | 2.24 % | 35.84 uA | 241 | 0.51 |
| chg16 | 7.46 mV | 6.07 mV | 0.89 ps | 3.08 ps | 0.18 % | 1.60 % | 34.59 uA | 0 | 0.52 |
| ref against ref2 (the reference's check, its subset) | 1.45 mV | 1.45 mV | 0.04 ps | 0.03 ps | 0.01 % | 0.10 % | 2.12 uA | | ref: 3.44 |

## Proposal

The step control: keep spec.toml's `bench.tmax = 1e-9`, `bench.trtol = 1`, `bench.chgtol = 1e-17` (`spec`, what fa86158 wrote). Its convergence tolerance, the keys of spec.toml's `[tolerance]` that `frast.spec.within(x, ref, unit, "converge")` reads (the IOVDD peak current as unit `peak`), as the study reads them:

```toml
converge_rel = 0.01    # delay, slew, energy, static currents: relative to the reference
converge_abs_v = 0.01    # V: stress and forward bias, absolute alone
converge_rel_v = 0
converge_abs_s = 1e-12    # s: delay and slew floor
converge_abs_j = 1e-15    # J: energy floor
converge_rel_peak = 0.02    # IOVDD peak current (unit 'peak'): a peak sampled on the step
converge_abs_peak = 5e-05    # A: its floor
converge_abs_a = 1e-12    # A: leakage and bias currents (read at t = 0, the operating point)
```

Why:
* `spec` is within it at every figure of every run studied (0 beyond); its largest share of it per class is in the last tables below. The reference's own error (ref against ref2, on its subset) is a small part of the stress and forward tolerance, so a candidate's error is its own, not the reference's.
* Neither tolerance alone does it: trtol 1 with the default chgtol (`trtol1`, 55.62 mV) and chgtol 1e-17 with the default trtol (`chgtol`, 72.42 mV) are tens of mV off in stress and forward bias: with a charge tolerance of 1e-14 C the truncation error of the fF-scale inner nodes is not controlled, and with trtol 7 each step may carry seven times the truncation error, so fast overshoots are stepped over. Both change forward-bias verdicts against stress.forward_limit (the collected figures' table below).
* The cheaper ones break: `trtol2` is up to 13.28 mV off in stress (241 figures beyond the tolerance); `old` (the fixed 10 ps step with ngspice's defaults) up to 22.54 mV in stress and forward bias and 3.87 % in the IOVDD peak of an edge.
* `chg16` (chgtol 1e-16) is also within the tolerance at a little less CPU (0.52 against 0.59 of old's), with less margin in stress, slew and peak current; the study shows no figure it misses, so it is the step if CPU must fall further. `spec` keeps the margin.
* The tolerance's numbers: 10 mV on a stress or forward maximum (the committed figures' floor, half the 20 mV by which the independent deck may differ); 1 % (floor 1 ps) on delay and slew and 1 % on energy: the committed figures' relative tolerance; 2 % (floor 50 uA) on the IOVDD peak, the least converged figure (a spike shorter than the step is sampled, not integrated): the chosen control is within about 1 % of it on every edge that draws a milliamp or more. The static currents are read at t = 0, the operating point, which the step control does not touch (the same in every variant).
* On the 10 us power-up ramp tmax is the bench's unit there (5 ns, ramp / 2000) in every candidate, as in the old control: every candidate is within 0.2 mV of the reference (tmax 1.25 ns), and trtol 1 costs 1.1 to 1.2 times old's CPU there.

## Found on the way (not changed here: the study changes nothing under frast/)

* Every power-up run with VDD first and the 10 ns ramp that was run (mos_sf and mos_ss, -40 C) stops with ngspice's `Timestep too small` about 11 ns in, near the end of the VDD ramp (node nn2_a, or vvg2#branch), of 33 ns: in every control, the reference and its check included, so it is not the step control's doing. The VDDIO ramp of these runs is never simulated. Neither held.power_up_run nor sim.simulate checks that a transient reached its end (a run whose waveform ends early is measured as it is), and the independent deck stops at the same time, so agreement does not catch it either. UNMET.md's forward-bias rows of the isolated p-wells (0.413-0.414 V) name such runs ('power-up VDD first 10ns' at mos_sf and mos_tt -40 C). A hook would be a check in sim.simulate (or the benches) that the waveform's last time is the deck's t_end.
  * `--power-up-scan` ran it at every corner and temperature under the chosen control: 14 of 15 stop early, every one before the VDDIO ramp starts (17 ns):

    | corner | C | run | worst forward bias (of the run as far as it went) |
    |---|---|---|---|
    | mos_tt | -40 | stopped at 10.76 ns (node nn2_a) | isolbox NN2_a PW-NW 0.414 V |
    | mos_tt | 27 | stopped at 9.59 ns (node nn2_a) | isolbox NN2_a PW-NW 0.352 V |
    | mos_tt | 125 | stopped at 7.82 ns (node nn1_a) | isolbox NN2_a PW-NW 0.256 V |
    | mos_ss | -40 | stopped at 10.90 ns (node nn2_a) | isolbox NN2_a PW-NW 0.414 V |
    | mos_ss | 27 | stopped at 9.76 ns (node nn2_a) | isolbox NN2_a PW-NW 0.352 V |
    | mos_ss | 125 | stopped at 7.94 ns (node nn1_a) | isolbox NN2_a PW-NW 0.256 V |
    | mos_ff | -40 | reached its end (33 ns) | isolbox NN1_a PW-NW 0.413 V |
    | mos_ff | 27 | stopped at 9.92 ns (node nn1_a) | isolbox NN1_a PW-NW 0.352 V |
    | mos_ff | 125 | stopped at 8.35 ns (node nn1_b) | isolbox NN1_b PW-NW 0.256 V |
    | mos_sf | -40 | stopped at 10.96 ns (node nn2_a) | isolbox NN2_a PW-NW 0.414 V |
    | mos_sf | 27 | stopped at 14.37 ns (node vvdd#branch) | isolbox NN1_a PW-NW 0.389 V |
    | mos_sf | 125 | stopped at 8.09 ns (node nn1_b) | isolbox NN1_b PW-NW 0.256 V |
    | mos_fs | -40 | stopped at 10.65 ns (node nn2_a) | isolbox NN2_a PW-NW 0.414 V |
    | mos_fs | 27 | stopped at 9.51 ns (node nn2_a) | isolbox NN2_a PW-NW 0.352 V |
    | mos_fs | 125 | stopped at 7.74 ns (node nn1_a) | isolbox NN2_a PW-NW 0.256 V |

* sim.step_control() returns three values (option line, unit, tmax); its docstring says two. It takes tmax = max(bench.tmax, unit), so a tmax below the print step (this study's reference) cannot be said through the spec: the study replaces sim.step_control for ref and ref2.

## Largest error against the reference, per bench kind and figure class

Stress (max |V| of each device's six terminal pairs) and forward bias (each junction) in mV; delay and 10-90 % slew in ps; IOVDD energy, IOVDD peak current, held-state IOVDD leakage and supply/bias currents relative to the reference's value. Each cell is the largest over every figure of every run of that kind.

### stress

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 75600 | 18.47 mV | 6.43 mV | 55.62 mV | 71.95 mV | 10.10 mV | 6.21 mV |
| held stated | 75600 | 18.48 mV | 6.23 mV | 55.37 mV | 59.58 mV | 13.28 mV | 7.46 mV |
| pattern | 15120 | 18.48 mV | 6.04 mV | 55.37 mV | 59.58 mV | 12.76 mV | 7.37 mV |
| code | 16800 | 22.54 mV | 5.87 mV | 29.84 mV | 53.80 mV | 11.02 mV | 5.71 mV |
| power-up 10ns | 840 | 0.21 mV | 4.05 mV | 6.96 mV | 7.27 mV | 12.17 mV | 6.55 mV |
| power-up 10us | 1680 | 0.14 mV | 0.14 mV | 0.14 mV | 0.14 mV | 0.14 mV | 0.14 mV |
| tolerance | 50400 | 20.37 mV | 3.61 mV | 55.57 mV | 65.48 mV | 9.10 mV | 5.84 mV |

Where each candidate's largest is:

* old (code): 1.2V mos_ff 27C 5.25pF PUall>PDall, MD4P_a DB: 1179.7 against 1202.3 mV
* spec (held light): 2.4V mos_sf 125C Z0>PU, MP2_c DB: 1197 against 1203.5 mV
* trtol1 (held light): 1.2V mos_ss -40C PD1>PD, MD4P_c DB: 1173.3 against 1228.9 mV
* chgtol (held light): 2.4V mos_ss -40C PU>PD, MFN_T1 DB: 562.79 against 634.75 mV
* trtol2 (held stated): 1.2V mos_ss -40C 5.25pF PD1>PU, MFP_T4 DB: 180.2 against 193.48 mV
* chg16 (held stated): 2.4V mos_sf 125C 5.25pF PD>PU, MP2_b DB: 1172.3 against 1179.8 mV

### forward

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 33480 | 20.70 mV | 5.84 mV | 55.62 mV | 71.95 mV | 10.10 mV | 5.35 mV |
| held stated | 33480 | 18.48 mV | 5.98 mV | 55.37 mV | 59.58 mV | 13.28 mV | 5.92 mV |
| pattern | 6696 | 18.48 mV | 6.04 mV | 55.37 mV | 59.58 mV | 12.76 mV | 6.07 mV |
| code | 7440 | 22.54 mV | 3.89 mV | 29.84 mV | 53.80 mV | 11.02 mV | 4.73 mV |
| power-up 10ns | 372 | 0.15 mV | 0.79 mV | 0.84 mV | 0.79 mV | 0.47 mV | 1.29 mV |
| power-up 10us | 744 | 0.20 mV | 0.20 mV | 0.20 mV | 0.20 mV | 0.20 mV | 0.20 mV |
| tolerance | 22320 | 22.46 mV | 4.40 mV | 55.57 mV | 72.42 mV | 9.10 mV | 5.84 mV |

Where each candidate's largest is:

* old (code): 1.2V mos_ff 27C 5.25pF PUall>PDall, NWell X4_a SUB-NW: -20.263 against 2.275 mV
* spec (pattern): 1.2V mos_ss -40C 5.25pF PD1>pattern, MFP_T4 DB: 187.44 against 193.48 mV
* trtol1 (held light): 1.2V mos_ss -40C PD1>PD, NWell X4_c SUB-NW: -26.691 against 28.931 mV
* chgtol (tolerance): 2.16V VDD 1.08 mos_ss -40C PU1>PD1, MN3_c DB: 149.07 against 221.49 mV
* trtol2 (held stated): 1.2V mos_ss -40C 5.25pF PD1>PU, MFP_T4 DB: 180.2 against 193.48 mV
* chg16 (pattern): 1.2V mos_ss -40C 5.25pF PD1>pattern, NWell X4_a SUB-NW: -259.06 against -252.98 mV

### forward > 0

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 19451 | 20.70 mV | 5.84 mV | 55.62 mV | 71.95 mV | 10.10 mV | 5.35 mV |
| held stated | 19466 | 18.48 mV | 5.98 mV | 55.37 mV | 59.58 mV | 13.28 mV | 5.92 mV |
| pattern | 4985 | 18.48 mV | 6.04 mV | 55.37 mV | 59.58 mV | 10.76 mV | 4.60 mV |
| code | 4729 | 22.54 mV | 3.89 mV | 29.84 mV | 53.80 mV | 11.02 mV | 4.73 mV |
| power-up 10ns | 306 | 0.15 mV | 0.79 mV | 0.84 mV | 0.79 mV | 0.47 mV | 1.29 mV |
| power-up 10us | 634 | 0.20 mV | 0.20 mV | 0.20 mV | 0.20 mV | 0.20 mV | 0.20 mV |
| tolerance | 12777 | 22.46 mV | 4.40 mV | 55.57 mV | 72.42 mV | 8.63 mV | 5.71 mV |

Where each candidate's largest is:

* old (code): 1.2V mos_ff 27C 5.25pF PUall>PDall, NWell X4_a SUB-NW: -20.263 against 2.275 mV
* spec (pattern): 1.2V mos_ss -40C 5.25pF PD1>pattern, MFP_T4 DB: 187.44 against 193.48 mV
* trtol1 (held light): 1.2V mos_ss -40C PD1>PD, NWell X4_c SUB-NW: -26.691 against 28.931 mV
* chgtol (tolerance): 2.16V VDD 1.08 mos_ss -40C PU1>PD1, MN3_c DB: 149.07 against 221.49 mV
* trtol2 (held stated): 1.2V mos_ss -40C 5.25pF PD1>PU, MFP_T4 DB: 180.2 against 193.48 mV
* chg16 (held stated): 2.4V mos_ff -40C 5.25pF PU1>Z0, MN3_a DB: 168.07 against 173.98 mV

### delay

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 72 | 0.44 ps | 0.20 ps | 0.51 ps | 1.21 ps | 0.37 ps | 0.25 ps |
| held stated | 72 | 0.40 ps | 0.73 ps | 1.66 ps | 4.07 ps | 1.28 ps | 0.78 ps |
| code | 40 | 0.38 ps | 0.72 ps | 1.37 ps | 3.51 ps | 1.37 ps | 0.89 ps |
| tolerance | 48 | 0.52 ps | 0.25 ps | 0.77 ps | 1.91 ps | 0.31 ps | 0.24 ps |
| (relative, largest) | | 0.13 % | 0.10 % | 0.17 % | 0.50 % | 0.20 % | 0.11 % |

Where each candidate's largest is:

* old (tolerance): 2.16V VDD 1.32 mos_ss -40C PU1>PD: 386.5 against 387.02 ps
* spec (held stated): 2.4V mos_tt 27C 5.25pF PU>PD1: 926.54 against 925.81 ps
* trtol1 (held stated): 1.2V mos_ss -40C 5.25pF PD>PU1: 1203.7 against 1205.3 ps
* chgtol (held stated): 1.2V mos_ss -40C 5.25pF PD>PU1: 1201.3 against 1205.3 ps
* trtol2 (code): 1.2V mos_fs 27C 5.25pF PUall>PDall: 703.52 against 702.15 ps
* chg16 (code): 1.2V mos_fs 27C 5.25pF PUcode>PDcode: 787.11 against 786.22 ps

### slew

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 72 | 0.84 ps | 0.75 ps | 2.44 ps | 4.49 ps | 1.06 ps | 0.72 ps |
| held stated | 72 | 0.14 ps | 2.31 ps | 4.87 ps | 12.60 ps | 3.73 ps | 3.08 ps |
| code | 40 | 0.17 ps | 2.07 ps | 4.93 ps | 8.49 ps | 3.60 ps | 3.08 ps |
| tolerance | 48 | 0.71 ps | 0.88 ps | 2.49 ps | 7.60 ps | 1.26 ps | 0.83 ps |
| (relative, largest) | | 0.62 % | 0.37 % | 1.38 % | 3.18 % | 0.58 % | 0.46 % |

Where each candidate's largest is:

* old (held light): 2.4V mos_ff -40C Z1>PD: 138.01 against 137.17 ps
* spec (held stated): 2.4V mos_tt 27C 5.25pF PU1>PD: 653.09 against 650.78 ps
* trtol1 (code): 2.4V mos_ss 27C 5.25pF PUall>PDall: 758.49 against 753.55 ps
* chgtol (held stated): 1.2V mos_ss -40C 5.25pF PD>PU1: 1665.2 against 1677.8 ps
* trtol2 (held stated): 2.4V mos_ss -40C 5.25pF Z1>PD: 722.98 against 719.25 ps
* chg16 (code): 2.4V mos_ss 27C 5.25pF PUall>PDall: 756.64 against 753.55 ps

### energy

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 180 | 0.09 % | 0.16 % | 0.74 % | 1.13 % | 0.29 % | 0.10 % |
| held stated | 180 | 0.07 % | 0.18 % | 0.81 % | 1.10 % | 0.34 % | 0.18 % |
| pattern | 36 | 0.00 % | 0.01 % | 0.01 % | 0.01 % | 0.01 % | 0.01 % |
| code | 40 | 0.01 % | 0.03 % | 0.18 % | 0.29 % | 0.07 % | 0.03 % |
| tolerance | 120 | 0.06 % | 0.10 % | 0.81 % | 0.96 % | 0.27 % | 0.09 % |

Where each candidate's largest is:

* old (held light): 2.4V mos_ff -40C PU1>Z1: 300.68 against 300.94 fJ
* spec (held stated): 2.4V mos_sf 125C 5.25pF PU1>Z1: 301.69 against 302.22 fJ
* trtol1 (held stated): 1.2V mos_ss -40C 5.25pF PU1>Z1: 146.95 against 148.15 fJ
* chgtol (held light): 2.4V mos_ss -40C PU1>Z1: 283.98 against 287.23 fJ
* trtol2 (held stated): 2.4V mos_sf 125C 5.25pF PU1>Z1: 301.19 against 302.22 fJ
* chg16 (held stated): 2.4V mos_sf 125C 5.25pF PU1>Z1: 301.67 against 302.22 fJ

### peak

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 180 | 127.69 uA | 19.84 uA | 86.54 uA | 161.03 uA | 24.26 uA | 34.59 uA |
| held stated | 180 | 131.36 uA | 21.75 uA | 60.20 uA | 66.52 uA | 30.82 uA | 28.85 uA |
| pattern | 36 | 14.91 uA | 19.20 uA | 38.63 uA | 71.82 uA | 35.84 uA | 24.24 uA |
| code | 40 | 19.42 uA | 13.26 uA | 36.48 uA | 55.25 uA | 25.16 uA | 13.08 uA |
| tolerance | 120 | 82.63 uA | 22.28 uA | 54.08 uA | 112.00 uA | 34.49 uA | 25.69 uA |

Where each candidate's largest is:

* old (held stated): 2.4V mos_ff -40C 5.25pF Z1>PU: 3473.3 against 3604.7 uA
* spec (tolerance): 2.64V VDD 1.32 mos_ss -40C PD>PU1: 9003.6 against 8981.3 uA
* trtol1 (held light): 2.4V mos_ff -40C PU>PD: 5379.3 against 5465.8 uA
* chgtol (held light): 2.4V mos_ff -40C PU>PD1: 4658.2 against 4497.2 uA
* trtol2 (pattern): 2.4V mos_ff -40C 5.25pF Z1>pattern: 17605 against 17569 uA
* chg16 (held light): 2.4V mos_tt 27C Z0>PU: 10292 against 10257 uA

### peak >= 1 mA

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 114 | 3.76 % | 1.02 % | 1.71 % | 3.58 % | 0.79 % | 1.07 % |
| held stated | 107 | 3.87 % | 0.93 % | 2.60 % | 4.14 % | 2.24 % | 1.41 % |
| pattern | 36 | 0.14 % | 0.18 % | 0.36 % | 0.47 % | 0.24 % | 0.22 % |
| code | 40 | 0.83 % | 0.35 % | 1.20 % | 0.78 % | 0.75 % | 0.56 % |
| tolerance | 76 | 3.26 % | 0.97 % | 2.42 % | 3.90 % | 1.01 % | 1.60 % |

Where each candidate's largest is:

* old (held stated): 2.4V mos_ff -40C 5.25pF Z1>PU1: 2.5044 against 2.6053 mA
* spec (held light): 2.4V mos_ss -40C PU1>Z1: 1.3974 against 1.4118 mA
* trtol1 (held stated): 2.4V mos_ff -40C 5.25pF PU1>PU: 0.98125 against 1.0074 mA
* chgtol (held stated): 2.4V mos_tt 27C 5.25pF Z1>Z0: 1.5298 against 1.5959 mA
* trtol2 (held stated): 2.4V mos_sf 125C 5.25pF Z1>PD: 0.99561 against 1.0184 mA
* chg16 (tolerance): 2.64V VDD 1.08 mos_ss -40C PU>Z1: 1.5788 against 1.6045 mA

### leakage

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 180 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| held stated | 180 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| pattern | 36 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| code | 40 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| tolerance | 120 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |

Where each candidate's largest is:

* old (held light): 1.2V mos_ss -40C PD1>PD: 1.864e+06 against 1.864e+06 pA
* spec (held light): 1.2V mos_ss -40C PD1>PD: 1.864e+06 against 1.864e+06 pA
* trtol1 (held light): 1.2V mos_ss -40C PD1>PD: 1.864e+06 against 1.864e+06 pA
* chgtol (held light): 1.2V mos_ss -40C PD1>PD: 1.864e+06 against 1.864e+06 pA
* trtol2 (held light): 1.2V mos_ss -40C PD1>PD: 1.864e+06 against 1.864e+06 pA
* chg16 (held light): 1.2V mos_ss -40C PD1>PD: 1.864e+06 against 1.864e+06 pA

### current

| kind | figures | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|
| held light | 540 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| held stated | 540 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| pattern | 108 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| code | 120 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |
| tolerance | 360 | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % | 0.00 % |

Where each candidate's largest is:

* old (held light): 1.2V mos_ss -40C PD1>PD, V09: 1086.4 against 1086.4 pA
* spec (held light): 1.2V mos_ss -40C PD1>PD, V09: 1086.4 against 1086.4 pA
* trtol1 (held light): 1.2V mos_ss -40C PD1>PD, V09: 1086.4 against 1086.4 pA
* chgtol (held light): 1.2V mos_ss -40C PD1>PD, V09: 1086.4 against 1086.4 pA
* trtol2 (held light): 1.2V mos_ss -40C PD1>PD, V09: 1086.4 against 1086.4 pA
* chg16 (held light): 1.2V mos_ss -40C PD1>PD, V09: 1086.4 against 1086.4 pA

## Verdict-level differences

* old: failures lists that differ from the reference's: 0; figures measured in one only: 0; runs in one only: 0
* spec: failures lists that differ from the reference's: 0; figures measured in one only: 0; runs in one only: 0
* trtol1: failures lists that differ from the reference's: 0; figures measured in one only: 0; runs in one only: 0
* chgtol: failures lists that differ from the reference's: 0; figures measured in one only: 0; runs in one only: 0
* trtol2: failures lists that differ from the reference's: 0; figures measured in one only: 0; runs in one only: 0
* chg16: failures lists that differ from the reference's: 0; figures measured in one only: 0; runs in one only: 0

The collected worst of each stress pair and forward junction (held, pattern and power-up VDD first runs, as the stage's figures collect them, less the runs that stopped early) against the reference's, and verdicts against stress.limit 1.32 V / stress.forward_limit 0.3 V that differ from the reference's:

| candidate | collected figures | largest difference | where | verdicts that differ |
|---|---|---|---|---|
| old | 606 | 15.19 mV | stress MD4P_a DS (2.4V mos_ss -40C Z1>PD: 1.2255 V; ref 1.2407 V) | 0 |
| spec | 606 | 3.62 mV | forward MP3_b DB (2.4V mos_sf 125C Z0>PU1: 0.2058 V; ref 0.2094 V) | 0 |
| trtol1 | 606 | 13.40 mV | stress MD4P_a DS (2.4V mos_ss -40C PU1>PD: 1.2273 V; ref 1.2407 V) | 2: forward MN3_b DB 0.2973 against 0.3061; forward MN3_c DB 0.2966 against 0.3049 |
| chgtol | 606 | 34.87 mV | stress MN2_a DS (2.4V mos_sf 125C PU>PD1: 1.1113 V; ref 1.1461 V) | 2: forward MN3_b DB 0.2794 against 0.3061; forward MN3_c DB 0.2745 against 0.3049 |
| trtol2 | 606 | 7.18 mV | forward MP3_a DB (2.4V mos_sf 125C PD1>Z1: 0.1699 V; ref 0.1770 V) | 0 |
| chg16 | 606 | 4.83 mV | forward MRP_T1 DB (1.2V mos_tt 27C Z0>PU: 0.2471 V; ref 0.2520 V) | 0 |

## The reference's own check: ref (unit / 4) against ref2 (unit / 8)

On ref2's subset: held light 30, held stated 30, pattern 6, code 16, power-up 10ns 4, power-up 10us 4 runs.

| kind | stress | forward | forward > 0 | delay | slew | energy | peak | peak >= 1 mA | leakage | current |
|---|---|---|---|---|---|---|---|---|---|---|
| held light | 0.55 mV | 0.84 mV | 0.84 mV | 0.02 ps | 0.03 ps | 0.01 % | 1.72 uA | 0.06 % | 0.00 % | 0.00 % |
| held stated | 0.95 mV | 0.95 mV | 0.95 mV | 0.04 ps | 0.01 ps | 0.00 % | 2.12 uA | 0.10 % | 0.00 % | 0.00 % |
| pattern | 1.45 mV | 1.45 mV | 0.95 mV | - | - | 0.00 % | 0.18 uA | 0.00 % | 0.00 % | 0.00 % |
| code | 0.93 mV | 0.93 mV | 0.93 mV | 0.03 ps | 0.01 ps | 0.00 % | 0.46 uA | 0.01 % | 0.00 % | 0.00 % |
| power-up 10ns | 0.05 mV | 0.03 mV | 0.03 mV | - | - | - | - | - | - | - |
| power-up 10us | 0.02 mV | 0.01 mV | 0.01 mV | - | - | - | - | - | - | - |

Where the largest of each class is:

* stress (pattern): 2.4V mos_ss -40C 5.25pF PD>pattern, MD4P_a DB: 947.33 against 945.87 mV
* forward (pattern): 2.4V mos_ss -40C 5.25pF PD>pattern, NWell X4_a SUB-NW: -252.67 against -254.13 mV
* forward > 0 (held stated): 2.4V mos_ss -40C 5.25pF PD1>PD, NWell X4_b SUB-NW: 21.169 against 20.219 mV
* delay (held stated): 2.4V mos_ss -40C 5.25pF PU>PD1: 1023.1 against 1023.1 ps
* slew (held light): 2.4V mos_ss -40C Z1>PD: 167.73 against 167.76 ps
* energy (held light): 2.4V mos_ss -40C Z1>PU1: 664.81 against 664.87 fJ
* peak (held stated): 2.4V mos_ss -40C 5.25pF PU>PD: 2039.9 against 2042 uA
* peak >= 1 mA (held stated): 2.4V mos_ss -40C 5.25pF PU>PD: 2.0399 against 2.042 mA
* leakage (code): 1.2V mos_ff 27C 5.25pF PDall>PUall: 2.0534e+06 against 2.0534e+06 pA
* current (code): 1.2V mos_ff 27C 5.25pF PDall>PUall, V09: 26860 against 26860 pA
* failures lists that differ: 0

## CPU

Transient CPU (ngspice user + system, from runner.LEDGER) of each kind's runs, over the old control's for the same runs; the operating-point hints (op_hint, shared by runs from one state and independent of the step control) are not in it. The variants' runs went to one pool side by side, so each met the same load; CPU time itself grows with the machine's load (its other work shares the cores' caches and pipelines), so only ratios of runs made together are given. The held point 2.4 V mos_ss -40 C ran first, in the smoke run (every variant but chg16): it is left out of the first table and given alone in the second. Where a variant ran other runs than old (ref2: a subset; chg16: its first held point in the full run too) the ratio is per run; `all` weighs each kind's CPU per run by old's runs of that kind.

Full run (every held point but the first; the code, power-up and tolerance runs):

| kind | old | spec | trtol1 | chgtol | trtol2 | chg16 | ref | ref2 | old's CPU per run |
|---|---|---|---|---|---|---|---|---|---|
| held light | 1.00 | 0.52 | 0.36 | 0.37 | 0.45 | 0.46 (per run) | 3.21 | - | 2.55 s |
| held stated | 1.00 | 0.52 | 0.38 | 0.39 | 0.45 | 0.46 (per run) | 3.26 | - | 2.11 s |
| pattern | 1.00 | 0.76 | 0.40 | 0.43 | 0.59 | 0.64 (per run) | 4.09 | - | 8.90 s |
| code | 1.00 | 0.64 | 0.44 | 0.46 | 0.54 | 0.56 | 3.70 | 6.59 (per run) | 2.27 s |
| power-up 10ns | 1.00 | 0.35 | 0.42 | 0.40 | 0.47 | 0.35 | 3.18 | 6.44 | 6.08 s |
| power-up 10us | 1.00 | 1.12 | 1.21 | 1.17 | 1.24 | 1.11 | 3.69 | 7.38 | 11.94 s |
| tolerance | 1.00 | 0.50 | 0.39 | 0.37 | 0.45 | 0.47 | 3.22 | - | 2.41 s |
| all | 1.00 | 0.59 | 0.41 | 0.42 | 0.51 | 0.52 | 3.44 | - | |

Smoke run (the held point 2.4 V mos_ss -40 C, every variant but chg16 side by side):

| kind | old | spec | trtol1 | chgtol | trtol2 | chg16 | ref | ref2 | old's CPU per run |
|---|---|---|---|---|---|---|---|---|---|
| held light | 1.00 | 0.51 | 0.35 | 0.41 | 0.44 | - | 3.09 | 5.77 | 2.25 s |
| held stated | 1.00 | 0.57 | 0.39 | 0.40 | 0.46 | - | 3.40 | 6.04 | 2.39 s |
| pattern | 1.00 | 0.74 | 0.42 | 0.39 | 0.62 | - | 3.82 | 8.41 | 7.63 s |
| all | 1.00 | 0.59 | 0.38 | 0.40 | 0.49 | - | 3.39 | - | |

Op-hint CPU, all kinds, over the old control's transient CPU: old 0.05, spec 0.04, trtol1 0.05, chgtol 0.05, trtol2 0.05, chg16 0.05 (variants whose `option` lines are the same share their op hints: each is charged to whichever asked first).

## Every candidate against the proposed convergence tolerance

A figure is within when |candidate - ref| <= max(rel x |ref|, abs); the cell is the largest |candidate - ref| / allowed over every figure of that class in every run of the study (1.00 = at the tolerance), and in brackets how many figures are beyond it.

| class | rel | abs | old | spec | trtol1 | chgtol | trtol2 | chg16 |
|---|---|---|---|---|---|---|---|---|
| stress | 0 | 10 mV | 2.25 (992) | 0.64 (0) | 5.56 (3098) | 7.20 (5996) | 1.33 (182) | 0.75 (0) |
| forward | 0 | 10 mV | 2.25 (442) | 0.60 (0) | 5.56 (1518) | 7.24 (2339) | 1.33 (59) | 0.61 (0) |
| delay | 0.01 | 1 ps | 0.13 (0) | 0.10 (0) | 0.17 (0) | 0.50 (0) | 0.20 (0) | 0.11 (0) |
| slew | 0.01 | 1 ps | 0.62 (0) | 0.37 (0) | 1.38 (7) | 3.18 (58) | 0.58 (0) | 0.46 (0) |
| energy | 0.01 | 1 fJ | 0.09 (0) | 0.18 (0) | 0.81 (0) | 1.13 (5) | 0.34 (0) | 0.18 (0) |
| peak | 0.02 | 50 uA | 1.94 (18) | 0.40 (0) | 1.08 (4) | 1.95 (13) | 0.46 (0) | 0.58 (0) |
| leakage | 0.01 | 1 pA | 0.00 (0) | 0.00 (0) | 0.00 (0) | 0.00 (0) | 0.00 (0) | 0.00 (0) |
| current | 0.01 | 1 pA | 0.00 (0) | 0.00 (0) | 0.00 (0) | 0.00 (0) | 0.00 (0) | 0.00 (0) |

Where the chosen control (spec) comes nearest to it, per class:

* stress, 0.64 (held light): 2.4V mos_sf 125C Z0>PU, MP2_c DB: 1197 against 1203.5 mV
* forward, 0.60 (pattern): 1.2V mos_ss -40C 5.25pF PD1>pattern, MFP_T4 DB: 187.44 against 193.48 mV
* delay, 0.10 (code): 1.2V mos_fs 27C 5.25pF PUall>PDall: 702.85 against 702.15 ps
* slew, 0.37 (held light): 2.4V mos_ss -40C PU>PD1: 200.91 against 200.16 ps
* energy, 0.18 (held stated): 2.4V mos_sf 125C 5.25pF PU1>Z1: 301.69 against 302.22 fJ
* peak, 0.40 (held light): 2.4V mos_ss -40C PU>Z0: 1942.7 against 1962.5 uA
* leakage, 0.00 (held light): 1.2V mos_ss -40C PD1>PD: 1.864e+06 against 1.864e+06 pA
* current, 0.00 (held light): 1.2V mos_ss -40C PD1>PD, V09: 1086.4 against 1086.4 pA

## The independent deck under spec's control

frast.signoff.remeasure on 144 runs of spec (the worst of each stress pair and junction, each reported scenario's worst, every code-bench edge, the timing edges and the static currents at mos_tt 27 C), 968 figures, against the bench under the spec's resim tolerances (frast.agreement.within): 968 agree, 0 do not.
* stress/forward: 616 figures, largest difference 0.00486 mV (stress MN2_b DS, 2.4V mos_sf 125C PU>PD)
* delay/slew: 176 figures, largest difference 0.00452 ps (slew PD1>PU1 2.4V mos_tt 27C 5.25pF, 2.4V mos_tt 27C 5.25pF PD1>PU1)
* energy: 88 figures, largest difference 0.0525 fJ (energy 2.4V mos_tt 27C 5.25pF PDall>PUall, 2.4V mos_tt 27C 5.25pF PDall>PUall)
* peak/leakage/current: 88 figures, largest difference 51.2 nA (peak 2.4V mos_fs 27C 5.25pF PDall>PUall, 2.4V mos_fs 27C 5.25pF PDall>PUall)

Among them the runs that stopped before their end (the gated power-up, VDD first, 10 ns): the independent deck stops where the bench does, so the two agree on the same cut waveforms:

* 2.4V mos_sf -40C power-up VDD first 10ns: the bench stopped at 10.96 ns (node nn2_a), the independent deck stopped at 10.96 ns
* 2.4V mos_ss -40C power-up VDD first 10ns: the bench stopped at 10.90 ns (node nn2_a), the independent deck stopped at 10.90 ns
