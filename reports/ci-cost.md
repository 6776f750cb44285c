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

Commit cfe64b7; 8 cores (nproc).

| CI stage | wall |
|---|---|
| install | 24 s (0.4 min) |
| test | 904 s (15.1 min) |
| all | 928 s (15.5 min) |

| run | value |
|---|---|
| wall | 902 s (15.0 min) |
| CPU of tool runs | 6664 s in 1956 runs |
| CPU of the project's Python (the whole process) | 45 s |
| CPU in all | 6709 s |
| cores busy on average (CPU / wall) | 7.44 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 15 s | 0 s | 62 |
| frast_casbias | 713 s | 92 s | 0 s | 36 |
| frast_drvslice | 710 s | 115 s | 0 s | 37 |
| frast_drvstage | 760 s | 2172 s | 27 s | 1364 |
| frast_drvstage (limit) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (narrow) | 117 s | 276 s | 3 s | 149 |
| frast_drvstage (same) | 65 s | 44 s | 2 s | 5 |
| frast_ndly | 713 s | 147 s | 0 s | 26 |
| frast_ndly2 | 713 s | 141 s | 0 s | 26 |
| frast_pdly | 713 s | 164 s | 0 s | 26 |
| frast_pdly2 | 713 s | 164 s | 0 s | 26 |
| frast_pvtbias | 709 s | 59 s | 0 s | 18 |
| planted | 0 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 0 s | 0 s | 0 s | 0 |
| pvt | 899 s | 3275 s | 2 s | 181 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | bench | 401.7 s | 2384.2 s | 1.9 s | 40 |
| frast_drvstage | held | 714.0 s | 1683.6 s | 23.4 s | 1082 |
| pvt | remeasure | 899.5 s | 656.7 s | 0.2 s | 35 |
| frast_drvstage (narrow) | held | 99.9 s | 234.9 s | 3.2 s | 144 |
| frast_drvstage | remeasure | 760.3 s | 230.8 s | 1.6 s | 206 |
| pvt | damage | 250.7 s | 126.4 s | 0.1 s | 3 |
| pvt | order | 468.1 s | 65.7 s | 0.0 s | 2 |
| frast_drvstage | order | 734.5 s | 59.5 s | 0.9 s | 36 |
| frast_drvstage | damages | 736.3 s | 54.2 s | 0.9 s | 13 |
| frast_pdly2 | sims | 701.2 s | 53.9 s | 0.1 s | 6 |
| frast_pdly | sims | 607.2 s | 49.9 s | 0.1 s | 6 |
| frast_ndly | sims | 699.6 s | 48.7 s | 0.1 s | 6 |
| frast_drvslice | damages | 592.6 s | 46.6 s | 0.1 s | 10 |
| pvt | derivation | 759.7 s | 41.8 s | 0.3 s | 101 |
| frast_drvstage | sims | 722.6 s | 41.6 s | 0.0 s | 16 |
| frast_ndly2 | sims | 695.2 s | 39.8 s | 0.1 s | 6 |
| frast_drvstage (same) | pex | 39.9 s | 39.4 s | 0.0 s | 1 |
| frast_pdly2 | damages | 704.3 s | 38.4 s | 0.1 s | 8 |
| frast_pdly | damages | 702.1 s | 37.2 s | 0.1 s | 10 |
| frast_ndly2 | damages | 703.6 s | 36.9 s | 0.1 s | 8 |
| frast_drvstage (narrow) | pex | 35.7 s | 35.5 s | 0.0 s | 1 |
| frast_drvstage | pex | 47.8 s | 34.9 s | 0.0 s | 1 |
| frast_casbias | damages | 703.0 s | 34.5 s | 0.1 s | 8 |
| frast_ndly | damages | 703.4 s | 34.0 s | 0.1 s | 8 |
| frast_pdly | drc_array | 433.1 s | 32.8 s | 0.0 s | 1 |
| frast_drvstage | drc_array | 558.3 s | 31.0 s | 0.0 s | 1 |
| frast_pdly2 | drc_array | 520.4 s | 30.1 s | 0.0 s | 1 |
| frast_drvstage | drc | 540.2 s | 26.2 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 488.2 s | 25.3 s | 0.0 s | 1 |
| frast_ndly | drc_array | 465.0 s | 25.2 s | 0.0 s | 1 |
| frast_pvtbias | damages | 583.3 s | 23.6 s | 0.0 s | 7 |
| frast_pdly | drc | 423.5 s | 23.5 s | 0.0 s | 1 |
| frast_drvslice | drc_array | 372.2 s | 21.6 s | 0.0 s | 1 |
| frast_pdly2 | drc | 494.3 s | 20.8 s | 0.0 s | 1 |
| frast_casbias | drc_array | 457.0 s | 19.4 s | 0.0 s | 1 |
| frast_ndly | drc | 458.8 s | 19.3 s | 0.0 s | 1 |
| frast_ndly2 | drc | 487.0 s | 18.8 s | 0.0 s | 1 |
| - | - | 0.0 s | 14.5 s | 0.0 s | 62 |
| frast_drvslice | drc | 29.7 s | 14.4 s | 0.0 s | 1 |
| frast_casbias | drc | 449.9 s | 14.3 s | 0.0 s | 1 |
| frast_drvslice | sims | 709.9 s | 13.7 s | 0.0 s | 16 |
| frast_casbias | pex | 17.7 s | 12.6 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 14.0 s | 11.8 s | 0.0 s | 1 |
| frast_pdly | pex | 14.0 s | 11.8 s | 0.0 s | 1 |
| frast_ndly | pex | 16.3 s | 11.4 s | 0.0 s | 1 |
| frast_pdly2 | pex | 17.5 s | 11.3 s | 0.0 s | 1 |
| frast_ndly2 | pex | 16.8 s | 11.2 s | 0.0 s | 1 |
| frast_pvtbias | drc | 13.4 s | 11.0 s | 0.0 s | 1 |
| frast_drvslice | pex | 12.7 s | 10.8 s | 0.0 s | 1 |
| frast_pvtbias | pex | 5.6 s | 4.7 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 463.9 s | 4.2 s | 0.0 s | 1 |
| frast_drvstage | lvs_array | 552.3 s | 4.2 s | 0.0 s | 1 |
| frast_drvstage | lvs | 532.3 s | 4.1 s | 0.0 s | 1 |
| frast_pdly2 | lvs | 489.2 s | 4.0 s | 0.0 s | 1 |
| frast_pdly | lvs_array | 429.4 s | 3.9 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 505.5 s | 3.8 s | 0.0 s | 1 |
| frast_casbias | lvs_array | 466.2 s | 3.8 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 16.8 s | 3.7 s | 0.0 s | 1 |
| frast_drvstage (same) | lvs | 22.8 s | 3.7 s | 0.0 s | 1 |
| frast_drvslice | lvs | 20.6 s | 3.6 s | 0.0 s | 1 |
| frast_ndly | lvs | 457.0 s | 3.6 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 470.8 s | 3.6 s | 0.0 s | 1 |
| frast_drvslice | lvs_array | 301.0 s | 3.5 s | 0.0 s | 1 |
| frast_casbias | lvs | 470.6 s | 3.5 s | 0.0 s | 1 |
| frast_pdly | lvs | 408.1 s | 3.4 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 4.8 s | 3.4 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 4.8 s | 3.3 s | 0.0 s | 1 |
| frast_ndly2 | lvs | 465.5 s | 3.3 s | 0.0 s | 1 |
| frast_casbias | sims | 711.9 s | 2.9 s | 0.0 s | 16 |
| frast_drvstage (same) | held | 41.9 s | 0.0 s | 1.8 s | 0 |
| frast_drvstage (narrow) | layout | 2.3 s | 1.5 s | 0.1 s | 3 |
| frast_drvstage (same) | layout | 2.1 s | 1.3 s | 0.1 s | 3 |
| frast_drvstage | layout | 3.1 s | 1.2 s | 0.1 s | 3 |
| frast_ndly2 | layout | 1.9 s | 1.0 s | 0.0 s | 2 |
| frast_pdly | layout | 1.4 s | 0.9 s | 0.0 s | 2 |
| frast_pdly2 | layout | 2.5 s | 0.9 s | 0.1 s | 2 |
| frast_ndly | layout | 1.7 s | 0.9 s | 0.0 s | 2 |
| frast_casbias | layout | 1.7 s | 0.8 s | 0.0 s | 2 |
| frast_drvslice | layout | 0.9 s | 0.6 s | 0.0 s | 1 |
| frast_drvslice | lef | 710.0 s | 0.6 s | 0.0 s | 5 |
| frast_ndly | lef | 713.1 s | 0.5 s | 0.0 s | 5 |
| frast_pdly | lef | 713.0 s | 0.5 s | 0.0 s | 3 |
| frast_ndly2 | lef | 713.1 s | 0.5 s | 0.0 s | 5 |
| frast_pdly2 | lef | 713.3 s | 0.5 s | 0.0 s | 5 |
| frast_drvstage | lef | 577.7 s | 0.5 s | 0.0 s | 3 |
| frast_casbias | lef | 713.0 s | 0.5 s | 0.0 s | 5 |
| frast_pvtbias | lef | 708.7 s | 0.4 s | 0.0 s | 3 |
| frast_pvtbias | layout | 0.5 s | 0.4 s | 0.0 s | 1 |
| frast_pvtbias | sims | 554.3 s | 0.3 s | 0.0 s | 2 |
| frast_pvtbias | unique | 0.7 s | 0.0 s | 0.2 s | 0 |
| frast_pdly2 | unique | 2.9 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage | unique | 3.5 s | 0.0 s | 0.2 s | 0 |
| frast_pdly | unique | 1.6 s | 0.0 s | 0.2 s | 0 |
| frast_ndly | unique | 2.3 s | 0.0 s | 0.2 s | 0 |
| frast_drvslice | unique | 1.1 s | 0.0 s | 0.2 s | 0 |
| frast_ndly2 | unique | 2.4 s | 0.0 s | 0.2 s | 0 |
| frast_casbias | unique | 1.9 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage | stress | 714.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | stress | 0.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 714.6 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | figures | 0.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (narrow) | stress | 99.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | figures | 100.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 41.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | figures | 41.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 3.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 715.2 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 759.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 1.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 2.4 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 2.9 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 1.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 3.1 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 1.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 2.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 1.9 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 1.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 1.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 1.9 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 2.5 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.2 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 1.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 1.0 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 17.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 1.9 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.4 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | count | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
