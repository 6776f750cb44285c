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

Commit c84a6e2; 2 cores (nproc).

Pinned to cores 0-1 of 8 (`taskset -c 0-1`); other work (niced runs of other branches' benches) ran on cores 2-7 at the same time.

| CI stage | wall |
|---|---|
| install | 28 s (0.5 min) |
| test | 2178 s (36.3 min) |
| all | 2206 s (36.8 min) |

| run | value |
|---|---|
| wall | 2175 s (36.3 min) |
| CPU of tool runs | 4222 s in 1164 runs |
| CPU of the project's Python (the whole process) | 58 s |
| CPU in all | 4280 s |
| cores busy on average (CPU / wall) | 1.97 of 2 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 30 s | 0 s | 102 |
| frast_casbias | 1025 s | 124 s | 0 s | 44 |
| frast_drvslice | 1026 s | 196 s | 1 s | 45 |
| frast_drvslice_b | 1019 s | 134 s | 1 s | 45 |
| frast_drvslice_c | 1025 s | 141 s | 1 s | 45 |
| frast_drvstage | 2122 s | 1096 s | 20 s | 463 |
| frast_drvstage (copy) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (limit) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (narrow) | 842 s | 470 s | 7 s | 151 |
| frast_drvstage (same) | 1131 s | 223 s | 11 s | 8 |
| frast_drvstage (st) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (st2) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (v) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (w) | 5 s | 0 s | 5 s | 0 |
| frast_ndly | 1025 s | 150 s | 1 s | 28 |
| frast_ndly2 | 1025 s | 155 s | 0 s | 28 |
| frast_pdly | 1026 s | 155 s | 1 s | 28 |
| frast_pdly2 | 1026 s | 151 s | 1 s | 28 |
| frast_pvtbias | 1019 s | 79 s | 0 s | 20 |
| planted | 0 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 1 s | 0 s | 0 s | 0 |
| pvt | 2155 s | 1118 s | 1 s | 129 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | remeasure | 2154.6 s | 947.8 s | 0.1 s | 15 |
| frast_drvstage | remeasure | 1387.8 s | 272.6 s | 2.2 s | 176 |
| frast_drvstage (same) | pex | 213.4 s | 212.2 s | 0.0 s | 1 |
| frast_drvstage (narrow) | pex | 211.3 s | 209.9 s | 0.0 s | 1 |
| frast_drvstage | pex | 288.0 s | 183.6 s | 0.0 s | 1 |
| frast_drvstage | held | 960.2 s | 143.9 s | 1.5 s | 84 |
| frast_drvstage (narrow) | held | 713.2 s | 143.5 s | 1.3 s | 84 |
| frast_drvstage | derivation | 1555.0 s | 133.1 s | 2.4 s | 91 |
| pvt | bench | 281.0 s | 88.3 s | 0.1 s | 10 |
| frast_drvstage | damages | 2122.0 s | 84.8 s | 1.0 s | 13 |
| frast_drvstage | power_up | 1114.8 s | 75.0 s | 0.7 s | 20 |
| frast_drvstage (narrow) | power_up | 72.3 s | 71.7 s | 0.5 s | 20 |
| frast_drvslice | pex | 87.1 s | 66.0 s | 0.0 s | 1 |
| frast_drvslice | damages | 1026.0 s | 63.7 s | 0.3 s | 10 |
| frast_drvstage | drc_array | 714.8 s | 59.2 s | 0.0 s | 1 |
| frast_drvslice_c | damages | 1025.0 s | 58.8 s | 0.1 s | 10 |
| frast_drvslice_b | damages | 1019.2 s | 58.7 s | 0.1 s | 10 |
| pvt | derivation | 1570.6 s | 51.1 s | 0.2 s | 101 |
| frast_casbias | damages | 990.8 s | 50.0 s | 0.1 s | 8 |
| frast_ndly2 | damages | 996.3 s | 49.4 s | 0.1 s | 8 |
| frast_ndly | damages | 991.6 s | 49.2 s | 0.1 s | 8 |
| frast_pdly | damages | 997.6 s | 49.1 s | 0.1 s | 8 |
| frast_pdly2 | damages | 1002.4 s | 48.2 s | 0.1 s | 8 |
| frast_drvstage | drc | 694.5 s | 47.3 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 562.6 s | 34.6 s | 0.0 s | 1 |
| frast_pdly | drc_array | 608.5 s | 34.2 s | 0.0 s | 1 |
| frast_pdly2 | drc_array | 648.1 s | 33.9 s | 0.0 s | 1 |
| frast_ndly | drc_array | 508.4 s | 33.5 s | 0.0 s | 1 |
| - | - | 0.0 s | 30.3 s | 0.1 s | 102 |
| pvt | damage | 165.4 s | 30.3 s | 0.0 s | 3 |
| frast_pvtbias | damages | 978.9 s | 30.3 s | 0.0 s | 5 |
| frast_ndly2 | drc | 543.7 s | 28.8 s | 0.0 s | 1 |
| frast_pdly | drc | 591.0 s | 28.8 s | 0.0 s | 1 |
| frast_pdly2 | drc | 635.3 s | 27.5 s | 0.0 s | 1 |
| frast_ndly | drc | 510.1 s | 26.6 s | 0.0 s | 1 |
| frast_drvslice | drc_array | 412.2 s | 24.3 s | 0.0 s | 1 |
| frast_casbias | drc_array | 464.8 s | 23.6 s | 0.0 s | 1 |
| frast_drvslice_b | drc_array | 355.9 s | 23.4 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 382.5 s | 22.6 s | 0.0 s | 1 |
| frast_drvstage | sims | 306.6 s | 22.1 s | 0.0 s | 16 |
| frast_drvstage | sims_remeasure | 331.7 s | 21.7 s | 0.0 s | 8 |
| frast_drvslice_c | pex | 26.9 s | 20.8 s | 0.0 s | 1 |
| frast_drvstage (narrow) | codes | 20.4 s | 20.1 s | 0.3 s | 23 |
| frast_drvstage | codes | 1116.7 s | 19.7 s | 0.4 s | 23 |
| frast_drvslice_b | drc | 327.1 s | 19.8 s | 0.0 s | 1 |
| frast_drvslice_c | drc | 354.2 s | 19.3 s | 0.0 s | 1 |
| frast_casbias | drc | 462.3 s | 19.3 s | 0.0 s | 1 |
| frast_drvslice | drc | 390.8 s | 18.6 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 435.6 s | 17.2 s | 0.0 s | 1 |
| frast_pdly | pex | 99.6 s | 17.0 s | 0.0 s | 1 |
| frast_ndly2 | pex | 82.5 s | 16.2 s | 0.0 s | 1 |
| frast_pdly2 | pex | 102.7 s | 15.7 s | 0.0 s | 1 |
| frast_pvtbias | drc | 427.5 s | 15.2 s | 0.0 s | 1 |
| frast_ndly | pex | 66.2 s | 15.1 s | 0.0 s | 1 |
| frast_casbias | pex | 49.7 s | 14.9 s | 0.0 s | 1 |
| frast_drvslice_b | pex | 20.2 s | 14.1 s | 0.0 s | 1 |
| frast_drvstage (narrow) | tolerance | 13.9 s | 13.7 s | 0.2 s | 16 |
| frast_drvstage | tolerance | 1072.1 s | 13.4 s | 0.3 s | 16 |
| frast_drvstage | lvs_array | 709.7 s | 8.6 s | 0.0 s | 1 |
| frast_pdly | sims_remeasure | 252.1 s | 7.1 s | 0.0 s | 2 |
| frast_pdly2 | sims_remeasure | 259.1 s | 7.0 s | 0.0 s | 2 |
| frast_pdly | sims | 184.6 s | 6.8 s | 0.0 s | 6 |
| frast_pdly2 | sims | 194.3 s | 6.7 s | 0.0 s | 6 |
| frast_ndly2 | lvs | 550.3 s | 6.5 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 21.7 s | 6.2 s | 0.1 s | 1 |
| frast_drvstage | lvs | 654.6 s | 6.2 s | 0.1 s | 1 |
| frast_drvstage (same) | lvs | 17.1 s | 6.1 s | 0.1 s | 1 |
| frast_ndly | sims | 171.8 s | 6.1 s | 0.0 s | 6 |
| frast_ndly | sims_remeasure | 236.6 s | 6.0 s | 0.0 s | 2 |
| frast_ndly2 | sims_remeasure | 242.6 s | 6.0 s | 0.0 s | 2 |
| frast_ndly2 | lvs_array | 527.5 s | 5.8 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 514.5 s | 5.8 s | 0.0 s | 1 |
| frast_drvstage | record | 836.9 s | 0.0 s | 5.8 s | 0 |
| frast_drvslice | lvs_array | 406.7 s | 5.7 s | 0.0 s | 1 |
| frast_ndly | lvs | 482.9 s | 5.7 s | 0.0 s | 1 |
| frast_ndly2 | sims | 177.4 s | 5.6 s | 0.0 s | 6 |
| frast_pvtbias | pex | 34.5 s | 5.6 s | 0.0 s | 1 |
| frast_casbias | lvs_array | 470.4 s | 5.6 s | 0.0 s | 1 |
| frast_casbias | lvs | 467.9 s | 5.5 s | 0.0 s | 1 |
| frast_drvstage (same) | record | 5.7 s | 0.0 s | 5.5 s | 0 |
| frast_drvslice | sims_remeasure | 296.0 s | 5.5 s | 0.0 s | 8 |
| frast_drvstage (w) | record | 5.4 s | 0.0 s | 5.4 s | 0 |
| frast_drvslice | sims | 287.3 s | 5.4 s | 0.0 s | 16 |
| frast_pdly | lvs_array | 568.2 s | 5.3 s | 0.0 s | 1 |
| frast_pdly | lvs | 573.7 s | 5.3 s | 0.0 s | 1 |
| frast_drvstage (narrow) | layout | 8.6 s | 4.9 s | 0.3 s | 6 |
| frast_drvslice_b | lvs | 311.8 s | 5.2 s | 0.0 s | 1 |
| frast_drvstage (same) | layout | 7.7 s | 4.8 s | 0.3 s | 6 |
| frast_pdly2 | lvs_array | 640.7 s | 5.1 s | 0.0 s | 1 |
| frast_pdly2 | lvs | 607.4 s | 5.1 s | 0.0 s | 1 |
| frast_drvslice | lvs | 371.6 s | 5.0 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 432.7 s | 5.0 s | 0.0 s | 1 |
| frast_drvslice_b | lvs_array | 366.3 s | 4.9 s | 0.0 s | 1 |
| frast_pvtbias | lvs | 437.6 s | 4.8 s | 0.0 s | 1 |
| frast_drvstage (same) | plans | 220.7 s | 0.0 s | 4.8 s | 0 |
| frast_drvslice_c | lvs | 387.2 s | 4.6 s | 0.0 s | 1 |
| frast_drvslice_c | lvs_array | 395.6 s | 4.6 s | 0.0 s | 1 |
| frast_drvstage | plans | 827.8 s | 0.0 s | 4.6 s | 2 |
| frast_drvstage (narrow) | plans | 217.7 s | 0.0 s | 4.6 s | 0 |
| frast_drvstage | layout | 103.3 s | 4.1 s | 0.3 s | 6 |
| frast_drvslice_c | sims_remeasure | 294.7 s | 4.3 s | 0.0 s | 8 |
| frast_drvslice_c | sims | 284.6 s | 4.1 s | 0.0 s | 16 |
| frast_drvslice_b | sims_remeasure | 293.2 s | 3.4 s | 0.0 s | 8 |
| frast_drvslice_b | sims | 282.9 s | 3.4 s | 0.0 s | 16 |
| frast_casbias | sims_remeasure | 294.9 s | 1.8 s | 0.0 s | 8 |
| frast_casbias | sims | 285.1 s | 1.7 s | 0.0 s | 16 |
| frast_drvslice | layout | 3.5 s | 1.4 s | 0.1 s | 1 |
| frast_drvstage | lef | 998.0 s | 1.2 s | 0.2 s | 3 |
| frast_pdly2 | layout | 28.6 s | 1.2 s | 0.1 s | 2 |
| frast_pdly | layout | 28.1 s | 1.2 s | 0.1 s | 2 |
| frast_ndly | layout | 27.2 s | 1.1 s | 0.1 s | 2 |
| frast_ndly2 | layout | 27.7 s | 1.1 s | 0.0 s | 2 |
| frast_casbias | layout | 5.8 s | 0.9 s | 0.0 s | 2 |
| frast_drvslice_c | layout | 2.9 s | 0.8 s | 0.0 s | 1 |
| frast_drvslice | lef | 1019.0 s | 0.7 s | 0.0 s | 5 |
| frast_drvslice_b | layout | 2.1 s | 0.7 s | 0.0 s | 1 |
| frast_pdly2 | lef | 1025.7 s | 0.6 s | 0.0 s | 5 |
| frast_pdly | lef | 1025.6 s | 0.6 s | 0.0 s | 5 |
| frast_ndly | lef | 1025.3 s | 0.6 s | 0.0 s | 5 |
| frast_drvslice_c | lef | 998.6 s | 0.6 s | 0.0 s | 5 |
| frast_drvslice_b | lef | 998.4 s | 0.6 s | 0.0 s | 5 |
| frast_ndly2 | lef | 1025.4 s | 0.6 s | 0.0 s | 5 |
| frast_casbias | lef | 1025.3 s | 0.6 s | 0.0 s | 5 |
| pvt | keys | 104.4 s | 0.0 s | 0.6 s | 0 |
| frast_pvtbias | lef | 1019.3 s | 0.5 s | 0.0 s | 5 |
| frast_pvtbias | layout | 5.3 s | 0.3 s | 0.0 s | 1 |
| frast_drvstage | unique | 103.8 s | 0.0 s | 0.3 s | 0 |
| frast_ndly | unique | 27.7 s | 0.0 s | 0.3 s | 0 |
| frast_pdly | unique | 28.6 s | 0.0 s | 0.3 s | 0 |
| frast_pdly2 | unique | 29.1 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 28.1 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_b | unique | 2.7 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims_remeasure | 162.7 s | 0.3 s | 0.0 s | 2 |
| frast_casbias | unique | 6.1 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice | unique | 4.1 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_c | unique | 3.4 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | unique | 5.6 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims | 117.3 s | 0.2 s | 0.0 s | 2 |
| frast_drvstage | order_plan | 0.5 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (same) | order_plan | 0.2 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (copy) | figures | 0.2 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (same) | held | 220.8 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (copy) | stress | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 1116.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | power_up | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | figures | 819.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | figures | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | figures | 221.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | codes | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 103.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | tolerance | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 8.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 7.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | stress | 1114.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | stress | 785.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 220.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 103.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 2.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 3.5 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 1570.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 3.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 3.5 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 29.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 28.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 27.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 1116.8 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 28.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 5.8 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 28.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | keys | 836.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (w) | keys | 5.4 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 28.6 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 27.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 2.9 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 28.1 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 2.1 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 5.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 5.3 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.1 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 102.7 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 5.3 s | 0.0 s | 0.0 s | 0 |
| pvt | measured | 281.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (v) | keys | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st2) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | count | 0.0 s | 0.0 s | 0.0 s | 0 |


## CI on 8 cores

Commit c84a6e2; 8 cores (nproc).

| CI stage | wall |
|---|---|
| install | 29 s (0.5 min) |
| test | 606 s (10.1 min) |
| all | 635 s (10.6 min) |

| run | value |
|---|---|
| wall | 603 s (10.1 min) |
| CPU of tool runs | 4314 s in 1164 runs |
| CPU of the project's Python (the whole process) | 57 s |
| CPU in all | 4371 s |
| cores busy on average (CPU / wall) | 7.24 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 25 s | 0 s | 104 |
| frast_casbias | 287 s | 126 s | 1 s | 44 |
| frast_drvslice | 287 s | 218 s | 1 s | 45 |
| frast_drvslice_b | 277 s | 144 s | 1 s | 45 |
| frast_drvslice_c | 286 s | 154 s | 1 s | 45 |
| frast_drvstage | 564 s | 1110 s | 20 s | 461 |
| frast_drvstage (copy) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (limit) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (narrow) | 326 s | 468 s | 7 s | 151 |
| frast_drvstage (same) | 372 s | 210 s | 10 s | 8 |
| frast_drvstage (st) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (st2) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (v) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (w) | 5 s | 0 s | 5 s | 0 |
| frast_ndly | 288 s | 156 s | 1 s | 28 |
| frast_ndly2 | 287 s | 152 s | 1 s | 28 |
| frast_pdly | 287 s | 158 s | 1 s | 28 |
| frast_pdly2 | 288 s | 158 s | 1 s | 28 |
| frast_pvtbias | 285 s | 83 s | 0 s | 20 |
| planted | 0 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 0 s | 0 s | 0 s | 0 |
| pvt | 553 s | 1154 s | 1 s | 129 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | remeasure | 553.1 s | 953.8 s | 0.1 s | 15 |
| frast_drvstage | remeasure | 347.0 s | 264.5 s | 2.2 s | 176 |
| frast_drvstage | pex | 237.1 s | 208.1 s | 0.0 s | 1 |
| frast_drvstage (narrow) | pex | 201.2 s | 200.1 s | 0.0 s | 1 |
| frast_drvstage (same) | pex | 200.5 s | 199.3 s | 0.0 s | 1 |
| frast_drvstage (narrow) | held | 256.7 s | 149.0 s | 1.4 s | 84 |
| frast_drvstage | held | 273.7 s | 145.7 s | 1.5 s | 84 |
| frast_drvstage | derivation | 425.8 s | 132.0 s | 2.6 s | 91 |
| pvt | bench | 67.9 s | 106.9 s | 0.1 s | 10 |
| frast_drvstage | damages | 563.7 s | 81.3 s | 1.0 s | 13 |
| frast_drvslice | pex | 83.5 s | 78.3 s | 0.0 s | 1 |
| frast_drvstage | power_up | 297.5 s | 74.8 s | 0.8 s | 20 |
| frast_drvstage (narrow) | power_up | 19.4 s | 74.8 s | 0.5 s | 20 |
| frast_drvslice | damages | 277.2 s | 63.0 s | 0.4 s | 10 |
| frast_drvslice_c | damages | 276.7 s | 59.7 s | 0.2 s | 10 |
| frast_drvslice_b | damages | 270.7 s | 59.3 s | 0.1 s | 10 |
| frast_drvstage | drc_array | 276.4 s | 57.3 s | 0.0 s | 1 |
| pvt | derivation | 354.9 s | 50.9 s | 0.2 s | 101 |
| frast_pdly2 | damages | 277.5 s | 48.5 s | 0.1 s | 10 |
| frast_ndly2 | damages | 277.3 s | 48.4 s | 0.1 s | 10 |
| frast_pdly | damages | 277.4 s | 48.2 s | 0.1 s | 10 |
| frast_ndly | damages | 277.6 s | 48.0 s | 0.1 s | 10 |
| frast_casbias | damages | 277.3 s | 47.5 s | 0.1 s | 8 |
| frast_drvstage | drc | 263.9 s | 45.8 s | 0.0 s | 1 |
| pvt | damage | 76.1 s | 41.9 s | 0.0 s | 3 |
| frast_pdly2 | drc_array | 203.9 s | 34.6 s | 0.0 s | 1 |
| frast_pdly | drc_array | 193.2 s | 33.5 s | 0.0 s | 1 |
| frast_ndly | drc_array | 187.5 s | 33.1 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 188.8 s | 32.4 s | 0.0 s | 1 |
| frast_pvtbias | damages | 276.5 s | 30.9 s | 0.1 s | 5 |
| frast_drvslice | drc_array | 138.0 s | 28.9 s | 0.0 s | 1 |
| frast_pdly2 | drc | 174.6 s | 28.7 s | 0.0 s | 1 |
| frast_pdly | drc | 155.2 s | 28.6 s | 0.0 s | 1 |
| frast_ndly | drc | 173.1 s | 27.3 s | 0.0 s | 1 |
| frast_ndly2 | drc | 147.9 s | 26.0 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 107.8 s | 25.7 s | 0.0 s | 1 |
| frast_drvslice_b | drc_array | 96.5 s | 25.6 s | 0.0 s | 1 |
| frast_drvslice_c | pex | 29.6 s | 25.4 s | 0.0 s | 1 |
| - | - | 0.0 s | 24.7 s | 0.1 s | 104 |
| frast_casbias | drc_array | 163.5 s | 24.2 s | 0.0 s | 1 |
| frast_drvstage | sims | 244.4 s | 23.3 s | 0.0 s | 16 |
| frast_drvstage | sims_remeasure | 257.2 s | 23.2 s | 0.0 s | 8 |
| frast_drvslice | drc | 127.7 s | 22.5 s | 0.0 s | 1 |
| frast_drvslice_c | drc | 101.5 s | 21.5 s | 0.0 s | 1 |
| frast_drvslice_b | drc | 25.5 s | 21.2 s | 0.0 s | 1 |
| frast_casbias | drc | 140.6 s | 20.4 s | 0.0 s | 1 |
| frast_drvstage | codes | 295.1 s | 19.6 s | 0.4 s | 23 |
| frast_drvstage (narrow) | codes | 3.3 s | 19.7 s | 0.2 s | 23 |
| frast_ndly | pex | 39.4 s | 19.4 s | 0.0 s | 1 |
| frast_pdly | pex | 27.0 s | 19.1 s | 0.0 s | 1 |
| frast_ndly2 | pex | 28.9 s | 18.8 s | 0.0 s | 1 |
| frast_casbias | pex | 24.6 s | 18.1 s | 0.0 s | 1 |
| frast_drvslice_b | pex | 19.8 s | 17.9 s | 0.0 s | 1 |
| frast_pvtbias | drc_array | 120.6 s | 17.7 s | 0.0 s | 1 |
| frast_pdly2 | pex | 37.3 s | 17.7 s | 0.0 s | 1 |
| frast_pvtbias | drc | 20.0 s | 16.4 s | 0.0 s | 1 |
| frast_drvstage (narrow) | tolerance | 2.0 s | 14.0 s | 0.2 s | 16 |
| frast_drvstage | tolerance | 280.4 s | 13.5 s | 0.4 s | 16 |
| frast_pdly2 | sims_remeasure | 70.4 s | 9.1 s | 0.0 s | 2 |
| frast_ndly | sims | 64.5 s | 8.6 s | 0.0 s | 6 |
| frast_drvstage | lvs_array | 229.6 s | 8.4 s | 0.0 s | 1 |
| frast_pdly | sims | 33.6 s | 7.9 s | 0.0 s | 6 |
| frast_pdly | sims_remeasure | 40.9 s | 7.8 s | 0.0 s | 2 |
| frast_pdly2 | sims | 58.7 s | 7.3 s | 0.0 s | 6 |
| frast_pvtbias | pex | 10.0 s | 7.1 s | 0.0 s | 1 |
| frast_ndly2 | sims_remeasure | 42.6 s | 6.9 s | 0.0 s | 2 |
| frast_ndly | sims_remeasure | 69.6 s | 6.7 s | 0.0 s | 2 |
| frast_ndly2 | sims | 37.1 s | 6.5 s | 0.0 s | 6 |
| frast_drvslice | lvs_array | 120.9 s | 6.1 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 45.1 s | 5.9 s | 0.1 s | 1 |
| frast_drvstage | lvs | 220.3 s | 5.9 s | 0.1 s | 1 |
| frast_drvslice | sims | 87.7 s | 5.7 s | 0.0 s | 16 |
| frast_drvslice | sims_remeasure | 93.1 s | 5.6 s | 0.0 s | 8 |
| frast_drvstage (same) | lvs | 49.2 s | 5.5 s | 0.1 s | 1 |
| frast_pdly | lvs_array | 184.9 s | 5.5 s | 0.0 s | 1 |
| frast_pdly2 | lvs_array | 195.9 s | 5.5 s | 0.0 s | 1 |
| frast_drvstage | record | 248.5 s | 0.0 s | 5.5 s | 0 |
| frast_drvslice | lvs | 114.3 s | 5.3 s | 0.0 s | 1 |
| frast_drvslice_b | lvs_array | 92.8 s | 5.3 s | 0.0 s | 1 |
| frast_drvslice_c | lvs_array | 102.0 s | 5.3 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 194.4 s | 5.3 s | 0.0 s | 1 |
| frast_drvslice_c | sims_remeasure | 65.5 s | 5.2 s | 0.0 s | 8 |
| frast_drvslice_c | lvs | 86.5 s | 5.2 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 158.3 s | 5.2 s | 0.0 s | 1 |
| frast_ndly | lvs | 152.1 s | 5.2 s | 0.0 s | 1 |
| frast_drvslice_b | lvs | 7.9 s | 5.2 s | 0.0 s | 1 |
| frast_casbias | lvs_array | 174.1 s | 5.2 s | 0.0 s | 1 |
| frast_ndly2 | lvs | 142.2 s | 5.1 s | 0.0 s | 1 |
| frast_drvstage | layout | 27.3 s | 4.8 s | 0.3 s | 6 |
| frast_drvstage (same) | layout | 8.0 s | 4.8 s | 0.3 s | 6 |
| frast_drvstage (narrow) | layout | 7.0 s | 4.8 s | 0.3 s | 6 |
| frast_pdly2 | lvs | 152.8 s | 5.1 s | 0.0 s | 1 |
| frast_casbias | lvs | 131.8 s | 5.0 s | 0.0 s | 1 |
| frast_pdly | lvs | 147.5 s | 5.0 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 103.4 s | 4.9 s | 0.0 s | 1 |
| frast_drvslice_c | sims | 42.2 s | 4.8 s | 0.0 s | 16 |
| frast_pvtbias | lvs | 80.6 s | 4.7 s | 0.0 s | 1 |
| frast_drvstage (w) | record | 4.6 s | 0.0 s | 4.6 s | 0 |
| frast_drvstage (same) | record | 4.6 s | 0.0 s | 4.5 s | 0 |
| frast_drvstage (same) | plans | 205.0 s | 0.0 s | 4.4 s | 0 |
| frast_drvstage | plans | 241.8 s | 0.0 s | 4.2 s | 0 |
| frast_drvstage (narrow) | plans | 205.5 s | 0.0 s | 4.2 s | 0 |
| frast_drvslice_b | sims | 32.8 s | 4.0 s | 0.0 s | 16 |
| frast_drvslice_b | sims_remeasure | 39.5 s | 3.9 s | 0.0 s | 8 |
| frast_casbias | sims | 33.7 s | 1.9 s | 0.0 s | 16 |
| frast_casbias | sims_remeasure | 40.3 s | 1.8 s | 0.0 s | 8 |
| frast_drvslice | layout | 3.0 s | 1.7 s | 0.2 s | 1 |
| frast_pdly | layout | 4.0 s | 1.5 s | 0.1 s | 2 |
| frast_pdly2 | layout | 4.5 s | 1.4 s | 0.1 s | 2 |
| frast_ndly2 | layout | 3.6 s | 1.4 s | 0.1 s | 2 |
| frast_ndly | layout | 4.5 s | 1.4 s | 0.1 s | 2 |
| frast_casbias | layout | 3.5 s | 1.3 s | 0.1 s | 2 |
| frast_drvstage | lef | 276.8 s | 1.2 s | 0.2 s | 3 |
| frast_drvslice_c | layout | 2.1 s | 0.9 s | 0.1 s | 1 |
| pvt | keys | 40.3 s | 0.0 s | 0.9 s | 0 |
| frast_drvslice_b | layout | 1.0 s | 0.8 s | 0.0 s | 1 |
| frast_drvslice | lef | 287.2 s | 0.7 s | 0.0 s | 5 |
| frast_drvslice_b | lef | 276.8 s | 0.6 s | 0.0 s | 5 |
| frast_drvslice_c | lef | 285.6 s | 0.6 s | 0.0 s | 5 |
| frast_pdly | lef | 287.4 s | 0.6 s | 0.0 s | 3 |
| frast_ndly | lef | 288.1 s | 0.6 s | 0.0 s | 3 |
| frast_pdly2 | lef | 288.2 s | 0.6 s | 0.0 s | 3 |
| frast_casbias | lef | 287.1 s | 0.6 s | 0.0 s | 5 |
| frast_ndly2 | lef | 287.3 s | 0.6 s | 0.0 s | 3 |
| frast_pvtbias | lef | 285.0 s | 0.5 s | 0.0 s | 5 |
| frast_pvtbias | layout | 1.3 s | 0.4 s | 0.0 s | 1 |
| frast_drvslice_b | unique | 1.4 s | 0.0 s | 0.3 s | 0 |
| frast_ndly2 | unique | 4.4 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice | unique | 3.4 s | 0.0 s | 0.3 s | 0 |
| frast_ndly | unique | 5.5 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage | unique | 27.7 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | unique | 1.8 s | 0.0 s | 0.3 s | 0 |
| frast_pdly | unique | 4.9 s | 0.0 s | 0.3 s | 0 |
| frast_casbias | unique | 4.1 s | 0.0 s | 0.3 s | 0 |
| frast_pdly2 | unique | 5.9 s | 0.0 s | 0.3 s | 0 |
| frast_drvslice_c | unique | 2.7 s | 0.0 s | 0.3 s | 0 |
| frast_pvtbias | sims_remeasure | 27.5 s | 0.3 s | 0.0 s | 2 |
| frast_pvtbias | sims | 26.7 s | 0.3 s | 0.0 s | 2 |
| frast_drvstage | order_plan | 0.4 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (same) | order_plan | 0.2 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (copy) | figures | 0.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | held | 205.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | figures | 0.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | power_up | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (copy) | stress | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | figures | 205.3 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 297.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | codes | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | figures | 281.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 27.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 205.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | tolerance | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 27.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 8.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | stress | 297.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 7.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | stress | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | stress | 276.1 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 6.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 6.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 3.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 5.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 297.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 2.3 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 4.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 4.9 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 2.5 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 354.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 3.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 1.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 2.3 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 4.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 1.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | keys | 248.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 4.9 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 3.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (w) | keys | 4.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 39.3 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 0.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 1.4 s | 0.0 s | 0.0 s | 0 |
| pvt | measured | 67.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | order | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (st2) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | slow | 0.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (v) | keys | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | netlists | 0.0 s | 0.0 s | 0.0 s | 0 |
| planted | broken | 0.0 s | 0.0 s | 0.0 s | 0 |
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
