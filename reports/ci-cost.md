# What a CI run costs

Written by every run of the tests and of the main job (`frast/cost.py`) from
the runner's ledger: every tool run (Magic, KLayout, kpex, ngspice, Icarus)
is one job of one pool of `nproc` workers, and its CPU time (the tool and
its children, from wait4) is charged to the step that asked for it, with
the project's own threads' CPU.  A step's wall time runs from its start to
its end, its waits on the pool included (steps of every cell run at once).
One section per core count: the run on all cores and the run pinned to 2
(`taskset -c 0-1`), each of a clean clone by `.ci/run` (its stage times at
the top of the section).  The specification's goal: CI under 60 minutes on
2 cores, under 25 on 8.

## 2 cores

Commit 2f6c0e9; 2 cores (nproc).

| CI stage | wall |
|---|---|
| install | 38 s (0.6 min) |
| test | 4637 s (77.3 min) |
| all | 4675 s (77.9 min) |

| run | value |
|---|---|
| wall | 4633 s (77.2 min) |
| CPU of tool runs | 9156 s in 1956 runs |
| CPU of the project's Python (the whole process) | 50 s |
| CPU in all | 9205 s |
| cores busy on average (CPU / wall) | 1.99 of 2 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 15 s | 0 s | 62 |
| frast_casbias | 3432 s | 134 s | 1 s | 36 |
| frast_drvslice | 3413 s | 145 s | 1 s | 37 |
| frast_drvstage | 4610 s | 2556 s | 29 s | 1317 |
| frast_drvstage (limit) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (narrow) | 326 s | 317 s | 4 s | 149 |
| frast_drvstage (same) | 158 s | 130 s | 2 s | 52 |
| frast_ndly | 3364 s | 197 s | 1 s | 26 |
| frast_ndly2 | 3365 s | 187 s | 1 s | 26 |
| frast_pdly | 3367 s | 216 s | 1 s | 26 |
| frast_pdly2 | 3366 s | 203 s | 1 s | 26 |
| frast_pvtbias | 3363 s | 88 s | 0 s | 18 |
| planted | 0 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 0 s | 0 s | 0 s | 0 |
| pvt | 4092 s | 4967 s | 3 s | 181 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | bench | 2290.5 s | 3921.7 s | 2.5 s | 40 |
| frast_drvstage | held | 4283.8 s | 1950.2 s | 25.0 s | 1035 |
| pvt | remeasure | 4092.2 s | 742.2 s | 0.2 s | 35 |
| frast_drvstage (narrow) | held | 262.0 s | 267.1 s | 3.5 s | 144 |
| frast_drvstage | remeasure | 4573.0 s | 260.0 s | 1.4 s | 206 |
| pvt | damage | 512.9 s | 167.6 s | 0.1 s | 3 |
| pvt | order | 2381.8 s | 88.7 s | 0.1 s | 2 |
| frast_drvstage (same) | held | 137.3 s | 82.7 s | 1.6 s | 47 |
| frast_drvstage | damages | 4609.7 s | 69.5 s | 1.0 s | 13 |
| frast_pdly2 | sims | 3238.7 s | 64.2 s | 0.1 s | 6 |
| frast_drvstage | order | 4341.0 s | 61.5 s | 0.9 s | 36 |
| frast_drvstage | pex | 122.9 s | 62.2 s | 0.0 s | 1 |
| frast_drvslice | damages | 3362.3 s | 58.0 s | 0.1 s | 10 |
| frast_pdly | sims | 3269.6 s | 55.7 s | 0.1 s | 6 |
| frast_pdly | damages | 3323.1 s | 52.8 s | 0.1 s | 8 |
| frast_ndly2 | damages | 3308.6 s | 51.3 s | 0.1 s | 8 |
| frast_casbias | damages | 3293.8 s | 49.7 s | 0.1 s | 8 |
| frast_drvstage | drc_array | 2868.9 s | 49.2 s | 0.0 s | 1 |
| frast_ndly | damages | 3301.5 s | 49.0 s | 0.1 s | 8 |
| frast_pdly | drc_array | 2767.6 s | 48.4 s | 0.0 s | 1 |
| frast_ndly | sims | 3171.9 s | 47.9 s | 0.1 s | 6 |
| frast_ndly2 | sims | 3199.3 s | 47.2 s | 0.1 s | 6 |
| pvt | derivation | 3632.9 s | 46.7 s | 0.2 s | 101 |
| frast_drvstage | drc | 2818.1 s | 46.3 s | 0.0 s | 1 |
| frast_pdly2 | damages | 3312.6 s | 45.0 s | 0.1 s | 8 |
| frast_drvstage (narrow) | pex | 44.7 s | 44.0 s | 0.0 s | 1 |
| frast_drvstage | sims | 3461.7 s | 41.7 s | 0.0 s | 16 |
| frast_drvstage (same) | pex | 41.2 s | 39.7 s | 0.0 s | 1 |
| frast_pdly2 | drc_array | 2661.6 s | 36.6 s | 0.0 s | 1 |
| frast_ndly | drc_array | 2543.2 s | 35.4 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 2608.0 s | 34.8 s | 0.0 s | 1 |
| frast_pvtbias | damages | 3286.7 s | 34.7 s | 0.0 s | 5 |
| frast_ndly | drc | 2504.9 s | 31.8 s | 0.0 s | 1 |
| frast_pdly2 | drc | 2637.7 s | 29.1 s | 0.0 s | 1 |
| frast_pdly | drc | 2705.8 s | 28.3 s | 0.0 s | 1 |
| frast_drvslice | drc_array | 2283.0 s | 27.1 s | 0.0 s | 1 |
| frast_ndly2 | drc | 2571.0 s | 25.8 s | 0.0 s | 1 |
| frast_casbias | drc_array | 2457.1 s | 24.4 s | 0.0 s | 1 |
| frast_casbias | pex | 39.3 s | 23.4 s | 0.0 s | 1 |
| frast_casbias | drc | 2435.5 s | 20.9 s | 0.0 s | 1 |
| frast_drvslice | drc | 2216.3 s | 20.4 s | 0.0 s | 1 |
| frast_ndly | pex | 43.9 s | 19.4 s | 0.0 s | 1 |
| frast_pdly | pex | 76.9 s | 19.2 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 2402.3 s | 18.5 s | 0.0 s | 1 |
| frast_ndly2 | pex | 57.4 s | 18.0 s | 0.0 s | 1 |
| frast_drvslice | pex | 23.7 s | 17.9 s | 0.0 s | 1 |
| frast_pdly2 | pex | 60.2 s | 16.2 s | 0.0 s | 1 |
| frast_pvtbias | drc | 2361.2 s | 16.2 s | 0.0 s | 1 |
| - | - | 0.0 s | 15.3 s | 0.0 s | 62 |
| frast_drvslice | sims | 3413.3 s | 11.5 s | 0.0 s | 16 |
| frast_pvtbias | pex | 15.2 s | 7.9 s | 0.0 s | 1 |
| frast_drvstage | lvs | 2793.3 s | 6.9 s | 0.0 s | 1 |
| frast_drvstage | lvs_array | 2851.8 s | 6.2 s | 0.0 s | 1 |
| frast_drvstage (same) | lvs | 21.1 s | 6.0 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 2529.0 s | 5.9 s | 0.0 s | 1 |
| frast_pdly | lvs | 2712.1 s | 5.9 s | 0.0 s | 1 |
| frast_casbias | lvs_array | 2452.2 s | 5.4 s | 0.0 s | 1 |
| frast_ndly | lvs | 2496.8 s | 5.2 s | 0.0 s | 1 |
| frast_casbias | lvs | 2464.6 s | 5.2 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 2675.9 s | 5.0 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 2379.1 s | 5.0 s | 0.0 s | 1 |
| frast_pdly2 | lvs | 2652.3 s | 4.9 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 2407.7 s | 4.8 s | 0.0 s | 1 |
| frast_ndly2 | lvs | 2549.3 s | 4.3 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 63.6 s | 4.2 s | 0.0 s | 1 |
| frast_drvslice | lvs_array | 2231.9 s | 4.2 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 2603.2 s | 4.1 s | 0.0 s | 1 |
| frast_pdly | lvs_array | 2695.4 s | 4.0 s | 0.0 s | 1 |
| frast_drvslice | lvs | 2246.8 s | 3.9 s | 0.0 s | 1 |
| frast_casbias | sims | 3432.2 s | 3.5 s | 0.0 s | 16 |
| frast_drvstage (narrow) | layout | 3.0 s | 1.9 s | 0.1 s | 3 |
| frast_drvstage | layout | 24.3 s | 1.7 s | 0.1 s | 3 |
| frast_pdly | layout | 7.4 s | 1.6 s | 0.1 s | 2 |
| frast_ndly | layout | 5.7 s | 1.6 s | 0.0 s | 2 |
| frast_drvstage (same) | layout | 4.3 s | 1.5 s | 0.1 s | 3 |
| frast_casbias | layout | 4.6 s | 1.2 s | 0.1 s | 2 |
| frast_ndly2 | layout | 6.3 s | 1.2 s | 0.1 s | 2 |
| frast_pdly2 | layout | 6.8 s | 1.2 s | 0.0 s | 2 |
| frast_drvslice | layout | 1.5 s | 0.9 s | 0.0 s | 1 |
| frast_drvstage | lef | 3125.0 s | 0.8 s | 0.1 s | 3 |
| frast_drvslice | lef | 3354.9 s | 0.7 s | 0.0 s | 5 |
| frast_pdly | lef | 3367.1 s | 0.6 s | 0.0 s | 5 |
| frast_ndly2 | lef | 3365.3 s | 0.5 s | 0.0 s | 5 |
| frast_pdly2 | lef | 3366.1 s | 0.5 s | 0.0 s | 5 |
| frast_ndly | lef | 3364.3 s | 0.5 s | 0.0 s | 5 |
| frast_casbias | lef | 3363.6 s | 0.5 s | 0.0 s | 5 |
| frast_pvtbias | lef | 3362.9 s | 0.5 s | 0.0 s | 5 |
| frast_pvtbias | layout | 4.0 s | 0.4 s | 0.0 s | 1 |
| frast_pvtbias | sims | 2769.4 s | 0.4 s | 0.0 s | 2 |
| frast_pvtbias | unique | 4.4 s | 0.0 s | 0.4 s | 0 |
| frast_casbias | unique | 5.2 s | 0.0 s | 0.4 s | 0 |
| frast_pdly2 | unique | 7.3 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage | unique | 25.1 s | 0.0 s | 0.3 s | 0 |
| frast_ndly | unique | 6.0 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 6.8 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice | unique | 2.0 s | 0.0 s | 0.3 s | 0 |
| frast_pdly | unique | 7.9 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage | stress | 4283.9 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | stress | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 4284.0 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | figures | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 137.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | figures | 137.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 24.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | stress | 262.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | figures | 262.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 4284.1 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 3632.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 24.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 6.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 6.3 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 7.4 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 6.9 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 4.6 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 3.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 4.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 1.5 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 7.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 6.3 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 5.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 6.8 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 4.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 1.5 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 76.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.4 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | count | 0.0 s | 0.0 s | 0.0 s | 0 |

## 8 cores

Commit 2f6c0e9; 8 cores (nproc).

| CI stage | wall |
|---|---|
| install | 38 s (0.6 min) |
| test | 1465 s (24.4 min) |
| all | 1503 s (25.1 min) |

| run | value |
|---|---|
| wall | 1461 s (24.4 min) |
| CPU of tool runs | 10730 s in 1956 runs |
| CPU of the project's Python (the whole process) | 67 s |
| CPU in all | 10796 s |
| cores busy on average (CPU / wall) | 7.39 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 20 s | 0 s | 62 |
| frast_casbias | 1146 s | 151 s | 1 s | 36 |
| frast_drvslice | 1148 s | 171 s | 1 s | 37 |
| frast_drvstage | 1212 s | 3341 s | 41 s | 1364 |
| frast_drvstage (limit) | 1 s | 0 s | 0 s | 0 |
| frast_drvstage (narrow) | 208 s | 406 s | 5 s | 149 |
| frast_drvstage (same) | 101 s | 71 s | 3 s | 5 |
| frast_ndly | 1148 s | 240 s | 1 s | 26 |
| frast_ndly2 | 1148 s | 243 s | 1 s | 26 |
| frast_pdly | 1177 s | 247 s | 1 s | 26 |
| frast_pdly2 | 1176 s | 249 s | 1 s | 26 |
| frast_pvtbias | 1136 s | 104 s | 0 s | 18 |
| planted | 0 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 0 s | 0 s | 0 s | 0 |
| pvt | 1457 s | 5485 s | 3 s | 181 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | bench | 660.8 s | 3957.1 s | 2.6 s | 40 |
| frast_drvstage | held | 1145.6 s | 2612.1 s | 34.5 s | 1082 |
| pvt | remeasure | 1457.3 s | 1140.9 s | 0.2 s | 35 |
| frast_drvstage (narrow) | held | 174.0 s | 333.7 s | 4.7 s | 144 |
| frast_drvstage | remeasure | 1211.7 s | 325.1 s | 2.3 s | 206 |
| pvt | damage | 435.0 s | 209.1 s | 0.1 s | 3 |
| pvt | order | 788.3 s | 123.6 s | 0.1 s | 2 |
| frast_drvstage | order | 1176.4 s | 89.8 s | 1.4 s | 36 |
| frast_drvstage | damages | 1182.3 s | 84.4 s | 1.4 s | 13 |
| frast_pdly2 | sims | 1143.2 s | 78.5 s | 0.1 s | 6 |
| frast_pdly | sims | 1144.6 s | 75.8 s | 0.1 s | 6 |
| frast_ndly2 | sims | 1031.2 s | 73.5 s | 0.1 s | 6 |
| frast_ndly | sims | 1020.1 s | 72.8 s | 0.1 s | 6 |
| frast_drvstage (narrow) | pex | 64.2 s | 63.6 s | 0.0 s | 1 |
| frast_drvstage | sims | 1162.4 s | 63.0 s | 0.1 s | 16 |
| frast_drvstage (same) | pex | 62.9 s | 62.4 s | 0.0 s | 1 |
| frast_drvslice | damages | 1042.9 s | 61.4 s | 0.2 s | 10 |
| frast_drvstage | pex | 80.3 s | 60.3 s | 0.0 s | 1 |
| frast_ndly | damages | 1131.1 s | 59.4 s | 0.2 s | 10 |
| frast_casbias | damages | 1118.9 s | 57.5 s | 0.1 s | 8 |
| frast_ndly2 | damages | 1136.4 s | 56.7 s | 0.1 s | 10 |
| frast_pdly | damages | 1140.0 s | 56.1 s | 0.1 s | 10 |
| pvt | derivation | 1213.2 s | 54.1 s | 0.4 s | 101 |
| frast_pdly2 | damages | 1139.8 s | 54.1 s | 0.1 s | 8 |
| frast_drvstage | drc_array | 911.3 s | 47.0 s | 0.0 s | 1 |
| frast_pdly2 | drc_array | 847.1 s | 44.6 s | 0.0 s | 1 |
| frast_pdly | drc_array | 853.6 s | 44.3 s | 0.0 s | 1 |
| frast_drvstage | drc | 902.0 s | 43.0 s | 0.0 s | 1 |
| frast_ndly | drc_array | 747.2 s | 42.8 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 786.5 s | 42.7 s | 0.0 s | 1 |
| frast_pvtbias | damages | 963.2 s | 40.0 s | 0.1 s | 7 |
| frast_pdly2 | drc | 786.8 s | 37.8 s | 0.0 s | 1 |
| frast_ndly2 | drc | 749.2 s | 35.4 s | 0.0 s | 1 |
| frast_pdly | drc | 813.8 s | 34.9 s | 0.0 s | 1 |
| frast_drvslice | drc_array | 579.6 s | 34.1 s | 0.0 s | 1 |
| frast_ndly | drc | 707.7 s | 32.8 s | 0.0 s | 1 |
| frast_casbias | drc_array | 696.3 s | 28.8 s | 0.0 s | 1 |
| frast_drvslice | drc | 55.9 s | 26.3 s | 0.0 s | 1 |
| frast_casbias | pex | 27.8 s | 23.9 s | 0.0 s | 1 |
| frast_casbias | drc | 669.0 s | 23.0 s | 0.0 s | 1 |
| frast_pdly | pex | 31.5 s | 22.1 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 25.2 s | 21.5 s | 0.0 s | 1 |
| frast_pvtbias | drc | 23.6 s | 20.3 s | 0.0 s | 1 |
| - | - | 0.0 s | 20.2 s | 0.0 s | 62 |
| frast_ndly2 | pex | 28.6 s | 19.6 s | 0.0 s | 1 |
| frast_pdly2 | pex | 29.2 s | 19.5 s | 0.0 s | 1 |
| frast_drvslice | sims | 1147.9 s | 18.9 s | 0.1 s | 16 |
| frast_ndly | pex | 22.7 s | 18.1 s | 0.0 s | 1 |
| frast_drvslice | pex | 19.7 s | 17.4 s | 0.0 s | 1 |
| frast_pvtbias | pex | 9.8 s | 8.4 s | 0.0 s | 1 |
| frast_drvstage | lvs_array | 880.5 s | 7.3 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 33.8 s | 7.1 s | 0.0 s | 1 |
| frast_drvstage (same) | lvs | 34.8 s | 6.6 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 9.1 s | 6.6 s | 0.0 s | 1 |
| frast_casbias | lvs_array | 724.8 s | 6.6 s | 0.0 s | 1 |
| frast_drvstage | lvs | 864.2 s | 6.6 s | 0.0 s | 1 |
| frast_ndly2 | lvs | 744.3 s | 6.4 s | 0.0 s | 1 |
| frast_pdly2 | lvs | 803.7 s | 6.4 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 838.6 s | 6.2 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 8.5 s | 6.2 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 797.1 s | 6.0 s | 0.0 s | 1 |
| frast_drvslice | lvs | 491.5 s | 6.0 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 711.0 s | 6.0 s | 0.0 s | 1 |
| frast_drvslice | lvs_array | 659.2 s | 5.7 s | 0.0 s | 1 |
| frast_pdly | lvs | 767.0 s | 5.6 s | 0.0 s | 1 |
| frast_pdly | lvs_array | 817.0 s | 5.5 s | 0.0 s | 1 |
| frast_ndly | lvs | 698.5 s | 5.4 s | 0.0 s | 1 |
| frast_casbias | sims | 1145.5 s | 5.0 s | 0.0 s | 16 |
| frast_casbias | lvs | 670.9 s | 4.8 s | 0.0 s | 1 |
| frast_drvstage (same) | held | 66.1 s | 0.0 s | 2.7 s | 0 |
| frast_drvstage | layout | 5.0 s | 2.1 s | 0.1 s | 3 |
| frast_drvstage (same) | layout | 3.6 s | 2.1 s | 0.1 s | 3 |
| frast_drvstage (narrow) | layout | 3.4 s | 2.1 s | 0.1 s | 3 |
| frast_pdly2 | layout | 3.5 s | 1.7 s | 0.1 s | 2 |
| frast_pdly | layout | 3.6 s | 1.7 s | 0.1 s | 2 |
| frast_ndly | layout | 2.5 s | 1.6 s | 0.1 s | 2 |
| frast_ndly2 | layout | 3.0 s | 1.6 s | 0.1 s | 2 |
| frast_casbias | layout | 2.0 s | 1.2 s | 0.1 s | 2 |
| frast_drvslice | layout | 1.3 s | 0.9 s | 0.0 s | 1 |
| frast_ndly2 | lef | 1147.9 s | 0.8 s | 0.0 s | 3 |
| frast_drvstage | lef | 974.1 s | 0.7 s | 0.1 s | 3 |
| frast_casbias | lef | 1145.7 s | 0.7 s | 0.0 s | 5 |
| frast_ndly | lef | 1148.0 s | 0.7 s | 0.0 s | 3 |
| frast_pdly | lef | 1176.7 s | 0.7 s | 0.0 s | 3 |
| frast_pvtbias | lef | 1136.2 s | 0.7 s | 0.0 s | 3 |
| frast_drvslice | lef | 1144.8 s | 0.7 s | 0.0 s | 5 |
| frast_pdly2 | lef | 1176.5 s | 0.6 s | 0.0 s | 5 |
| frast_pvtbias | layout | 0.6 s | 0.5 s | 0.0 s | 1 |
| frast_drvstage | unique | 5.5 s | 0.0 s | 0.4 s | 0 |
| frast_ndly | unique | 2.9 s | 0.0 s | 0.4 s | 0 |
| frast_casbias | unique | 2.4 s | 0.0 s | 0.4 s | 0 |
| frast_drvslice | unique | 1.7 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 3.4 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims | 902.6 s | 0.3 s | 0.0 s | 2 |
| frast_pdly | unique | 4.5 s | 0.0 s | 0.3 s | 0 |
| frast_pdly2 | unique | 4.1 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | unique | 1.0 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage | stress | 1146.1 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (limit) | stress | 0.3 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (limit) | figures | 0.5 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 1146.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (narrow) | stress | 174.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 66.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | figures | 174.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | figures | 66.2 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 1213.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 5.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 1147.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 4.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 4.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 1.8 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 3.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 3.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 2.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 5.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 3.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 3.6 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 2.5 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 3.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 3.6 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 3.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 1.3 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 31.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 2.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.4 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | count | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
