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

Commit 9bdd355; 8 cores (nproc).

| CI stage | wall |
|---|---|
| install | 34 s (0.6 min) |
| test | 1090 s (18.2 min) |
| all | 1124 s (18.7 min) |

| run | value |
|---|---|
| wall | 1087 s (18.1 min) |
| CPU of tool runs | 7437 s in 2045 runs |
| CPU of the project's Python (the whole process) | 331 s |
| CPU in all | 7768 s |
| cores busy on average (CPU / wall) | 7.15 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 49 s | 0 s | 125 |
| frast_casbias | 460 s | 188 s | 1 s | 48 |
| frast_drvslice | 462 s | 289 s | 2 s | 49 |
| frast_drvslice_b | 460 s | 212 s | 1 s | 49 |
| frast_drvslice_c | 447 s | 217 s | 1 s | 49 |
| frast_drvstage | 877 s | 1560 s | 36 s | 444 |
| frast_drvstage (copy) | 1 s | 0 s | 1 s | 0 |
| frast_drvstage (limit) | 1 s | 0 s | 0 s | 0 |
| frast_drvstage (moved) | 19 s | 19 s | 0 s | 4 |
| frast_drvstage (narrow) | 840 s | 768 s | 18 s | 151 |
| frast_drvstage (same) | 1045 s | 207 s | 23 s | 62 |
| frast_drvstage (st) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (st2) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (v) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (w) | 6 s | 0 s | 6 s | 0 |
| frast_ndly | 462 s | 206 s | 1 s | 32 |
| frast_ndly2 | 462 s | 200 s | 1 s | 32 |
| frast_pdly | 462 s | 221 s | 1 s | 32 |
| frast_pdly2 | 463 s | 206 s | 1 s | 32 |
| frast_pvtbias | 447 s | 131 s | 1 s | 24 |
| frast_vg1ls | 855 s | 802 s | 75 s | 302 |
| frast_vg1ls (limit) | 2 s | 0 s | 0 s | 0 |
| frast_vg1ls (narrow) | 778 s | 400 s | 70 s | 127 |
| frast_vg1ls (same) | 715 s | 119 s | 68 s | 52 |
| frast_vg2det | 809 s | 283 s | 4 s | 184 |
| frast_vg2det (limit) | 96 s | 42 s | 0 s | 16 |
| frast_vg2det (narrow) | 799 s | 85 s | 1 s | 74 |
| frast_vg2det (same) | 599 s | 19 s | 1 s | 28 |
| planted | 1 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 1 s | 0 s | 0 s | 0 |
| pvt | 1042 s | 1210 s | 1 s | 129 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | remeasure | 1041.8 s | 1000.5 s | 0.1 s | 15 |
| frast_drvstage | remeasure | 758.6 s | 482.6 s | 3.6 s | 202 |
| frast_drvstage (narrow) | held | 385.8 s | 328.1 s | 2.6 s | 80 |
| frast_drvstage (narrow) | pex | 278.7 s | 268.9 s | 0.0 s | 1 |
| frast_vg1ls | remeasure | 837.0 s | 235.7 s | 3.4 s | 174 |
| frast_drvstage | pex | 282.3 s | 235.0 s | 0.0 s | 1 |
| frast_drvstage (same) | held | 193.9 s | 194.6 s | 1.7 s | 55 |
| frast_drvstage | derivation | 848.8 s | 169.2 s | 3.4 s | 91 |
| frast_drvstage | damages | 877.2 s | 151.1 s | 1.8 s | 17 |
| frast_vg1ls (narrow) | power_up | 191.5 s | 143.6 s | 1.5 s | 24 |
| frast_vg1ls (narrow) | pex | 124.5 s | 117.9 s | 0.0 s | 1 |
| frast_vg1ls (narrow) | held | 198.0 s | 113.1 s | 1.8 s | 76 |
| frast_vg1ls | damages | 855.1 s | 113.3 s | 1.4 s | 15 |
| frast_drvslice | damages | 444.6 s | 113.9 s | 0.6 s | 14 |
| frast_vg1ls | pex | 198.2 s | 114.3 s | 0.0 s | 1 |
| frast_drvstage | power_up | 615.1 s | 106.8 s | 1.0 s | 20 |
| frast_drvslice_b | damages | 441.9 s | 106.6 s | 0.2 s | 14 |
| frast_vg1ls | power_up | 790.0 s | 104.8 s | 1.0 s | 18 |
| pvt | bench | 90.3 s | 105.1 s | 0.2 s | 10 |
| frast_drvslice_c | damages | 431.5 s | 103.0 s | 0.3 s | 14 |
| frast_vg2det | damages | 808.6 s | 101.2 s | 0.4 s | 14 |
| frast_drvstage (narrow) | power_up | 109.0 s | 92.4 s | 0.7 s | 20 |
| frast_ndly | damages | 443.6 s | 92.0 s | 0.2 s | 12 |
| frast_drvstage | held | 542.7 s | 88.7 s | 0.9 s | 24 |
| frast_pdly | damages | 445.8 s | 88.5 s | 0.2 s | 12 |
| frast_casbias | damages | 441.9 s | 88.2 s | 0.2 s | 12 |
| frast_ndly2 | damages | 444.2 s | 87.7 s | 0.2 s | 12 |
| frast_drvslice | pex | 104.4 s | 86.9 s | 0.0 s | 1 |
| frast_pdly2 | damages | 446.1 s | 84.2 s | 0.2 s | 12 |
| frast_drvstage | drc_array | 420.8 s | 79.6 s | 0.0 s | 1 |
| frast_vg1ls (same) | held | 201.1 s | 65.8 s | 1.2 s | 44 |
| pvt | derivation | 828.8 s | 66.1 s | 0.4 s | 101 |
| frast_drvstage | drc | 403.0 s | 63.9 s | 0.0 s | 1 |
| frast_vg1ls (narrow) | layout | 137.1 s | 1.0 s | 62.7 s | 1 |
| frast_vg1ls (same) | layout | 136.3 s | 1.0 s | 62.1 s | 1 |
| frast_pvtbias | damages | 431.4 s | 62.7 s | 0.1 s | 9 |
| frast_vg1ls | layout | 76.0 s | 1.0 s | 55.6 s | 1 |
| - | - | 0.0 s | 48.9 s | 0.1 s | 125 |
| frast_vg1ls | held | 594.3 s | 47.3 s | 0.9 s | 32 |
| frast_vg1ls | drc_array | 395.2 s | 45.9 s | 0.0 s | 1 |
| frast_vg1ls (same) | power_up | 195.7 s | 43.2 s | 0.5 s | 6 |
| frast_pdly | drc_array | 299.7 s | 41.9 s | 0.0 s | 1 |
| frast_pdly2 | drc_array | 285.9 s | 41.3 s | 0.0 s | 1 |
| frast_vg2det (narrow) | pex | 40.2 s | 40.2 s | 0.0 s | 1 |
| pvt | damage | 91.2 s | 38.7 s | 0.1 s | 3 |
| frast_vg2det (limit) | pex | 40.1 s | 37.4 s | 0.0 s | 1 |
| frast_vg1ls | drc | 383.7 s | 36.9 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 246.3 s | 35.5 s | 0.0 s | 1 |
| frast_ndly | drc_array | 221.4 s | 35.3 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 138.4 s | 34.7 s | 0.0 s | 1 |
| frast_pdly | drc | 256.5 s | 34.2 s | 0.0 s | 1 |
| frast_vg2det | drc_array | 326.4 s | 33.4 s | 0.0 s | 1 |
| frast_vg1ls | sims | 213.3 s | 33.2 s | 0.1 s | 16 |
| frast_vg1ls | sims_remeasure | 228.3 s | 33.0 s | 0.0 s | 8 |
| frast_drvslice | drc_array | 221.3 s | 32.8 s | 0.0 s | 1 |
| frast_vg2det | pex | 65.5 s | 32.5 s | 0.0 s | 1 |
| frast_drvslice_b | drc_array | 172.2 s | 32.3 s | 0.0 s | 1 |
| frast_vg2det | drc | 315.3 s | 32.3 s | 0.0 s | 1 |
| frast_casbias | drc_array | 182.6 s | 31.7 s | 0.0 s | 1 |
| frast_drvslice_b | drc | 142.3 s | 31.2 s | 0.0 s | 1 |
| frast_pdly2 | drc | 257.3 s | 31.1 s | 0.0 s | 1 |
| frast_drvstage | rate_remeasure | 468.2 s | 30.9 s | 0.1 s | 8 |
| frast_drvstage | sims_remeasure | 309.4 s | 30.0 s | 0.0 s | 8 |
| frast_casbias | drc | 154.3 s | 29.2 s | 0.0 s | 1 |
| frast_ndly | drc | 195.2 s | 28.8 s | 0.0 s | 1 |
| frast_ndly2 | drc | 209.4 s | 28.8 s | 0.0 s | 1 |
| frast_drvslice_c | pex | 32.4 s | 28.7 s | 0.0 s | 1 |
| frast_drvstage | sims | 295.1 s | 27.8 s | 0.0 s | 16 |
| frast_drvstage | rate | 449.4 s | 27.3 s | 0.2 s | 6 |
| frast_drvstage | codes | 634.1 s | 26.4 s | 0.6 s | 22 |
| frast_vg2det | remeasure | 534.3 s | 26.7 s | 0.3 s | 52 |
| frast_drvslice | drc | 193.6 s | 25.5 s | 0.0 s | 1 |
| frast_drvstage (narrow) | rate | 13.4 s | 25.2 s | 0.2 s | 4 |
| frast_pvtbias | drc_array | 135.7 s | 25.1 s | 0.0 s | 1 |
| frast_drvslice_c | drc | 36.0 s | 24.7 s | 0.0 s | 1 |
| frast_drvstage (narrow) | codes | 8.7 s | 24.3 s | 0.3 s | 23 |
| frast_pdly | pex | 53.3 s | 24.4 s | 0.0 s | 1 |
| frast_vg2det (narrow) | power_up | 102.8 s | 23.5 s | 0.3 s | 22 |
| frast_ndly | pex | 35.8 s | 20.6 s | 0.0 s | 1 |
| frast_pdly2 | pex | 48.7 s | 20.6 s | 0.0 s | 1 |
| frast_ndly2 | pex | 32.3 s | 20.3 s | 0.0 s | 1 |
| frast_casbias | pex | 30.5 s | 19.8 s | 0.0 s | 1 |
| frast_drvstage (moved) | rate | 19.2 s | 19.1 s | 0.2 s | 4 |
| frast_drvslice_b | pex | 25.7 s | 19.1 s | 0.0 s | 1 |
| frast_drvstage | tolerance | 599.3 s | 18.3 s | 0.5 s | 16 |
| frast_vg1ls | levels | 769.1 s | 17.9 s | 0.4 s | 24 |
| frast_pvtbias | drc | 26.9 s | 18.2 s | 0.0 s | 1 |
| frast_drvstage (narrow) | tolerance | 13.2 s | 17.5 s | 0.2 s | 16 |
| frast_vg2det | power_up | 528.0 s | 16.5 s | 0.3 s | 16 |
| frast_vg1ls (narrow) | levels | 67.2 s | 14.7 s | 0.3 s | 24 |
| frast_drvstage (narrow) | plans | 297.4 s | 0.0 s | 13.5 s | 0 |
| frast_drvstage | plans | 467.9 s | 0.0 s | 13.3 s | 0 |
| frast_drvstage (same) | plans | 118.9 s | 0.0 s | 13.2 s | 0 |
| frast_vg1ls | lvs_array | 358.5 s | 9.5 s | 0.0 s | 1 |
| frast_drvstage | lvs_array | 348.4 s | 9.5 s | 0.1 s | 1 |
| frast_vg1ls (same) | lvs | 316.5 s | 9.2 s | 0.1 s | 1 |
| frast_vg1ls (narrow) | lvs | 321.6 s | 9.2 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 126.1 s | 8.9 s | 0.0 s | 1 |
| frast_pdly | sims | 92.0 s | 8.8 s | 0.0 s | 6 |
| frast_vg2det | lvs | 308.8 s | 8.4 s | 0.0 s | 1 |
| frast_pdly | sims_remeasure | 97.4 s | 8.4 s | 0.0 s | 2 |
| frast_vg2det | dc_sweep | 459.4 s | 8.3 s | 0.1 s | 30 |
| frast_pvtbias | pex | 13.0 s | 8.4 s | 0.0 s | 1 |
| frast_vg2det | dc_remeasure | 610.4 s | 8.1 s | 0.1 s | 30 |
| frast_drvstage | record | 478.9 s | 0.0 s | 8.1 s | 0 |
| frast_pdly2 | sims_remeasure | 94.6 s | 8.0 s | 0.0 s | 2 |
| frast_vg1ls | record | 556.5 s | 0.0 s | 7.9 s | 0 |
| frast_vg2det (narrow) | dc_sweep | 199.7 s | 7.8 s | 0.1 s | 30 |
| frast_vg1ls | lvs | 353.0 s | 7.8 s | 0.1 s | 1 |
| frast_drvslice_c | lvs_array | 130.2 s | 7.7 s | 0.0 s | 1 |
| frast_ndly | sims_remeasure | 59.6 s | 7.6 s | 0.0 s | 2 |
| frast_pdly2 | sims | 87.4 s | 7.6 s | 0.0 s | 6 |
| frast_drvslice_b | lvs | 134.4 s | 7.5 s | 0.0 s | 1 |
| frast_vg2det (narrow) | lvs | 332.8 s | 7.5 s | 0.0 s | 1 |
| frast_drvstage (same) | lvs | 311.4 s | 7.2 s | 0.1 s | 1 |
| frast_casbias | lvs_array | 162.2 s | 7.3 s | 0.0 s | 1 |
| frast_drvslice | sims_remeasure | 116.6 s | 7.2 s | 0.0 s | 8 |
| frast_drvslice | lvs_array | 239.0 s | 7.1 s | 0.0 s | 1 |
| frast_drvslice | sims | 112.2 s | 7.1 s | 0.1 s | 16 |
| frast_drvstage (narrow) | lvs | 309.8 s | 6.9 s | 0.1 s | 1 |
| frast_ndly | lvs | 205.4 s | 6.9 s | 0.0 s | 1 |
| frast_ndly | sims | 52.5 s | 6.8 s | 0.0 s | 6 |
| frast_drvslice_c | lvs | 10.4 s | 6.8 s | 0.0 s | 1 |
| frast_pdly | lvs | 260.8 s | 6.7 s | 0.0 s | 1 |
| frast_ndly2 | sims | 50.5 s | 6.6 s | 0.0 s | 6 |
| frast_ndly2 | lvs | 237.1 s | 6.5 s | 0.0 s | 1 |
| frast_vg2det (same) | power_up | 100.3 s | 6.4 s | 0.1 s | 6 |
| frast_ndly2 | sims_remeasure | 57.9 s | 6.4 s | 0.0 s | 2 |
| frast_pvtbias | lvs_array | 142.2 s | 6.3 s | 0.0 s | 1 |
| frast_drvstage | lvs | 343.9 s | 6.2 s | 0.1 s | 1 |
| frast_drvslice_b | lvs_array | 153.6 s | 6.2 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 267.3 s | 6.2 s | 0.0 s | 1 |
| frast_vg2det | lvs_array | 317.9 s | 6.1 s | 0.0 s | 1 |
| frast_drvstage (same) | record | 6.8 s | 0.0 s | 6.1 s | 0 |
| frast_drvstage (w) | record | 6.0 s | 0.0 s | 6.0 s | 0 |
| frast_drvstage | layout | 36.3 s | 5.5 s | 0.4 s | 6 |
| frast_drvslice | lvs | 200.1 s | 5.9 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 230.5 s | 5.9 s | 0.0 s | 1 |
| frast_pdly | lvs_array | 270.7 s | 5.8 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 216.4 s | 5.7 s | 0.0 s | 1 |
| frast_vg2det (same) | lvs | 331.3 s | 5.6 s | 0.0 s | 1 |
| frast_drvstage (same) | layout | 9.8 s | 5.2 s | 0.4 s | 6 |
| frast_drvstage (narrow) | layout | 9.2 s | 5.1 s | 0.4 s | 6 |
| frast_drvslice_c | sims_remeasure | 88.1 s | 5.3 s | 0.0 s | 8 |
| frast_casbias | lvs | 216.1 s | 5.3 s | 0.0 s | 1 |
| frast_vg2det (limit) | dc_sweep | 95.4 s | 5.0 s | 0.1 s | 15 |
| frast_pdly2 | lvs | 244.3 s | 5.1 s | 0.0 s | 1 |
| frast_vg2det (same) | dc_sweep | 80.3 s | 4.6 s | 0.1 s | 15 |
| frast_drvslice_c | sims | 55.5 s | 4.7 s | 0.1 s | 16 |
| frast_drvslice_b | sims | 53.5 s | 3.9 s | 0.1 s | 16 |
| frast_drvslice_b | sims_remeasure | 83.3 s | 3.7 s | 0.0 s | 8 |
| frast_vg1ls | plans | 546.7 s | 0.1 s | 3.6 s | 6 |
| frast_vg2det | levels | 449.8 s | 3.4 s | 0.1 s | 14 |
| frast_vg2det (narrow) | levels | 78.0 s | 3.4 s | 0.1 s | 14 |
| frast_vg1ls (same) | plans | 153.4 s | 0.0 s | 3.4 s | 0 |
| frast_vg1ls (narrow) | plans | 148.6 s | 0.0 s | 3.4 s | 0 |
| frast_drvslice | layout | 4.5 s | 2.2 s | 0.2 s | 1 |
| frast_casbias | sims_remeasure | 85.7 s | 2.3 s | 0.0 s | 8 |
| frast_pdly | layout | 5.9 s | 2.0 s | 0.1 s | 2 |
| frast_casbias | sims | 54.1 s | 2.1 s | 0.0 s | 16 |
| frast_vg2det | sims_remeasure | 94.6 s | 2.0 s | 0.0 s | 8 |
| frast_ndly2 | layout | 4.1 s | 1.8 s | 0.1 s | 2 |
| frast_vg2det (narrow) | layout | 25.3 s | 1.7 s | 0.1 s | 2 |
| frast_vg2det | sims | 89.6 s | 1.7 s | 0.0 s | 8 |
| frast_drvstage | lef | 462.9 s | 1.5 s | 0.2 s | 3 |
| frast_vg2det | layout | 8.4 s | 1.5 s | 0.1 s | 2 |
| frast_vg2det (same) | layout | 25.2 s | 1.5 s | 0.1 s | 2 |
| frast_pdly2 | layout | 5.9 s | 1.5 s | 0.1 s | 2 |
| frast_ndly | layout | 4.2 s | 1.4 s | 0.1 s | 2 |
| frast_casbias | layout | 3.1 s | 1.3 s | 0.1 s | 2 |
| frast_vg1ls | lef | 462.2 s | 1.1 s | 0.2 s | 3 |
| frast_drvstage | order_plan | 1.5 s | 0.0 s | 1.2 s | 0 |
| frast_drvslice_b | layout | 2.4 s | 1.1 s | 0.1 s | 1 |
| frast_vg2det | record | 428.6 s | 0.0 s | 1.2 s | 0 |
| frast_vg2det (narrow) | held | 85.5 s | 1.1 s | 0.0 s | 4 |
| frast_vg2det | lef | 448.9 s | 1.0 s | 0.0 s | 3 |
| frast_drvslice_c | layout | 1.2 s | 0.9 s | 0.1 s | 1 |
| frast_vg2det (same) | held | 86.9 s | 0.9 s | 0.0 s | 4 |
| frast_drvslice | lef | 462.1 s | 0.9 s | 0.1 s | 5 |
| frast_casbias | lef | 460.4 s | 0.8 s | 0.0 s | 5 |
| frast_drvslice_c | lef | 446.9 s | 0.8 s | 0.1 s | 5 |
| frast_ndly | lef | 461.8 s | 0.8 s | 0.0 s | 5 |
| frast_pdly2 | lef | 462.6 s | 0.8 s | 0.0 s | 5 |
| frast_pvtbias | lef | 446.9 s | 0.8 s | 0.0 s | 5 |
| frast_drvslice_b | lef | 460.2 s | 0.7 s | 0.1 s | 5 |
| frast_ndly2 | lef | 462.0 s | 0.8 s | 0.0 s | 5 |
| frast_pdly | lef | 462.2 s | 0.7 s | 0.0 s | 5 |
| pvt | keys | 56.7 s | 0.0 s | 0.7 s | 0 |
| frast_drvstage (same) | order_plan | 0.7 s | 0.0 s | 0.7 s | 0 |
| frast_drvstage (copy) | rate | 0.5 s | 0.0 s | 0.6 s | 0 |
| frast_vg2det (narrow) | plans | 84.4 s | 0.0 s | 0.6 s | 0 |
| frast_vg2det | plans | 426.7 s | 0.0 s | 0.5 s | 2 |
| frast_vg2det (same) | plans | 85.7 s | 0.0 s | 0.5 s | 0 |
| frast_casbias | unique | 3.8 s | 0.0 s | 0.5 s | 0 |
| frast_pdly2 | unique | 7.8 s | 0.0 s | 0.5 s | 0 |
| frast_drvslice | unique | 5.4 s | 0.0 s | 0.5 s | 0 |
| frast_pdly | unique | 7.8 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | unique | 2.1 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | sims_remeasure | 38.4 s | 0.4 s | 0.0 s | 2 |
| frast_pvtbias | layout | 1.5 s | 0.4 s | 0.0 s | 1 |
| frast_drvslice_c | unique | 1.7 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | sims | 36.0 s | 0.4 s | 0.0 s | 2 |
| frast_drvstage | unique | 36.7 s | 0.0 s | 0.3 s | 0 |
| frast_vg1ls | unique | 76.5 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_b | unique | 2.8 s | 0.0 s | 0.3 s | 0 |
| frast_vg2det | unique | 9.2 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 5.3 s | 0.0 s | 0.3 s | 0 |
| frast_ndly | unique | 5.7 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage (copy) | figures | 0.8 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage (same) | rate | 1.6 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage (moved) | figures | 19.4 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls (same) | figures | 398.0 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls (same) | stress | 397.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | figures | 0.7 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | figures | 287.0 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 634.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (copy) | stress | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | power_up | 72.4 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls (limit) | figures | 0.9 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls | figures | 790.6 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (narrow) | figures | 530.0 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls | order_plan | 0.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | codes | 18.8 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls (same) | levels | 0.4 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls (narrow) | figures | 456.9 s | 0.0 s | 0.1 s | 0 |
| frast_vg1ls (limit) | levels | 0.6 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (moved) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | tolerance | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (narrow) | stress | 389.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 36.8 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls | stress | 790.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | stress | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (limit) | stress | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (same) | figures | 267.6 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (limit) | figures | 95.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 1.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 635.2 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (narrow) | figures | 466.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | figures | 528.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls | array | 76.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 266.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | stress | 494.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | stress | 615.2 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | order_plan | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls | unmet | 791.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 36.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 9.8 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | unmet | 528.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 3.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 9.2 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (limit) | unmet | 1.6 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (same) | levels | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 5.4 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (limit) | levels | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 7.9 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | array | 8.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 1.8 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 5.3 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls | signoff_gds | 76.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 6.5 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (same) | signoff_gds | 136.3 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (narrow) | signoff_gds | 25.4 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (narrow) | signoff_gds | 137.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (same) | signoff_gds | 25.3 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 828.8 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 5.4 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 2.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | keys | 478.9 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | held | 427.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 4.6 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 1.2 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 6.3 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | signoff_gds | 8.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 1.5 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (limit) | signoff_gds | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 4.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 4.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 1.2 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 1.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls | keys | 556.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 2.4 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 6.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (limit) | unmet | 95.7 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 3.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.3 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 53.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.8 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 1.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (w) | keys | 6.0 s | 0.0 s | 0.0 s | 0 |
| pvt | measured | 90.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | pex | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | keys | 428.6 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (narrow) | stress | 188.3 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (same) | stress | 187.2 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | stress | 528.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (limit) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (limit) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls (same) | pex | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det (same) | pex | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg1ls | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_vg2det | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st2) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (v) | keys | 0.0 s | 0.0 s | 0.0 s | 0 |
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
