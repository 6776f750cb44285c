# What a CI run costs

Written by every run of the tests (CI) and of the main job (`make`)
(`frast/cost.py`) from the runner's ledger: every tool run (Magic, KLayout,
kpex, ngspice, Icarus) is one job of one pool of `nproc` workers, and its CPU
time (the tool and its children, from wait4) is charged to the step that
asked for it, with the project's own threads' CPU.  A step's wall time runs
from its start to its end, its waits on the pool included (steps of every
cell run at once).  One section per job and core count, each of a clean
clone: CI (`.ci/run`, its stage times at the top of the section) on all
cores and pinned to 2 (`taskset -c 0-1`), and `make` on all cores (every
sweep simulated).  The specification's goal for CI: 40 minutes on 2 cores, 12 minutes on 8 cores.

## CI on 2 cores

Commit 2217398; 2 cores (nproc).

Pinned to cores 0-1 (`taskset -c 0-1`) on the 8-core machine; other work ran on cores 2-7 beside it (two niced ngspice design studies and one KLayout DRC timing run). The 8-core run of the same commit charged 1.28 times this CPU in all (6361 against 4983 CPU-s) to the same steps; why was not measured.

| CI stage | wall |
|---|---|
| install | 35 s (0.6 min) |
| test | 2620 s (43.7 min) |
| all | 2655 s (44.2 min) |

| run | value |
|---|---|
| wall | 2616 s (43.6 min) |
| CPU of tool runs | 4893 s in 1249 runs |
| CPU of the project's Python (the whole process) | 90 s |
| CPU in all | 4983 s |
| cores busy on average (CPU / wall) | 1.90 of 2 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 49 s | 0 s | 110 |
| frast_casbias | 1292 s | 155 s | 1 s | 48 |
| frast_drvslice | 1325 s | 264 s | 1 s | 49 |
| frast_drvslice_b | 1319 s | 160 s | 1 s | 49 |
| frast_drvslice_c | 1325 s | 200 s | 1 s | 49 |
| frast_drvstage | 2373 s | 1381 s | 26 s | 501 |
| frast_drvstage (copy) | 1 s | 0 s | 1 s | 0 |
| frast_drvstage (limit) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (moved) | 30 s | 30 s | 0 s | 4 |
| frast_drvstage (narrow) | 996 s | 588 s | 11 s | 151 |
| frast_drvstage (same) | 1272 s | 10 s | 21 s | 7 |
| frast_drvstage (st) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (st2) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (v) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (w) | 10 s | 0 s | 10 s | 0 |
| frast_ndly | 1293 s | 184 s | 1 s | 32 |
| frast_ndly2 | 1298 s | 179 s | 1 s | 32 |
| frast_pdly | 1298 s | 190 s | 1 s | 32 |
| frast_pdly2 | 1305 s | 192 s | 1 s | 32 |
| frast_pvtbias | 1233 s | 109 s | 0 s | 24 |
| planted | 1 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 0 s | 0 s | 0 s | 0 |
| pvt | 2543 s | 1203 s | 1 s | 129 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | remeasure | 2542.8 s | 1008.9 s | 0.1 s | 15 |
| frast_drvstage | remeasure | 1770.8 s | 372.6 s | 2.3 s | 202 |
| frast_drvstage (narrow) | held | 415.7 s | 232.9 s | 1.9 s | 80 |
| frast_drvstage | held | 1139.9 s | 224.2 s | 2.6 s | 80 |
| frast_drvstage | pex | 353.6 s | 213.9 s | 0.0 s | 1 |
| frast_drvstage (narrow) | pex | 212.2 s | 211.6 s | 0.0 s | 1 |
| frast_drvstage | derivation | 1935.9 s | 136.1 s | 2.0 s | 91 |
| frast_drvstage | damages | 2372.8 s | 107.6 s | 1.4 s | 17 |
| pvt | bench | 346.6 s | 104.3 s | 0.2 s | 10 |
| frast_drvslice | damages | 1325.1 s | 91.1 s | 0.5 s | 14 |
| frast_drvslice_c | damages | 1324.6 s | 86.7 s | 0.2 s | 14 |
| frast_drvslice | pex | 91.4 s | 83.2 s | 0.0 s | 1 |
| frast_drvslice_b | damages | 1319.0 s | 79.0 s | 0.2 s | 14 |
| frast_drvstage (narrow) | power_up | 74.3 s | 75.1 s | 0.6 s | 20 |
| frast_pdly2 | damages | 1304.9 s | 73.5 s | 0.1 s | 12 |
| frast_pdly | damages | 1298.0 s | 72.9 s | 0.1 s | 12 |
| frast_drvstage | power_up | 1376.6 s | 72.0 s | 0.8 s | 20 |
| frast_ndly2 | damages | 1297.6 s | 69.8 s | 0.1 s | 12 |
| frast_ndly | damages | 1292.7 s | 69.6 s | 0.1 s | 12 |
| frast_casbias | damages | 1292.4 s | 67.2 s | 0.1 s | 12 |
| frast_drvstage | drc_array | 830.8 s | 57.5 s | 0.0 s | 1 |
| frast_pvtbias | damages | 1232.8 s | 52.4 s | 0.1 s | 9 |
| pvt | derivation | 1935.3 s | 51.8 s | 0.2 s | 101 |
| - | - | 0.0 s | 49.5 s | 0.2 s | 110 |
| frast_drvstage | drc | 803.5 s | 48.6 s | 0.0 s | 1 |
| pvt | damage | 215.5 s | 37.7 s | 0.0 s | 3 |
| frast_drvslice | drc_array | 465.6 s | 36.7 s | 0.0 s | 1 |
| frast_ndly | drc_array | 620.9 s | 35.6 s | 0.0 s | 1 |
| frast_pdly2 | drc_array | 748.3 s | 35.5 s | 0.0 s | 1 |
| frast_pdly | drc_array | 701.8 s | 34.8 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 666.2 s | 33.3 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 501.5 s | 32.2 s | 0.0 s | 1 |
| frast_drvstage (moved) | rate | 30.1 s | 29.9 s | 0.3 s | 4 |
| frast_ndly | drc | 606.4 s | 29.8 s | 0.0 s | 1 |
| frast_drvslice_c | drc | 495.9 s | 29.6 s | 0.0 s | 1 |
| frast_pdly | drc | 695.0 s | 28.3 s | 0.0 s | 1 |
| frast_drvslice_c | pex | 53.2 s | 27.8 s | 0.0 s | 1 |
| frast_ndly2 | drc | 648.4 s | 27.2 s | 0.0 s | 1 |
| frast_pdly2 | drc | 734.5 s | 27.1 s | 0.0 s | 1 |
| frast_casbias | drc_array | 576.3 s | 26.9 s | 0.0 s | 1 |
| frast_drvslice | drc | 444.4 s | 24.9 s | 0.0 s | 1 |
| frast_pdly | pex | 133.1 s | 24.9 s | 0.0 s | 1 |
| frast_pdly2 | pex | 137.1 s | 24.8 s | 0.0 s | 1 |
| frast_drvstage | sims | 374.9 s | 24.1 s | 0.0 s | 16 |
| frast_drvslice_b | drc_array | 416.7 s | 24.0 s | 0.0 s | 1 |
| frast_drvstage | rate_remeasure | 988.1 s | 23.7 s | 0.0 s | 8 |
| frast_drvstage | sims_remeasure | 391.8 s | 23.2 s | 0.0 s | 8 |
| frast_casbias | drc | 560.7 s | 22.2 s | 0.0 s | 1 |
| frast_drvstage (narrow) | rate | 22.1 s | 22.0 s | 0.1 s | 4 |
| frast_drvstage | rate | 964.1 s | 21.6 s | 0.1 s | 6 |
| frast_drvstage (narrow) | codes | 430.0 s | 21.1 s | 0.3 s | 23 |
| frast_ndly | pex | 108.1 s | 21.3 s | 0.0 s | 1 |
| frast_ndly2 | pex | 112.1 s | 20.6 s | 0.0 s | 1 |
| frast_casbias | pex | 84.8 s | 20.5 s | 0.0 s | 1 |
| frast_drvslice_b | drc | 407.9 s | 19.4 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 538.0 s | 19.2 s | 0.0 s | 1 |
| frast_drvstage | codes | 1373.9 s | 18.5 s | 0.4 s | 21 |
| frast_drvslice_b | pex | 25.2 s | 17.6 s | 0.0 s | 1 |
| frast_pvtbias | drc | 524.5 s | 17.3 s | 0.0 s | 1 |
| frast_drvstage (narrow) | tolerance | 32.9 s | 13.6 s | 0.2 s | 16 |
| frast_drvstage | tolerance | 1348.4 s | 13.2 s | 0.3 s | 16 |
| frast_drvstage (same) | record | 12.3 s | 0.0 s | 11.1 s | 0 |
| frast_drvstage (w) | record | 10.0 s | 0.0 s | 10.0 s | 0 |
| frast_drvstage | lvs | 765.7 s | 8.7 s | 0.1 s | 1 |
| frast_pdly | sims | 237.2 s | 8.5 s | 0.0 s | 6 |
| frast_drvstage | lvs_array | 812.2 s | 8.4 s | 0.0 s | 1 |
| frast_drvslice | lvs_array | 460.2 s | 8.4 s | 0.0 s | 1 |
| frast_pdly | sims_remeasure | 315.2 s | 8.2 s | 0.0 s | 2 |
| frast_pdly2 | sims | 248.6 s | 7.8 s | 0.0 s | 6 |
| frast_pdly2 | sims_remeasure | 323.1 s | 7.8 s | 0.0 s | 2 |
| frast_drvstage | plans | 946.8 s | 0.0 s | 7.7 s | 2 |
| frast_drvstage (same) | plans | 11.1 s | 0.0 s | 7.6 s | 0 |
| frast_pvtbias | pex | 63.9 s | 7.5 s | 0.0 s | 1 |
| frast_pdly2 | lvs | 748.2 s | 6.9 s | 0.0 s | 1 |
| frast_drvstage (narrow) | plans | 220.2 s | 0.0 s | 6.9 s | 0 |
| frast_ndly | sims_remeasure | 300.6 s | 6.8 s | 0.0 s | 2 |
| frast_ndly2 | sims | 228.7 s | 6.7 s | 0.0 s | 6 |
| frast_casbias | lvs | 549.0 s | 6.6 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 20.6 s | 6.5 s | 0.1 s | 1 |
| frast_ndly2 | sims_remeasure | 307.1 s | 6.5 s | 0.0 s | 2 |
| frast_ndly | sims | 222.0 s | 6.4 s | 0.0 s | 6 |
| frast_ndly2 | lvs | 632.4 s | 6.4 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 741.0 s | 6.3 s | 0.0 s | 1 |
| frast_drvstage | record | 956.7 s | 0.0 s | 6.1 s | 0 |
| frast_drvslice_c | sims | 352.1 s | 6.0 s | 0.0 s | 16 |
| frast_ndly | lvs_array | 612.5 s | 6.0 s | 0.0 s | 1 |
| frast_casbias | lvs_array | 572.8 s | 6.0 s | 0.0 s | 1 |
| frast_ndly | lvs | 584.8 s | 6.0 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 660.6 s | 5.9 s | 0.0 s | 1 |
| frast_drvslice | sims_remeasure | 369.2 s | 5.9 s | 0.0 s | 8 |
| frast_drvslice | sims | 354.8 s | 5.8 s | 0.0 s | 16 |
| frast_drvstage | layout | 138.1 s | 5.5 s | 0.4 s | 6 |
| frast_drvstage (same) | lvs | 15.9 s | 5.7 s | 0.1 s | 1 |
| frast_drvslice | lvs | 428.0 s | 5.7 s | 0.0 s | 1 |
| frast_drvslice_c | lvs | 501.9 s | 5.7 s | 0.0 s | 1 |
| frast_pdly | lvs | 700.6 s | 5.5 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 530.2 s | 5.5 s | 0.0 s | 1 |
| frast_drvstage (narrow) | layout | 8.9 s | 5.1 s | 0.4 s | 6 |
| frast_drvslice_b | lvs_array | 387.0 s | 5.4 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 518.5 s | 5.4 s | 0.0 s | 1 |
| frast_drvslice_b | lvs | 418.8 s | 5.3 s | 0.0 s | 1 |
| frast_pdly | lvs_array | 706.1 s | 5.3 s | 0.0 s | 1 |
| frast_drvslice_c | lvs_array | 506.9 s | 5.1 s | 0.0 s | 1 |
| frast_drvstage (same) | layout | 7.3 s | 4.7 s | 0.3 s | 6 |
| frast_drvslice_c | sims_remeasure | 361.8 s | 4.8 s | 0.0 s | 8 |
| frast_drvslice_b | sims | 349.0 s | 4.2 s | 0.0 s | 16 |
| frast_drvslice_b | sims_remeasure | 360.8 s | 3.9 s | 0.0 s | 8 |
| frast_casbias | sims_remeasure | 368.0 s | 2.0 s | 0.0 s | 8 |
| frast_casbias | sims | 352.7 s | 1.9 s | 0.0 s | 16 |
| frast_drvslice | layout | 3.4 s | 1.7 s | 0.2 s | 1 |
| frast_pdly | layout | 55.4 s | 1.6 s | 0.1 s | 2 |
| frast_pdly2 | layout | 56.2 s | 1.5 s | 0.1 s | 2 |
| frast_ndly | layout | 54.0 s | 1.4 s | 0.1 s | 2 |
| frast_ndly2 | layout | 54.7 s | 1.4 s | 0.1 s | 2 |
| frast_drvstage | lef | 1195.9 s | 1.3 s | 0.2 s | 3 |
| frast_casbias | layout | 7.5 s | 1.1 s | 0.1 s | 2 |
| frast_drvstage (same) | order_plan | 1.1 s | 0.0 s | 1.1 s | 0 |
| frast_drvslice_c | layout | 4.2 s | 1.0 s | 0.1 s | 1 |
| frast_drvslice_b | layout | 2.7 s | 0.9 s | 0.1 s | 1 |
| frast_drvstage (copy) | rate | 0.7 s | 0.0 s | 0.8 s | 0 |
| frast_drvslice | lef | 1215.0 s | 0.7 s | 0.0 s | 5 |
| pvt | keys | 139.2 s | 0.0 s | 0.7 s | 0 |
| frast_pdly | lef | 1242.0 s | 0.6 s | 0.0 s | 5 |
| frast_drvslice_c | lef | 1220.0 s | 0.6 s | 0.0 s | 5 |
| frast_pdly2 | lef | 1249.2 s | 0.6 s | 0.0 s | 5 |
| frast_ndly | lef | 1233.0 s | 0.6 s | 0.0 s | 5 |
| frast_ndly2 | lef | 1238.4 s | 0.6 s | 0.0 s | 5 |
| frast_drvslice_b | lef | 1214.9 s | 0.6 s | 0.0 s | 5 |
| frast_casbias | lef | 1232.8 s | 0.6 s | 0.0 s | 5 |
| frast_drvstage | order_plan | 1.2 s | 0.0 s | 0.6 s | 0 |
| frast_pvtbias | lef | 1226.8 s | 0.6 s | 0.0 s | 5 |
| frast_pvtbias | layout | 6.9 s | 0.4 s | 0.0 s | 1 |
| frast_casbias | unique | 7.9 s | 0.0 s | 0.4 s | 0 |
| frast_drvslice | unique | 3.9 s | 0.0 s | 0.4 s | 0 |
| frast_drvstage | unique | 138.6 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | unique | 7.3 s | 0.0 s | 0.3 s | 0 |
| frast_pdly2 | unique | 56.9 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_b | unique | 3.2 s | 0.0 s | 0.3 s | 0 |
| frast_ndly | unique | 54.6 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 55.4 s | 0.0 s | 0.3 s | 0 |
| frast_pdly | unique | 56.1 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_c | unique | 4.9 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims | 138.7 s | 0.3 s | 0.0 s | 2 |
| frast_drvstage (copy) | figures | 1.1 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims_remeasure | 194.9 s | 0.3 s | 0.0 s | 2 |
| frast_drvstage (copy) | stress | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | held | 11.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | rate | 0.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (moved) | figures | 30.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 1376.7 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (moved) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | figures | 21.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | power_up | 9.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | figures | 975.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | figures | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 138.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | codes | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | tolerance | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | stress | 1376.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | stress | 490.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 21.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 138.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 8.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 7.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 3.4 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 1935.3 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 55.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 3.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 1376.8 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 54.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 4.3 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 56.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 2.8 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 55.4 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 7.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (w) | keys | 10.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 55.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 54.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | keys | 956.7 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 4.2 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 56.2 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 54.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 2.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.7 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 6.9 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 7.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | pex | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | measured | 346.6 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 6.9 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 137.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st2) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (v) | keys | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | count | 0.0 s | 0.0 s | 0.0 s | 0 |



## CI on 8 cores

Commit 2217398; 8 cores (nproc).

Nothing else ran on the machine.

| CI stage | wall |
|---|---|
| install | 45 s (0.8 min) |
| test | 916 s (15.3 min) |
| all | 961 s (16.0 min) |

| run | value |
|---|---|
| wall | 912 s (15.2 min) |
| CPU of tool runs | 6254 s in 1249 runs |
| CPU of the project's Python (the whole process) | 107 s |
| CPU in all | 6361 s |
| cores busy on average (CPU / wall) | 6.97 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 42 s | 0 s | 112 |
| frast_casbias | 402 s | 214 s | 1 s | 48 |
| frast_drvslice | 402 s | 336 s | 2 s | 49 |
| frast_drvslice_b | 400 s | 236 s | 1 s | 49 |
| frast_drvslice_c | 400 s | 258 s | 1 s | 49 |
| frast_drvstage | 813 s | 1774 s | 37 s | 479 |
| frast_drvstage (copy) | 1 s | 0 s | 1 s | 0 |
| frast_drvstage (limit) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (moved) | 23 s | 23 s | 0 s | 4 |
| frast_drvstage (narrow) | 417 s | 719 s | 13 s | 151 |
| frast_drvstage (same) | 517 s | 69 s | 22 s | 27 |
| frast_drvstage (st) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (st2) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (v) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (w) | 7 s | 0 s | 7 s | 0 |
| frast_ndly | 402 s | 248 s | 1 s | 32 |
| frast_ndly2 | 402 s | 242 s | 1 s | 32 |
| frast_pdly | 402 s | 249 s | 1 s | 32 |
| frast_pdly2 | 402 s | 252 s | 1 s | 32 |
| frast_pvtbias | 398 s | 157 s | 1 s | 24 |
| planted | 1 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 0 s | 0 s | 0 s | 0 |
| pvt | 753 s | 1434 s | 2 s | 129 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | remeasure | 752.7 s | 1186.8 s | 0.1 s | 15 |
| frast_drvstage | remeasure | 750.6 s | 480.7 s | 3.5 s | 202 |
| frast_drvstage | pex | 331.4 s | 285.3 s | 0.0 s | 1 |
| frast_drvstage (narrow) | held | 358.6 s | 281.6 s | 2.5 s | 80 |
| frast_drvstage (narrow) | pex | 268.6 s | 264.2 s | 0.0 s | 1 |
| frast_drvstage | held | 474.0 s | 249.3 s | 2.9 s | 61 |
| frast_drvstage | damages | 812.8 s | 163.2 s | 1.8 s | 17 |
| frast_drvstage | derivation | 780.7 s | 159.7 s | 3.8 s | 91 |
| pvt | bench | 101.6 s | 135.2 s | 0.2 s | 10 |
| frast_drvslice | damages | 399.7 s | 120.6 s | 0.6 s | 14 |
| frast_drvslice_c | damages | 393.9 s | 119.4 s | 0.3 s | 14 |
| frast_drvslice_b | damages | 394.2 s | 119.1 s | 0.3 s | 14 |
| frast_ndly | damages | 397.4 s | 105.2 s | 0.2 s | 12 |
| frast_drvslice | pex | 136.2 s | 104.4 s | 0.0 s | 1 |
| frast_pdly2 | damages | 400.7 s | 103.2 s | 0.2 s | 12 |
| frast_pdly | damages | 399.0 s | 101.6 s | 0.2 s | 12 |
| frast_casbias | damages | 397.3 s | 99.5 s | 0.2 s | 12 |
| frast_ndly2 | damages | 398.3 s | 94.7 s | 0.2 s | 12 |
| frast_drvstage | power_up | 508.4 s | 93.7 s | 1.1 s | 18 |
| frast_drvstage (narrow) | power_up | 19.8 s | 87.8 s | 0.8 s | 20 |
| frast_drvstage | drc_array | 393.1 s | 84.4 s | 0.0 s | 1 |
| frast_pvtbias | damages | 393.4 s | 74.7 s | 0.2 s | 9 |
| frast_drvstage | drc | 368.5 s | 66.6 s | 0.0 s | 1 |
| pvt | derivation | 490.1 s | 65.3 s | 0.4 s | 101 |
| frast_drvstage (same) | held | 63.7 s | 52.1 s | 0.6 s | 18 |
| frast_pdly2 | drc_array | 332.3 s | 47.4 s | 0.0 s | 1 |
| pvt | damage | 111.8 s | 47.1 s | 0.1 s | 3 |
| frast_ndly2 | drc_array | 211.6 s | 46.2 s | 0.0 s | 1 |
| frast_pdly | drc_array | 234.4 s | 45.7 s | 0.0 s | 1 |
| - | - | 0.0 s | 42.5 s | 0.2 s | 112 |
| frast_pdly | drc | 208.2 s | 42.3 s | 0.0 s | 1 |
| frast_ndly | drc_array | 191.2 s | 41.9 s | 0.0 s | 1 |
| frast_pdly2 | drc | 324.7 s | 41.5 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 136.9 s | 39.9 s | 0.0 s | 1 |
| frast_ndly2 | drc | 180.3 s | 38.9 s | 0.0 s | 1 |
| frast_drvslice | drc_array | 255.0 s | 38.7 s | 0.0 s | 1 |
| frast_drvslice_c | pex | 43.8 s | 36.8 s | 0.0 s | 1 |
| frast_ndly | drc | 166.0 s | 36.7 s | 0.0 s | 1 |
| frast_casbias | drc_array | 164.2 s | 36.3 s | 0.0 s | 1 |
| frast_drvslice | drc | 218.2 s | 34.9 s | 0.0 s | 1 |
| frast_drvslice_c | drc | 41.8 s | 34.0 s | 0.0 s | 1 |
| frast_drvslice_b | drc | 40.3 s | 33.7 s | 0.0 s | 1 |
| frast_drvslice_b | drc_array | 137.5 s | 32.7 s | 0.0 s | 1 |
| frast_drvstage | sims_remeasure | 361.2 s | 31.8 s | 0.0 s | 8 |
| frast_drvstage | sims | 347.0 s | 31.5 s | 0.1 s | 16 |
| frast_drvstage | rate | 413.9 s | 29.9 s | 0.2 s | 6 |
| frast_casbias | drc | 132.7 s | 29.5 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 131.8 s | 28.9 s | 0.0 s | 1 |
| frast_drvstage | rate_remeasure | 440.4 s | 28.8 s | 0.0 s | 8 |
| frast_drvstage (narrow) | codes | 4.6 s | 28.0 s | 0.4 s | 23 |
| frast_ndly2 | pex | 57.0 s | 27.6 s | 0.0 s | 1 |
| frast_ndly | pex | 44.7 s | 26.8 s | 0.0 s | 1 |
| frast_pdly | pex | 57.2 s | 26.7 s | 0.0 s | 1 |
| frast_casbias | pex | 39.5 s | 26.6 s | 0.0 s | 1 |
| frast_pvtbias | drc | 31.0 s | 25.5 s | 0.0 s | 1 |
| frast_drvstage | codes | 510.0 s | 23.8 s | 0.7 s | 22 |
| frast_pdly2 | pex | 64.8 s | 24.4 s | 0.0 s | 1 |
| frast_drvslice_b | pex | 29.7 s | 23.5 s | 0.0 s | 1 |
| frast_drvstage (moved) | rate | 23.3 s | 23.1 s | 0.2 s | 4 |
| frast_drvstage (narrow) | rate | 11.7 s | 22.5 s | 0.1 s | 4 |
| frast_drvstage (narrow) | tolerance | 3.1 s | 20.0 s | 0.3 s | 16 |
| frast_drvstage | tolerance | 476.2 s | 15.6 s | 0.5 s | 16 |
| frast_drvstage | lvs_array | 333.4 s | 13.0 s | 0.1 s | 1 |
| frast_drvstage (same) | plans | 28.4 s | 0.0 s | 12.0 s | 0 |
| frast_pvtbias | pex | 14.7 s | 11.5 s | 0.0 s | 1 |
| frast_drvslice | lvs_array | 241.8 s | 10.6 s | 0.0 s | 1 |
| frast_drvstage | record | 440.3 s | 0.0 s | 10.4 s | 0 |
| frast_drvstage | plans | 413.7 s | 0.0 s | 10.0 s | 0 |
| frast_ndly | sims_remeasure | 62.9 s | 9.8 s | 0.0 s | 2 |
| frast_pdly2 | sims_remeasure | 103.2 s | 9.7 s | 0.0 s | 2 |
| frast_ndly2 | sims | 67.1 s | 9.3 s | 0.0 s | 6 |
| frast_drvslice_b | lvs | 104.6 s | 9.1 s | 0.0 s | 1 |
| frast_drvslice | sims | 141.3 s | 9.0 s | 0.0 s | 16 |
| frast_ndly | sims | 56.6 s | 8.8 s | 0.0 s | 6 |
| frast_drvstage (narrow) | plans | 278.8 s | 0.0 s | 8.7 s | 0 |
| frast_pdly | sims_remeasure | 87.6 s | 8.5 s | 0.0 s | 2 |
| frast_pdly | sims | 67.5 s | 8.4 s | 0.0 s | 6 |
| frast_drvstage (narrow) | lvs | 19.6 s | 8.4 s | 0.1 s | 1 |
| frast_pdly2 | sims | 95.8 s | 8.3 s | 0.0 s | 6 |
| frast_ndly | lvs_array | 214.8 s | 8.2 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 199.4 s | 8.1 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 299.2 s | 8.1 s | 0.0 s | 1 |
| frast_ndly | lvs | 140.0 s | 8.0 s | 0.0 s | 1 |
| frast_drvstage | lvs | 307.9 s | 7.9 s | 0.1 s | 1 |
| frast_casbias | lvs_array | 164.6 s | 7.8 s | 0.0 s | 1 |
| frast_drvstage (same) | lvs | 19.0 s | 7.6 s | 0.1 s | 1 |
| frast_drvstage (same) | record | 8.3 s | 0.0 s | 7.5 s | 0 |
| frast_drvstage | layout | 44.1 s | 7.0 s | 0.5 s | 6 |
| frast_ndly2 | lvs | 161.1 s | 7.4 s | 0.0 s | 1 |
| frast_drvslice | lvs | 225.6 s | 7.3 s | 0.0 s | 1 |
| frast_drvslice | sims_remeasure | 147.3 s | 7.3 s | 0.0 s | 8 |
| frast_casbias | lvs | 128.2 s | 7.2 s | 0.0 s | 1 |
| frast_drvstage (w) | record | 7.1 s | 0.0 s | 7.1 s | 0 |
| frast_ndly2 | sims_remeasure | 79.2 s | 7.1 s | 0.0 s | 2 |
| frast_pvtbias | lvs | 12.4 s | 7.0 s | 0.0 s | 1 |
| frast_drvstage (same) | layout | 9.5 s | 6.4 s | 0.6 s | 6 |
| frast_pvtbias | lvs_array | 126.2 s | 6.9 s | 0.0 s | 1 |
| frast_drvslice_c | lvs | 111.4 s | 6.8 s | 0.0 s | 1 |
| frast_pdly | lvs_array | 222.7 s | 6.7 s | 0.0 s | 1 |
| frast_drvslice_c | lvs_array | 147.1 s | 6.7 s | 0.0 s | 1 |
| frast_drvstage (narrow) | layout | 9.9 s | 6.1 s | 0.4 s | 6 |
| frast_pdly | lvs | 205.7 s | 6.2 s | 0.0 s | 1 |
| frast_drvslice_c | sims | 56.3 s | 6.1 s | 0.1 s | 16 |
| frast_drvslice_b | lvs_array | 139.1 s | 6.1 s | 0.0 s | 1 |
| frast_pdly2 | lvs | 290.5 s | 6.0 s | 0.0 s | 1 |
| frast_drvslice_c | sims_remeasure | 63.4 s | 5.9 s | 0.0 s | 8 |
| frast_drvslice_b | sims_remeasure | 60.7 s | 5.3 s | 0.0 s | 8 |
| frast_drvslice_b | sims | 49.6 s | 4.4 s | 0.1 s | 16 |
| frast_drvslice | layout | 7.7 s | 2.7 s | 0.3 s | 1 |
| frast_drvstage (same) | power_up | 34.4 s | 2.7 s | 0.1 s | 2 |
| frast_casbias | sims | 49.4 s | 2.4 s | 0.0 s | 16 |
| frast_pdly | layout | 7.3 s | 2.2 s | 0.1 s | 2 |
| frast_casbias | sims_remeasure | 58.4 s | 2.3 s | 0.0 s | 8 |
| frast_pdly2 | layout | 17.6 s | 2.2 s | 0.1 s | 2 |
| frast_ndly2 | layout | 6.4 s | 2.1 s | 0.1 s | 2 |
| frast_drvstage | lef | 402.4 s | 1.8 s | 0.3 s | 3 |
| frast_ndly | layout | 5.0 s | 1.9 s | 0.1 s | 2 |
| frast_drvslice_c | layout | 3.1 s | 1.5 s | 0.1 s | 1 |
| frast_casbias | layout | 4.5 s | 1.5 s | 0.1 s | 2 |
| frast_drvslice_b | layout | 3.1 s | 1.5 s | 0.1 s | 1 |
| frast_ndly | lef | 402.0 s | 1.0 s | 0.0 s | 5 |
| frast_casbias | lef | 401.7 s | 0.9 s | 0.0 s | 5 |
| frast_drvslice | lef | 402.5 s | 0.9 s | 0.1 s | 5 |
| frast_ndly2 | lef | 402.0 s | 0.9 s | 0.0 s | 5 |
| frast_drvstage (copy) | rate | 0.8 s | 0.0 s | 0.9 s | 0 |
| frast_drvslice_b | lef | 400.2 s | 0.9 s | 0.1 s | 5 |
| frast_drvslice_c | lef | 399.9 s | 0.8 s | 0.1 s | 5 |
| frast_drvstage | order_plan | 2.4 s | 0.0 s | 0.9 s | 0 |
| frast_pvtbias | lef | 398.1 s | 0.8 s | 0.0 s | 5 |
| frast_drvstage (same) | order_plan | 0.8 s | 0.0 s | 0.8 s | 0 |
| frast_pdly | lef | 402.2 s | 0.8 s | 0.0 s | 5 |
| frast_pdly2 | lef | 402.4 s | 0.7 s | 0.0 s | 5 |
| pvt | keys | 65.7 s | 0.0 s | 0.7 s | 0 |
| frast_pvtbias | layout | 2.0 s | 0.6 s | 0.0 s | 1 |
| frast_ndly2 | unique | 7.2 s | 0.0 s | 0.5 s | 0 |
| frast_casbias | unique | 5.8 s | 0.0 s | 0.5 s | 0 |
| frast_ndly | unique | 6.4 s | 0.0 s | 0.5 s | 0 |
| frast_drvslice | unique | 9.2 s | 0.0 s | 0.5 s | 0 |
| frast_pdly2 | unique | 18.2 s | 0.0 s | 0.5 s | 0 |
| frast_pdly | unique | 8.4 s | 0.0 s | 0.5 s | 0 |
| frast_drvslice_c | unique | 4.6 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | sims_remeasure | 45.3 s | 0.4 s | 0.0 s | 2 |
| frast_drvstage | unique | 44.5 s | 0.0 s | 0.4 s | 0 |
| frast_drvslice_b | unique | 4.0 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | sims | 43.8 s | 0.4 s | 0.0 s | 2 |
| frast_drvstage (copy) | figures | 1.3 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | unique | 2.8 s | 0.0 s | 0.4 s | 0 |
| frast_drvstage (same) | rate | 0.8 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage (copy) | stress | 0.2 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (moved) | figures | 23.4 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 510.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | figures | 0.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | figures | 100.6 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (narrow) | figures | 397.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | codes | 1.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 44.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (moved) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | tolerance | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 44.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | stress | 378.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 9.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 510.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | stress | 508.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 98.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | stress | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 4.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 9.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 4.8 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 7.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 9.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 8.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 18.3 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 490.1 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 7.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 5.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 7.2 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 3.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 1.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 7.3 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 17.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | keys | 440.3 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 1.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 6.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.7 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 5.7 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 4.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 3.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.6 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 64.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (w) | keys | 7.1 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 3.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | pex | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 2.2 s | 0.0 s | 0.0 s | 0 |
| pvt | measured | 101.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (v) | keys | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st2) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | count | 0.0 s | 0.0 s | 0.0 s | 0 |



## make on 8 cores

Commit c84a6e2; 8 cores (nproc).

The machine was shared: other work (niced runs of another branch's benches on cores 2-7) ran beside it, at an equal share of the cores for its first 15 minutes and at the lowest priority after; its wall time is an upper bound, its CPU is its own.

| run | value |
|---|---|
| wall | 1490 s (24.8 min) |
| CPU of tool runs | 7762 s in 1827 runs |
| CPU of the project's Python (the whole process) | 96 s |
| CPU in all | 7858 s |
| cores busy on average (CPU / wall) | 5.27 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| frast_casbias | 360 s | 134 s | 1 s | 44 |
| frast_drvslice | 362 s | 239 s | 1 s | 45 |
| frast_drvslice_b | 359 s | 154 s | 1 s | 45 |
| frast_drvslice_c | 360 s | 165 s | 1 s | 45 |
| frast_drvstage | 1486 s | 3964 s | 66 s | 1116 |
| frast_drvstage (limit) | 1 s | 0 s | 1 s | 0 |
| frast_drvstage (narrow) | 424 s | 454 s | 7 s | 151 |
| frast_drvstage (same) | 413 s | 411 s | 7 s | 68 |
| frast_ndly | 361 s | 158 s | 1 s | 28 |
| frast_ndly2 | 362 s | 157 s | 1 s | 28 |
| frast_pdly | 362 s | 165 s | 1 s | 28 |
| frast_pdly2 | 362 s | 166 s | 1 s | 28 |
| frast_pvtbias | 360 s | 91 s | 0 s | 20 |
| pvt | 1202 s | 1503 s | 1 s | 181 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| frast_drvstage | held | 965.8 s | 2161.4 s | 38.2 s | 354 |
| pvt | remeasure | 1202.1 s | 960.1 s | 0.1 s | 35 |
| frast_drvstage | remeasure | 1209.6 s | 463.5 s | 3.1 s | 430 |
| pvt | bench | 162.4 s | 427.7 s | 0.6 s | 40 |
| frast_drvstage | power_up | 985.1 s | 392.3 s | 3.0 s | 30 |
| frast_drvstage | pex | 274.9 s | 217.8 s | 0.0 s | 1 |
| frast_drvstage (same) | pex | 204.1 s | 204.0 s | 0.0 s | 1 |
| frast_drvstage (narrow) | pex | 198.3 s | 198.4 s | 0.0 s | 1 |
| frast_drvstage | tolerance | 1056.1 s | 193.6 s | 4.4 s | 96 |
| frast_drvstage (narrow) | held | 241.3 s | 140.7 s | 1.4 s | 84 |
| frast_drvstage | derivation | 1035.6 s | 134.6 s | 2.6 s | 91 |
| frast_drvstage (same) | held | 239.5 s | 119.3 s | 1.2 s | 42 |
| frast_drvstage | damages | 1480.3 s | 90.3 s | 1.0 s | 13 |
| frast_drvslice | pex | 134.5 s | 87.2 s | 0.1 s | 1 |
| frast_drvstage | order | 990.8 s | 71.7 s | 1.4 s | 12 |
| frast_drvstage (narrow) | power_up | 21.8 s | 71.7 s | 0.6 s | 20 |
| frast_drvstage (same) | power_up | 16.7 s | 68.2 s | 0.6 s | 10 |
| frast_drvslice | damages | 358.1 s | 67.5 s | 0.4 s | 10 |
| frast_drvstage | drc_array | 426.1 s | 63.6 s | 0.0 s | 1 |
| frast_drvslice_b | damages | 354.4 s | 62.2 s | 0.1 s | 10 |
| frast_drvslice_c | damages | 356.1 s | 61.4 s | 0.2 s | 10 |
| frast_drvstage | codes | 1017.7 s | 55.7 s | 0.9 s | 50 |
| frast_pdly2 | damages | 359.9 s | 52.6 s | 0.1 s | 10 |
| pvt | derivation | 991.9 s | 52.3 s | 0.2 s | 101 |
| frast_pdly | damages | 358.3 s | 50.9 s | 0.1 s | 8 |
| frast_drvstage | drc | 402.0 s | 50.9 s | 0.0 s | 1 |
| frast_ndly2 | damages | 359.3 s | 50.7 s | 0.1 s | 10 |
| frast_ndly | damages | 356.2 s | 50.6 s | 0.1 s | 10 |
| frast_casbias | damages | 355.8 s | 48.5 s | 0.1 s | 10 |
| pvt | damage | 132.5 s | 37.2 s | 0.0 s | 3 |
| frast_pdly2 | drc_array | 343.9 s | 35.7 s | 0.0 s | 1 |
| frast_pdly | drc_array | 247.9 s | 34.2 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 292.4 s | 33.5 s | 0.0 s | 1 |
| frast_pvtbias | damages | 355.2 s | 32.9 s | 0.1 s | 5 |
| frast_ndly | drc_array | 240.9 s | 32.2 s | 0.0 s | 1 |
| frast_drvslice | drc_array | 244.8 s | 30.3 s | 0.0 s | 1 |
| frast_pdly | drc | 219.7 s | 29.8 s | 0.0 s | 1 |
| frast_pdly2 | drc | 331.5 s | 29.6 s | 0.0 s | 1 |
| frast_drvslice_b | drc_array | 181.0 s | 29.0 s | 0.0 s | 1 |
| frast_ndly | drc | 188.8 s | 28.8 s | 0.0 s | 1 |
| frast_drvslice_c | pex | 36.8 s | 28.1 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 217.6 s | 27.7 s | 0.0 s | 1 |
| frast_ndly2 | drc | 278.2 s | 27.5 s | 0.0 s | 1 |
| frast_casbias | drc_array | 185.5 s | 26.5 s | 0.0 s | 1 |
| pvt | order | 188.6 s | 26.1 s | 0.0 s | 2 |
| frast_drvslice | drc | 213.1 s | 25.6 s | 0.0 s | 1 |
| frast_drvslice_c | drc | 183.3 s | 24.0 s | 0.0 s | 1 |
| frast_drvstage | sims_remeasure | 299.9 s | 23.1 s | 0.0 s | 8 |
| frast_drvstage | sims | 283.2 s | 22.9 s | 0.0 s | 16 |
| frast_drvslice_b | drc | 27.3 s | 22.9 s | 0.0 s | 1 |
| frast_casbias | drc | 26.7 s | 21.9 s | 0.0 s | 1 |
| frast_pdly | pex | 38.4 s | 21.4 s | 0.0 s | 1 |
| frast_casbias | pex | 25.9 s | 20.5 s | 0.0 s | 1 |
| frast_ndly | pex | 43.7 s | 20.5 s | 0.0 s | 1 |
| frast_drvstage (narrow) | codes | 3.7 s | 19.8 s | 0.3 s | 23 |
| frast_drvslice_b | pex | 21.6 s | 19.7 s | 0.0 s | 1 |
| frast_ndly2 | pex | 47.1 s | 19.7 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 183.2 s | 19.5 s | 0.0 s | 1 |
| frast_pdly2 | pex | 50.6 s | 19.1 s | 0.0 s | 1 |
| frast_pvtbias | drc | 21.7 s | 17.9 s | 0.0 s | 1 |
| frast_drvstage (narrow) | tolerance | 2.4 s | 13.3 s | 0.2 s | 16 |
| frast_drvstage | lvs_array | 347.6 s | 9.6 s | 0.0 s | 1 |
| frast_drvstage (same) | tolerance | 2.7 s | 8.9 s | 0.2 s | 8 |
| frast_pdly2 | sims | 114.1 s | 8.3 s | 0.0 s | 6 |
| frast_pvtbias | pex | 16.5 s | 8.1 s | 0.0 s | 1 |
| frast_pdly | sims | 56.3 s | 8.0 s | 0.0 s | 6 |
| frast_pdly2 | sims_remeasure | 134.5 s | 8.0 s | 0.0 s | 2 |
| frast_pdly | sims_remeasure | 107.2 s | 7.5 s | 0.0 s | 2 |
| frast_ndly | sims | 60.2 s | 7.1 s | 0.0 s | 6 |
| frast_drvslice | sims | 145.9 s | 6.8 s | 0.0 s | 16 |
| frast_drvstage | lvs | 313.2 s | 6.7 s | 0.1 s | 1 |
| frast_drvslice_c | lvs | 201.6 s | 6.7 s | 0.0 s | 1 |
| frast_drvslice | lvs_array | 230.0 s | 6.6 s | 0.0 s | 1 |
| frast_ndly2 | sims_remeasure | 115.3 s | 6.4 s | 0.0 s | 2 |
| frast_ndly | sims_remeasure | 109.1 s | 6.4 s | 0.0 s | 2 |
| frast_ndly2 | sims | 104.1 s | 6.4 s | 0.0 s | 6 |
| frast_drvslice | lvs | 203.0 s | 6.3 s | 0.0 s | 1 |
| frast_drvslice | sims_remeasure | 150.8 s | 6.1 s | 0.0 s | 8 |
| frast_drvstage (same) | lvs | 153.7 s | 6.1 s | 0.1 s | 1 |
| frast_casbias | lvs_array | 194.8 s | 5.9 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 154.9 s | 5.7 s | 0.1 s | 1 |
| frast_pdly | lvs_array | 223.4 s | 5.8 s | 0.0 s | 1 |
| frast_drvslice_c | lvs_array | 200.8 s | 5.7 s | 0.0 s | 1 |
| frast_ndly2 | lvs | 259.9 s | 5.6 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 301.8 s | 5.6 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 171.9 s | 5.5 s | 0.0 s | 1 |
| frast_drvstage | record | 5.5 s | 0.0 s | 5.5 s | 0 |
| frast_ndly | lvs | 206.5 s | 5.5 s | 0.0 s | 1 |
| frast_drvslice_b | lvs | 8.4 s | 5.5 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 271.0 s | 5.5 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 225.2 s | 5.4 s | 0.0 s | 1 |
| frast_casbias | lvs | 166.2 s | 5.3 s | 0.0 s | 1 |
| frast_pdly | lvs | 207.3 s | 5.3 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 194.7 s | 5.3 s | 0.0 s | 1 |
| frast_drvslice_b | lvs_array | 177.6 s | 5.3 s | 0.0 s | 1 |
| frast_drvstage | layout | 28.3 s | 5.0 s | 0.3 s | 6 |
| frast_pdly2 | lvs | 287.9 s | 5.2 s | 0.0 s | 1 |
| frast_drvstage (narrow) | layout | 9.0 s | 4.8 s | 0.3 s | 6 |
| frast_drvstage (same) | layout | 7.6 s | 4.7 s | 0.3 s | 6 |
| frast_drvslice_c | sims_remeasure | 54.5 s | 4.8 s | 0.0 s | 8 |
| frast_drvslice_c | sims | 45.5 s | 4.7 s | 0.0 s | 16 |
| frast_drvstage | plans | 365.1 s | 0.0 s | 4.5 s | 2 |
| frast_drvstage (narrow) | plans | 202.8 s | 0.0 s | 4.5 s | 0 |
| frast_drvstage (same) | plans | 209.2 s | 0.0 s | 4.3 s | 0 |
| frast_drvslice_b | sims | 41.0 s | 4.0 s | 0.0 s | 16 |
| frast_drvslice_b | sims_remeasure | 49.5 s | 3.8 s | 0.0 s | 8 |
| frast_casbias | sims | 41.9 s | 2.1 s | 0.0 s | 16 |
| frast_casbias | sims_remeasure | 50.6 s | 1.9 s | 0.0 s | 8 |
| frast_drvslice | layout | 3.5 s | 1.6 s | 0.2 s | 1 |
| frast_pdly | layout | 3.5 s | 1.5 s | 0.1 s | 2 |
| frast_pdly2 | layout | 17.0 s | 1.5 s | 0.1 s | 2 |
| frast_ndly2 | layout | 5.0 s | 1.4 s | 0.1 s | 2 |
| frast_ndly | layout | 2.6 s | 1.3 s | 0.1 s | 2 |
| frast_drvstage | lef | 364.0 s | 1.2 s | 0.2 s | 3 |
| frast_casbias | layout | 1.6 s | 1.0 s | 0.1 s | 2 |
| frast_drvslice_c | layout | 2.4 s | 1.0 s | 0.1 s | 1 |
| frast_drvslice_b | layout | 1.1 s | 0.8 s | 0.0 s | 1 |
| frast_drvslice | lef | 362.0 s | 0.7 s | 0.1 s | 5 |
| frast_drvslice_c | lef | 360.5 s | 0.6 s | 0.0 s | 5 |
| frast_drvslice_b | lef | 359.4 s | 0.6 s | 0.0 s | 5 |
| frast_pdly | lef | 362.2 s | 0.6 s | 0.0 s | 5 |
| frast_pdly2 | lef | 362.1 s | 0.6 s | 0.0 s | 3 |
| frast_ndly2 | lef | 362.2 s | 0.6 s | 0.0 s | 3 |
| frast_ndly | lef | 360.8 s | 0.6 s | 0.0 s | 3 |
| frast_casbias | lef | 360.3 s | 0.6 s | 0.0 s | 3 |
| frast_pvtbias | lef | 359.9 s | 0.6 s | 0.0 s | 5 |
| frast_pvtbias | layout | 1.4 s | 0.4 s | 0.0 s | 1 |
| frast_drvstage | unique | 28.7 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage (limit) | stress | 0.4 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_c | unique | 3.1 s | 0.0 s | 0.3 s | 0 |
| frast_pdly2 | unique | 17.3 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_b | unique | 1.5 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage | stress | 985.5 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice | unique | 4.4 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 5.5 s | 0.0 s | 0.3 s | 0 |
| frast_pdly | unique | 4.1 s | 0.0 s | 0.3 s | 0 |
| frast_ndly | unique | 3.5 s | 0.0 s | 0.3 s | 0 |
| frast_casbias | unique | 2.4 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | unique | 1.8 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims | 28.6 s | 0.3 s | 0.0 s | 2 |
| frast_pvtbias | sims_remeasure | 37.1 s | 0.3 s | 0.0 s | 2 |
| frast_drvstage | order_plan | 0.3 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage | figures | 1056.2 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (limit) | figures | 0.6 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (narrow) | figures | 269.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | figures | 259.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | codes | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 28.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 28.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | stress | 263.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 7.6 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 991.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 9.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 256.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 4.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 3.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 4.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 3.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 1.9 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 3.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 17.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 2.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 5.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 3.5 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 2.3 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 17.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 1.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 1056.2 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 3.6 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 2.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 2.6 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 5.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 1.2 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.8 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 50.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 1.4 s | 0.0 s | 0.0 s | 0 |
| pvt | measured | 162.4 s | 0.0 s | 0.0 s | 0 |
| pvt | keys | 0.0 s | 0.0 s | 0.0 s | 0 |
