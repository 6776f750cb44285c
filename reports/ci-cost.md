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

Commit 5f191f7; 8 cores (nproc).

| CI stage | wall |
|---|---|
| install | 30 s (0.5 min) |
| test | 1901 s (31.7 min) |
| all | 1931 s (32.2 min) |

| run | value |
|---|---|
| wall | 1897 s (31.6 min) |
| CPU of tool runs | 14620 s in 4239 runs |
| CPU of the project's Python (the whole process) | 140 s |
| CPU in all | 14760 s |
| cores busy on average (CPU / wall) | 7.78 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 24 s | 0 s | 76 |
| frast_casbias | 936 s | 127 s | 1 s | 36 |
| frast_drvslice | 1108 s | 229 s | 1 s | 37 |
| frast_drvslice_b | 923 s | 144 s | 1 s | 37 |
| frast_drvslice_c | 927 s | 154 s | 1 s | 37 |
| frast_drvstage | 1860 s | 6785 s | 97 s | 3227 |
| frast_drvstage (limit) | 8 s | 5 s | 1 s | 6 |
| frast_drvstage (narrow) | 368 s | 738 s | 10 s | 320 |
| frast_drvstage (same) | 316 s | 446 s | 8 s | 160 |
| frast_drvstage (st) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (st2) | 0 s | 0 s | 0 s | 0 |
| frast_ndly | 1103 s | 211 s | 1 s | 26 |
| frast_ndly2 | 1108 s | 202 s | 1 s | 26 |
| frast_pdly | 1107 s | 217 s | 1 s | 26 |
| frast_pdly2 | 1110 s | 213 s | 1 s | 26 |
| frast_pvtbias | 910 s | 87 s | 1 s | 18 |
| planted | 0 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 1 s | 0 s | 0 s | 0 |
| pvt | 1515 s | 5038 s | 4 s | 181 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| frast_drvstage | held | 1743.3 s | 4257.5 s | 68.5 s | 2165 |
| pvt | bench | 628.5 s | 3793.3 s | 2.7 s | 40 |
| pvt | remeasure | 1514.5 s | 877.3 s | 0.2 s | 35 |
| frast_drvstage | remeasure | 1860.0 s | 699.3 s | 5.0 s | 418 |
| frast_drvstage (narrow) | held | 294.4 s | 581.2 s | 9.0 s | 312 |
| frast_drvstage | power_up | 1557.2 s | 490.3 s | 4.6 s | 75 |
| frast_drvstage | tolerance | 1700.4 s | 452.8 s | 8.0 s | 288 |
| frast_drvstage (same) | held | 244.6 s | 285.9 s | 7.0 s | 152 |
| pvt | damage | 235.9 s | 203.0 s | 0.2 s | 3 |
| frast_drvstage | order | 1798.5 s | 185.4 s | 3.2 s | 78 |
| frast_drvstage | pex | 204.0 s | 172.3 s | 0.0 s | 1 |
| frast_drvstage | derivation | 1537.1 s | 150.7 s | 2.6 s | 91 |
| frast_drvstage (same) | pex | 149.2 s | 148.4 s | 0.0 s | 1 |
| frast_drvstage (narrow) | pex | 148.7 s | 147.2 s | 0.0 s | 1 |
| pvt | order | 741.5 s | 106.7 s | 0.1 s | 2 |
| frast_drvstage | codes | 1245.2 s | 98.1 s | 1.7 s | 69 |
| frast_drvstage | damages | 1751.9 s | 84.8 s | 1.1 s | 13 |
| frast_drvslice | damages | 911.8 s | 72.1 s | 0.4 s | 10 |
| frast_drvstage | drc_array | 806.6 s | 71.7 s | 0.0 s | 1 |
| frast_drvslice | pex | 89.0 s | 67.5 s | 0.0 s | 1 |
| frast_pdly2 | sims | 903.6 s | 59.0 s | 0.1 s | 6 |
| frast_drvslice_b | damages | 830.1 s | 58.4 s | 0.1 s | 10 |
| pvt | derivation | 1325.5 s | 57.6 s | 0.3 s | 101 |
| frast_pdly | sims | 879.3 s | 57.4 s | 0.1 s | 6 |
| frast_drvslice_c | damages | 830.2 s | 56.3 s | 0.2 s | 10 |
| frast_ndly2 | damages | 912.9 s | 56.1 s | 0.1 s | 10 |
| frast_drvstage | drc | 785.6 s | 55.2 s | 0.0 s | 1 |
| frast_ndly | damages | 906.4 s | 53.9 s | 0.1 s | 8 |
| frast_ndly | sims | 878.2 s | 52.6 s | 0.1 s | 6 |
| frast_pdly | damages | 909.8 s | 52.0 s | 0.1 s | 10 |
| frast_pdly2 | damages | 916.5 s | 51.3 s | 0.1 s | 10 |
| frast_casbias | damages | 871.7 s | 49.0 s | 0.1 s | 8 |
| frast_ndly2 | sims | 875.3 s | 48.0 s | 0.1 s | 6 |
| frast_drvstage | sims | 976.3 s | 45.4 s | 0.1 s | 16 |
| frast_pdly | drc_array | 701.2 s | 43.5 s | 0.0 s | 1 |
| frast_ndly | drc_array | 669.0 s | 42.3 s | 0.0 s | 1 |
| frast_pdly2 | drc_array | 756.3 s | 40.1 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 697.4 s | 38.8 s | 0.0 s | 1 |
| frast_pdly | drc | 657.1 s | 34.6 s | 0.0 s | 1 |
| frast_pvtbias | damages | 828.4 s | 33.6 s | 0.1 s | 5 |
| frast_drvslice | drc_array | 683.5 s | 33.0 s | 0.0 s | 1 |
| frast_pdly2 | drc | 747.2 s | 32.8 s | 0.0 s | 1 |
| frast_ndly2 | drc | 670.5 s | 31.8 s | 0.0 s | 1 |
| frast_ndly | drc | 637.4 s | 30.9 s | 0.0 s | 1 |
| frast_drvslice | drc | 657.2 s | 27.6 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 30.7 s | 25.5 s | 0.0 s | 1 |
| frast_drvslice_b | drc_array | 628.9 s | 25.4 s | 0.0 s | 1 |
| frast_casbias | drc_array | 591.8 s | 24.9 s | 0.0 s | 1 |
| frast_drvslice_c | pex | 26.8 s | 23.9 s | 0.0 s | 1 |
| - | - | 0.0 s | 23.7 s | 0.0 s | 76 |
| frast_drvslice_b | drc | 25.3 s | 20.8 s | 0.0 s | 1 |
| frast_drvslice_c | drc | 25.3 s | 20.7 s | 0.0 s | 1 |
| frast_casbias | drc | 54.6 s | 20.0 s | 0.0 s | 1 |
| frast_casbias | pex | 28.9 s | 18.1 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 54.6 s | 17.9 s | 0.0 s | 1 |
| frast_ndly | pex | 28.5 s | 17.5 s | 0.0 s | 1 |
| frast_pdly2 | pex | 43.1 s | 17.1 s | 0.0 s | 1 |
| frast_pvtbias | drc | 21.0 s | 17.1 s | 0.0 s | 1 |
| frast_pdly | pex | 36.1 s | 16.5 s | 0.0 s | 1 |
| frast_ndly2 | pex | 41.4 s | 15.9 s | 0.0 s | 1 |
| frast_drvslice_c | sims | 927.2 s | 15.7 s | 0.1 s | 16 |
| frast_drvslice_b | pex | 19.6 s | 15.4 s | 0.0 s | 1 |
| frast_drvslice | sims | 943.2 s | 13.4 s | 0.0 s | 16 |
| frast_drvslice_b | sims | 922.7 s | 11.3 s | 0.1 s | 16 |
| frast_drvstage | lvs_array | 749.9 s | 9.3 s | 0.1 s | 1 |
| frast_pvtbias | pex | 11.1 s | 6.9 s | 0.0 s | 1 |
| frast_drvslice | lvs_array | 685.7 s | 6.7 s | 0.0 s | 1 |
| frast_drvstage | lvs | 734.5 s | 6.4 s | 0.1 s | 1 |
| frast_drvslice_b | lvs_array | 625.2 s | 6.3 s | 0.0 s | 1 |
| frast_drvslice | lvs | 639.7 s | 6.3 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 651.8 s | 6.2 s | 0.0 s | 1 |
| frast_ndly | lvs | 633.2 s | 6.1 s | 0.0 s | 1 |
| frast_drvstage (same) | lvs | 71.0 s | 6.1 s | 0.1 s | 1 |
| frast_pdly | lvs | 645.5 s | 5.9 s | 0.0 s | 1 |
| frast_drvslice_c | lvs | 8.7 s | 5.6 s | 0.0 s | 1 |
| frast_drvstage (narrow) | layout | 7.5 s | 5.3 s | 0.3 s | 6 |
| frast_drvstage (same) | layout | 8.4 s | 5.1 s | 0.4 s | 6 |
| frast_casbias | lvs_array | 628.3 s | 5.4 s | 0.0 s | 1 |
| frast_pdly | lvs_array | 678.9 s | 5.4 s | 0.0 s | 1 |
| frast_drvstage (limit) | layout | 6.4 s | 5.1 s | 0.3 s | 6 |
| frast_pdly2 | lvs_array | 720.1 s | 5.3 s | 0.0 s | 1 |
| frast_drvslice_c | lvs_array | 597.1 s | 5.3 s | 0.0 s | 1 |
| frast_pdly2 | lvs | 721.4 s | 5.3 s | 0.0 s | 1 |
| frast_ndly2 | lvs | 669.1 s | 5.2 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 554.4 s | 5.1 s | 0.0 s | 1 |
| frast_drvstage | layout | 28.9 s | 4.7 s | 0.4 s | 6 |
| frast_drvslice_b | lvs | 565.9 s | 4.9 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 602.1 s | 4.9 s | 0.0 s | 1 |
| frast_casbias | lvs | 613.5 s | 4.6 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 687.3 s | 4.5 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 73.6 s | 4.3 s | 0.0 s | 1 |
| frast_casbias | sims | 936.3 s | 2.9 s | 0.0 s | 16 |
| frast_drvslice | layout | 4.1 s | 2.0 s | 0.1 s | 1 |
| frast_pdly | layout | 3.9 s | 1.6 s | 0.1 s | 2 |
| frast_ndly2 | layout | 4.2 s | 1.5 s | 0.1 s | 2 |
| frast_pdly2 | layout | 10.6 s | 1.4 s | 0.1 s | 2 |
| frast_ndly | layout | 2.9 s | 1.3 s | 0.1 s | 2 |
| frast_drvstage | lef | 850.1 s | 1.1 s | 0.2 s | 3 |
| frast_casbias | layout | 2.6 s | 1.2 s | 0.0 s | 2 |
| frast_drvslice_b | layout | 1.7 s | 0.9 s | 0.0 s | 1 |
| frast_drvslice | lef | 1108.1 s | 0.8 s | 0.1 s | 5 |
| frast_drvslice_c | layout | 1.2 s | 0.8 s | 0.0 s | 1 |
| frast_ndly | lef | 1103.4 s | 0.7 s | 0.0 s | 5 |
| frast_pdly2 | lef | 1110.0 s | 0.6 s | 0.0 s | 3 |
| frast_ndly2 | lef | 1108.3 s | 0.6 s | 0.0 s | 3 |
| frast_casbias | lef | 936.2 s | 0.6 s | 0.0 s | 5 |
| frast_pdly | lef | 1106.9 s | 0.6 s | 0.0 s | 3 |
| frast_drvstage (limit) | stress | 1.3 s | 0.0 s | 0.6 s | 0 |
| frast_pvtbias | lef | 909.6 s | 0.6 s | 0.0 s | 5 |
| frast_drvstage | stress | 1744.4 s | 0.0 s | 0.6 s | 0 |
| frast_drvslice_c | lef | 909.9 s | 0.5 s | 0.0 s | 5 |
| frast_drvslice_b | lef | 909.9 s | 0.5 s | 0.0 s | 5 |
| frast_pvtbias | layout | 1.6 s | 0.5 s | 0.0 s | 1 |
| frast_drvslice_c | unique | 1.7 s | 0.0 s | 0.4 s | 0 |
| frast_drvstage | figures | 1745.4 s | 0.0 s | 0.4 s | 0 |
| frast_drvstage (limit) | figures | 8.3 s | 0.0 s | 0.4 s | 0 |
| frast_drvstage | unique | 29.5 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_b | unique | 2.2 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 5.3 s | 0.0 s | 0.3 s | 0 |
| frast_pdly | unique | 4.9 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims | 727.8 s | 0.3 s | 0.0 s | 2 |
| frast_pvtbias | unique | 2.4 s | 0.0 s | 0.3 s | 0 |
| frast_ndly | unique | 4.0 s | 0.0 s | 0.3 s | 0 |
| frast_casbias | unique | 3.3 s | 0.0 s | 0.3 s | 0 |
| frast_pdly2 | unique | 11.0 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice | unique | 4.9 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (same) | figures | 244.9 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | stress | 244.7 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (narrow) | stress | 294.5 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (narrow) | figures | 294.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 29.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 8.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 29.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 7.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 1745.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 5.0 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 1325.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 2.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 2.8 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 4.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 4.2 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 2.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 2.9 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 4.9 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 10.7 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 8.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.7 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 4.9 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 1.3 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 3.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 10.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 2.7 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 43.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 1.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 1.6 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st2) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | count | 0.0 s | 0.0 s | 0.0 s | 0 |
