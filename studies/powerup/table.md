# The power-up that stops: why, and what gets it to its end

Written by `studies/powerup/study.py` (`--table-only` rewrites it from the run's summary.json). ngspice-45 (its level-1 diode), the kit's isolbox (cornerDIO.lib, diodes.lib), frast_drvstage's extracted netlist; the stage's decks are held.plan_power_up's with sim.op_hint's nodesets, as sim.simulate runs them; 4 ngspice at a time (`taskset -c 4-7`), one thread each.

## The cause: a step in dincaparea's sidewall charge at fc*php

dpwdnw's `dincaparea` (is=1e-25; cj=967.2e-18, mj=0.3436, vj=0.7312; cjsw=436e-18, mjsw=0.3234, php=0.7036; pj = the well's perimeter - 3) carries the p-well's junction capacitance.  Above fc*php (fc = 0.5, php at the temperature by tlevc=0) ngspice's level-1 diode writes the sidewall's depletion charge from the *bottom* junction's F1 (vj, mj) instead of the sidewall's own (php, mjsw) (its dioload.c, read through the search tool): the charge steps by Cjsw(T) x (F1(vj,mj) - F1(php,mjsw)) there, while the capacitance it reports is continuous.  The p-well forced across it by a source (`qv`: the stage's GP3 well, w = 8.425 um, l = 5.595 um, ring at 0 V):

| T | vj(T) | php(T) | wall = fc*php(T) | charge step predicted | charge step simulated, at | kit - reference below the wall | kit - reference above it |
|---|---|---|---|---|---|---|---|
| -40 C | 0.8486 V | 0.8271 V | 0.41357 V | 1.0107e-16 C | 1.0107e-16 C, 0.41353-0.41363 V | 0.0e+00 C (charge up to 1.54e-14 C) | 1.0107e-16 C (spread 3e-23) |
| 27 C | 0.7312 V | 0.7036 V | 0.35180 V | 1.2983e-16 C | 1.2983e-16 C, 0.35173-0.35183 V | 0.0e+00 C (charge up to 1.70e-14 C) | 1.2983e-16 C (spread 5e-23) |
| 125 C | 0.5478 V | 0.5112 V | 0.25560 V | 1.7753e-16 C | 1.7753e-16 C, 0.25553-0.25563 V | 0.0e+00 C (charge up to 2.01e-14 C) | 1.7753e-16 C (spread 3e-23) |

The reference (`isolbox_split`, not committed: written from the kit's diodes.lib into the run folder) is dincaparea as two junctions, the bottom (pj=0) and the sidewall as a bottom junction of its own (cj=cjsw, vj=php, mj=mjsw, area = the same perimeter).  Below the wall its charge is the kit diode's to the last digit; above it the kit's is the reference's plus the constant step.  The diode's current at the wall is nothing (is=1e-25): the forward bias matters only through where the charge steps.

A charge step is a node that must take a finite charge at one voltage.  The integration formula at a step h has no solution unless the node, driven freely over h, would pass the wall by about k x dQ/C (k = 1 backward Euler, 2 trapezoid): a shorter step fails Newton, ngspice cuts it by 8 and it fails again, down to 'Timestep too small'.  The p-well driven 0 -> 0.45 V in 10 ns through a resistor onto 50 fF (`drive`; the ring and substrate at 0 V, at -40 C the wall, 0.41357 V, is met near the ramp's end):

| T | model | R | tmax | reaches | v(pw) there | ngspice |
|---|---|---|---|---|---|---|
| -40 C | kit | 1k | 10p | 10.2739 ns | 0.41357 V | Timestep too small; time = 1.02739e-08, timestep = 1.25e-23: trouble with node "pw" |
| -40 C | kit | 1k | 1n | 33.0000 ns | 0.45000 V | ends |
| -40 C | kit | 10k | 10p | 11.0181 ns | 0.41357 V | Timestep too small; time = 1.10181e-08, timestep = 1.25e-23: trouble with node "pw" |
| -40 C | kit | 10k | 1n | 33.0000 ns | 0.45000 V | ends |
| -40 C | split | 1k | 10p | 33.0000 ns | 0.45000 V | ends |
| -40 C | split | 1k | 1n | 33.0000 ns | 0.45000 V | ends |
| -40 C | split | 10k | 10p | 33.0000 ns | 0.45000 V | ends |
| -40 C | split | 10k | 1n | 33.0000 ns | 0.45000 V | ends |
| 27 C | kit | 1k | 10p | 8.9034 ns | 0.35180 V | Timestep too small; time = 8.90344e-09, timestep = 1.25e-23: trouble with node "pw" |
| 27 C | kit | 1k | 1n | 33.0000 ns | 0.45000 V | ends |
| 27 C | kit | 10k | 10p | 9.6653 ns | 0.35180 V | Timestep too small; time = 9.6653e-09, timestep = 1.25e-23: trouble with node "pw" |
| 27 C | kit | 10k | 1n | 33.0000 ns | 0.45000 V | ends |
| 27 C | split | 1k | 10p | 33.0000 ns | 0.45000 V | ends |
| 27 C | split | 1k | 1n | 33.0000 ns | 0.45000 V | ends |
| 27 C | split | 10k | 10p | 33.0000 ns | 0.45000 V | ends |
| 27 C | split | 10k | 1n | 33.0000 ns | 0.45000 V | ends |
| 125 C | kit | 1k | 10p | 6.7687 ns | 0.25560 V | Timestep too small; time = 6.76873e-09, timestep = 1.25e-23: trouble with node "pw" |
| 125 C | kit | 1k | 1n | 33.0000 ns | 0.44976 V | ends |
| 125 C | kit | 10k | 10p | 7.5555 ns | 0.25560 V | Timestep too small; time = 7.55549e-09, timestep = 1.25e-23: trouble with node "pw" |
| 125 C | kit | 10k | 1n | 33.0000 ns | 0.44769 V | ends |
| 125 C | split | 1k | 10p | 33.0000 ns | 0.44976 V | ends |
| 125 C | split | 1k | 1n | 33.0000 ns | 0.44976 V | ends |
| 125 C | split | 10k | 10p | 33.0000 ns | 0.44769 V | ends |
| 125 C | split | 10k | 1n | 33.0000 ns | 0.44769 V | ends |

Across the wall mid-ramp (0 -> 0.9 V in 20 ns through 10k onto 50 fF, -40 C) at a fixed step, the truncation test off (trtol 1e9): the step below which no crossing is found (`mid`):

| step | method | reaches | v(pw) there | ngspice |
|---|---|---|---|---|
| 5p | trap | 11.0180 ns | 0.41357 V | Timestep too small; time = 1.1018e-08, timestep = 6.25e-24: trouble with node "pw" |
| 5p | trap xmu=0 | 11.0180 ns | 0.41357 V | Timestep too small; time = 1.1018e-08, timestep = 6.25e-24: trouble with node "pw" |
| 10p | trap | 11.0180 ns | 0.41357 V | Timestep too small; time = 1.1018e-08, timestep = 1.25e-23: trouble with node "pw" |
| 10p | trap xmu=0 | 11.0180 ns | 0.41357 V | Timestep too small; time = 1.1018e-08, timestep = 1.25e-23: trouble with node "pw" |
| 20p | trap | 11.0178 ns | 0.41357 V | Timestep too small; time = 1.10178e-08, timestep = 2.5e-23: trouble with node "pw" |
| 20p | trap xmu=0 | 11.0179 ns | 0.41357 V | Timestep too small; time = 1.10179e-08, timestep = 2.5e-23: trouble with node "pw" |
| 30p | trap | 11.0177 ns | 0.41357 V | Timestep too small; time = 1.10177e-08, timestep = 3.75e-23: trouble with node "pw" |
| 30p | trap xmu=0 | 11.0178 ns | 0.41357 V | Timestep too small; time = 1.10178e-08, timestep = 3.75e-23: trouble with node "pw" |
| 50p | trap | 33.0000 ns | 0.85667 V | ends |
| 50p | trap xmu=0 | 33.0000 ns | 0.85667 V | ends |
| 70p | trap | 33.0000 ns | 0.85667 V | ends |
| 70p | trap xmu=0 | 33.0000 ns | 0.85667 V | ends |
| 100p | trap | 33.0000 ns | 0.85667 V | ends |
| 100p | trap xmu=0 | 33.0000 ns | 0.85667 V | ends |

## The stage's power-up, VDD first, 10 ns: where each run stops

Each stop is a p-well's forward bias into its ring (IOVDD, still 0 V) at the wall of its temperature; with the reference model every run ends.  Forward bias: the largest over the isolated p-wells (NN1, NN2, NR_T, GP3, X1, VG2), the base run's up to where it stopped.

| run | base stops at | its largest forward bias | wall | reference: largest forward bias (whole run) |
|---|---|---|---|---|
| mos_tt_-40C | 10.760 ns | 0.4136 V (NN2_a) | 0.41357 V | 0.4232 V (NN2_a) |
| mos_tt_27C | 9.595 ns | 0.3518 V (NN2_a) | 0.35180 V | 0.4028 V (NN2_a) |
| mos_tt_125C | 7.821 ns | 0.2556 V (NN2_a) | 0.25560 V | 0.3454 V (NN1_a) |
| mos_ss_-40C | 10.903 ns | 0.4136 V (NN2_a) | 0.41357 V | 0.4190 V (NR_T1) |
| mos_ss_27C | 9.763 ns | 0.3518 V (NN2_a) | 0.35180 V | 0.4087 V (NR_T1) |
| mos_ss_125C | 7.939 ns | 0.2556 V (NN2_a) | 0.25560 V | 0.3760 V (NN1_a) |
| mos_ff_-40C | ends | 0.4129 V (NN1_a) | 0.41357 V | 0.4129 V (NN1_a) |
| mos_ff_27C | 9.915 ns | 0.3518 V (NN1_a) | 0.35180 V | 0.3752 V (NN1_a) |
| mos_ff_125C | 8.347 ns | 0.2556 V (NN1_b) | 0.25560 V | 0.2988 V (NN1_b) |
| mos_sf_-40C | 10.964 ns | 0.4136 V (NN2_a) | 0.41357 V | 0.4149 V (NN2_a) |
| mos_sf_27C | 14.369 ns | 0.3890 V (NN1_a) | 0.35180 V | 0.3898 V (NN1_a) |
| mos_sf_125C | 8.093 ns | 0.2556 V (NN1_b) | 0.25560 V | 0.3261 V (NN1_a) |
| mos_fs_-40C | 10.649 ns | 0.4136 V (NN2_a) | 0.41357 V | 0.4290 V (NR_T1) |
| mos_fs_27C | 9.509 ns | 0.3518 V (NN2_a) | 0.35180 V | 0.4127 V (NN2_a) |
| mos_fs_125C | 7.743 ns | 0.2556 V (NN2_a) | 0.25560 V | 0.3618 V (NN1_a) |

## The candidates

Each one on the 15 runs (5 corners x 3 temperatures).  'to base': the largest difference of any node voltage to the base run, over the time both have (up to where the base stopped; a restart from its start time on).  'to reference': of a run that ends, the largest difference to the reference run over the whole run.

| candidate | what | ends | where the others stop (ns) | to base, largest | to reference, largest |
|---|---|---|---|---|---|
| base | the bench's deck as it is | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | - | 0.000 mV (NR_T1, mos_ff_-40C, 33.00 ns) |
| noopiter | `option noopiter` | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.000 mV (X1_a, mos_ff_-40C, 24.54 ns) | 0.000 mV (NR_T1, mos_ff_-40C, 33.00 ns) |
| gminsteps | `option gminsteps=20` | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.000 mV (NP1_c, mos_sf_27C, 14.37 ns) | 0.000 mV (NR_T1, mos_ff_-40C, 33.00 ns) |
| srcsteps | `option srcsteps=20` | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.000 mV (NP1_c, mos_sf_27C, 14.37 ns) | 0.000 mV (NR_T1, mos_ff_-40C, 33.00 ns) |
| ramptime | `option ramptime=1n` | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.000 mV (NP1_c, mos_sf_27C, 14.37 ns) | 0.000 mV (NR_T1, mos_ff_-40C, 33.00 ns) |
| klu_control | `option klu` in the control block | 0/15 | mos_tt_-40C at 0 (no waveform), mos_tt_27C at 0 (no waveform), mos_tt_125C at 0 (no waveform), mos_ss_-40C at 0 (no waveform), mos_ss_27C at 0 (no waveform), mos_ss_125C at 0 (no waveform), mos_ff_-40C at 0 (no waveform), mos_ff_27C at 0 (no waveform), mos_ff_125C at 0 (no waveform), mos_sf_-40C at 0 (no waveform), mos_sf_27C at 0 (no waveform), mos_sf_125C at 0 (no waveform), mos_fs_-40C at 0 (no waveform), mos_fs_27C at 0 (no waveform), mos_fs_125C at 0 (no waveform) | - | - |
| klu | `.options klu` in the circuit (nodesets on source-set nodes dropped) | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.000 mV (NR_T1, mos_ff_-40C, 24.76 ns) | 0.000 mV (NR_T1, mos_ff_-40C, 33.00 ns) |
| xmu0.2 | `option xmu=0.2` (trapezoid damped) | 1/15 | mos_tt_-40C 10.77, mos_tt_27C 9.60, mos_tt_125C 7.83, mos_ss_-40C 12.65, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.94, mos_ff_125C 8.37, mos_sf_-40C 10.97, mos_sf_27C 9.83, mos_sf_125C 8.10, mos_fs_-40C 10.66, mos_fs_27C 9.51, mos_fs_125C 7.74 | 5.137 mV (VG4_b, mos_sf_-40C, 5.84 ns) | 5.023 mV (VG4_b, mos_ff_-40C, 5.00 ns) |
| xmu0 | `option xmu=0` | 1/15 | mos_tt_-40C 12.15, mos_tt_27C 9.61, mos_tt_125C 7.83, mos_ss_-40C 12.51, mos_ss_27C 9.77, mos_ss_125C 7.93, mos_ff_27C 9.95, mos_ff_125C 8.38, mos_sf_-40C 10.98, mos_sf_27C 9.83, mos_sf_125C 8.11, mos_fs_-40C 10.66, mos_fs_27C 9.52, mos_fs_125C 7.74 | 8.862 mV (VG4_b, mos_ss_-40C, 6.00 ns) | 7.201 mV (VG4_b, mos_ff_-40C, 5.00 ns) |
| gear6 | `option method=gear maxord=6` | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 9.82, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.655 mV (NP1_a, mos_ff_-40C, 15.00 ns) | 0.655 mV (NP1_a, mos_ff_-40C, 15.00 ns) |
| rshunt1e9 | `option rshunt=1e9` (1 nA/V from every node) | 1/15 | mos_tt_-40C 12.19, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.97, mos_sf_27C 14.36, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 4.798 mV (X1_b, mos_ff_-40C, 33.00 ns) | 4.798 mV (X1_b, mos_ff_-40C, 33.00 ns) |
| trtol7 | `option trtol=7` (ngspice's default) | 8/15 | mos_tt_-40C 12.20, mos_tt_27C 16.79, mos_ss_-40C 12.58, mos_ss_125C 7.94, mos_sf_-40C 10.96, mos_sf_125C 8.09, mos_fs_27C 9.51 | 1.026 mV (NN2_b, mos_ff_-40C, 28.46 ns) | 3.293 mV (NP1_a, mos_fs_125C, 11.08 ns) |
| chgtol14 | `option chgtol=1e-14` (ngspice's default) | 9/15 | mos_tt_27C 9.60, mos_ss_-40C 12.58, mos_ss_125C 7.94, mos_sf_-40C 10.96, mos_sf_125C 8.09, mos_fs_27C 9.51 | 1.333 mV (NN2_b, mos_ff_-40C, 28.21 ns) | 3.294 mV (NP1_a, mos_fs_125C, 11.06 ns) |
| ngspice_default | `option trtol=7 chgtol=1e-14`: ngspice's default step control | 9/15 | mos_tt_27C 9.60, mos_ss_-40C 12.58, mos_ss_125C 7.94, mos_sf_-40C 10.96, mos_sf_125C 8.09, mos_fs_27C 9.51 | 1.404 mV (NN2_b, mos_ff_-40C, 28.20 ns) | 4.766 mV (VG1_c, mos_tt_-40C, 19.48 ns) |
| relax30m | trtol 1e9 while a p-well is within 30 mV of the wall (stop when / resume) | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.032 mV (NP1_a, mos_sf_27C, 13.10 ns) | 0.006 mV (NR_T1, mos_ff_-40C, 10.32 ns) |
| relax60m_be | trtol 1e9 and xmu 0 within 60 mV of the wall | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.360 mV (NP1_a, mos_sf_27C, 13.19 ns) | 0.191 mV (NP1_a, mos_ff_-40C, 14.69 ns) |
| fine_near_stop | breakpoints every 1 ps within 50 ps of the base run's stop | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.59, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.183 mV (NP1_c, mos_ff_27C, 9.87 ns) | 0.020 mV (NN2_c, mos_ff_-40C, 32.95 ns) |
| restart0.3ns | restarted 0.3 ns before the base run's stop from its state there (.ic) | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.59, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.300 mV (GN3, mos_fs_27C, 9.36 ns) | 0.042 mV (NN2_c, mos_ff_-40C, 32.78 ns) |
| restart1ns | restarted 1 ns before the stop | 1/15 | mos_tt_-40C 10.76, mos_tt_27C 9.60, mos_tt_125C 7.82, mos_ss_-40C 10.90, mos_ss_27C 9.76, mos_ss_125C 7.94, mos_ff_27C 9.92, mos_ff_125C 8.35, mos_sf_-40C 10.96, mos_sf_27C 14.37, mos_sf_125C 8.09, mos_fs_-40C 10.65, mos_fs_27C 9.51, mos_fs_125C 7.74 | 0.557 mV (NP1_a, mos_sf_27C, 13.74 ns) | 0.126 mV (NN2_c, mos_ff_-40C, 32.10 ns) |
| rounded_end | VDD's ramp with a rounded end (parabola over its last 20 %), 0-100 % in 10 ns | 2/15 | mos_tt_-40C 10.08, mos_tt_27C 8.73, mos_tt_125C 7.14, mos_ss_-40C 10.38, mos_ss_27C 8.90, mos_ss_125C 7.26, mos_ff_27C 8.95, mos_ff_125C 7.52, mos_sf_27C 8.91, mos_sf_125C 7.35, mos_fs_-40C 9.87, mos_fs_27C 8.67, mos_fs_125C 7.08 | 149.715 mV (GN3, mos_ss_-40C, 9.05 ns) | 120.783 mV (GN3, mos_sf_-40C, 8.11 ns) |
| smoothstep | VDD's ramp as 3s^2 - 2s^3, 0-100 % in 10 ns | 2/15 | mos_tt_-40C 10.05, mos_tt_27C 8.63, mos_tt_125C 7.26, mos_ss_-40C 10.35, mos_ss_27C 8.84, mos_ss_125C 7.37, mos_ff_27C 8.80, mos_ff_125C 7.41, mos_sf_27C 8.80, mos_sf_125C 7.36, mos_fs_-40C 9.83, mos_fs_27C 8.60, mos_fs_125C 7.23 | 158.504 mV (GN3, mos_ss_-40C, 9.00 ns) | 128.926 mV (GN3, mos_sf_-40C, 8.50 ns) |
| split | REFERENCE, not bench-side: isolbox_split (the sidewall charge continuous) | 15/15 | - | 2.917 mV (NP1_a, mos_sf_27C, 13.04 ns) | - |

The 45 runs that already end (VDDIO first; VDD first with the 10 us ramp): base 45/45 end, reference 45/45; the reference against the base: largest 0.829 mV (VG4_a, mos_sf_125C_VDDIO_first_10ns, 20.75 ns; the two models' charges are the same there, the difference is the step control's: two diodes' truncation tests instead of one).  Their largest p-well forward bias: 0.1456 V, below every wall: no candidate that acts only at the wall changes them.

## Reading

* Every stop is at the wall, with every control that leaves the charge law alone: the solver (SPARSE, KLU), the operating point's options (noopiter, gminsteps, srcsteps, ramptime: the start is right, the stop comes 8-14 ns later), damping (xmu), gear, rshunt, finer steps near the stop (they make it worse: the crossing needs a long step, not a short one), a restart from the state before it (it approaches the wall with short steps again), the truncation test off near the wall (the steps there are also held short by the inputs' breakpoints, every 0.5 ns along the ramp, and by Newton's own failures).
* Looser step control everywhere (trtol 7, chgtol 1e-14, both) gets 8-9 of 15 across by chance (a long step happening to fall on the wall) and moves the one run that ended (mos_ff -40 C) by 1.0-1.4 mV (they were not run on the other 45); a run that crosses carries the spurious charge step into the node (1.5-4.8 mV from the reference afterwards).
* A rounded or S-shaped VDD ramp is still 0 to 100 % in 10 ns, but it is another stimulus (150 mV from the base before the stop) and the p-wells still reach the wall: 13 of 15 stop.
* mos_sf 27 C in the base crossed the wall upward once (a long step did) and stops on the way down at 14.37 ns; its waveforms after the upward crossing carry the step (2.9 mV from the reference).
* The figures the stopped runs gave are the wall, not the peak: with the charge continuous the p-wells' forward bias peaks at up to 0.429 V (-40 C), 0.413 V (27 C), 0.376 V (125 C).
