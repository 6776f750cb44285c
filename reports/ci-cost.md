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

## CI on 8 cores

Commit 7dc6955; 8 cores (nproc).

The machine (a virtual machine) ran slower than for c84a6e2's runs: steps this commit did not change took about 1.5 times their CPU then (the stage's extraction 323 s against 208 s, the detector's independent re-simulations 1395 s against 954 s).

| CI stage | wall |
|---|---|
| install | 44 s (0.7 min) |
| test | 1308 s (21.8 min) |
| all | 1352 s (22.5 min) |

| run | value |
|---|---|
| wall | 1303 s (21.7 min) |
| CPU of tool runs | 8002 s in 1255 runs |
| CPU of the project's Python (the whole process) | 125 s |
| CPU in all | 8127 s |
| cores busy on average (CPU / wall) | 6.24 of 8 |

### Per cell and assembly

| cell | span (first step's start to last one's end) | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|
| - | 0 s | 37 s | 0 s | 110 |
| frast_casbias | 500 s | 271 s | 1 s | 48 |
| frast_drvslice | 501 s | 418 s | 2 s | 49 |
| frast_drvslice_b | 495 s | 290 s | 1 s | 49 |
| frast_drvslice_c | 500 s | 316 s | 1 s | 49 |
| frast_drvstage | 1006 s | 2202 s | 44 s | 499 |
| frast_drvstage (copy) | 1 s | 0 s | 1 s | 0 |
| frast_drvstage (limit) | 1 s | 0 s | 0 s | 0 |
| frast_drvstage (moved) | 21 s | 21 s | 0 s | 4 |
| frast_drvstage (narrow) | 511 s | 785 s | 17 s | 151 |
| frast_drvstage (runs) | 207 s | 201 s | 7 s | 7 |
| frast_drvstage (same) | 814 s | 343 s | 21 s | 8 |
| frast_drvstage (st) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (st2) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (v) | 0 s | 0 s | 0 s | 0 |
| frast_drvstage (w) | 6 s | 0 s | 6 s | 0 |
| frast_ndly | 502 s | 300 s | 1 s | 32 |
| frast_ndly2 | 501 s | 302 s | 1 s | 32 |
| frast_pdly | 502 s | 309 s | 1 s | 32 |
| frast_pdly2 | 502 s | 350 s | 1 s | 32 |
| frast_pvtbias | 498 s | 179 s | 1 s | 24 |
| planted | 1 s | 0 s | 0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | 1 s | 0 s | 0 s | 0 |
| pvt | 920 s | 1680 s | 2 s | 129 |

### Per step

| cell | step | wall | tool CPU | Python CPU | tool runs |
|---|---|---|---|---|---|
| pvt | remeasure | 920.1 s | 1394.9 s | 0.1 s | 15 |
| frast_drvstage | remeasure | 968.7 s | 510.3 s | 3.7 s | 202 |
| frast_drvstage | held | 588.9 s | 386.5 s | 3.4 s | 79 |
| frast_drvstage (narrow) | pex | 332.5 s | 325.4 s | 0.1 s | 1 |
| frast_drvstage (same) | pex | 328.7 s | 325.1 s | 0.0 s | 1 |
| frast_drvstage | pex | 377.4 s | 323.2 s | 0.1 s | 1 |
| frast_drvstage (narrow) | held | 449.8 s | 294.0 s | 2.5 s | 80 |
| frast_drvstage | damages | 1005.7 s | 214.1 s | 2.2 s | 17 |
| frast_drvstage (runs) | pex | 200.5 s | 196.0 s | 0.0 s | 1 |
| frast_drvstage | derivation | 990.6 s | 175.7 s | 4.8 s | 91 |
| frast_drvslice | damages | 497.5 s | 158.3 s | 0.9 s | 14 |
| frast_drvslice_c | damages | 490.6 s | 152.7 s | 0.4 s | 14 |
| pvt | bench | 111.1 s | 148.4 s | 0.2 s | 10 |
| frast_pdly2 | damages | 498.7 s | 147.8 s | 0.2 s | 12 |
| frast_drvslice_b | damages | 485.8 s | 139.1 s | 0.3 s | 14 |
| frast_drvstage | power_up | 658.1 s | 134.3 s | 1.4 s | 20 |
| frast_drvslice | pex | 149.5 s | 131.1 s | 0.0 s | 1 |
| frast_casbias | damages | 489.9 s | 130.6 s | 0.2 s | 12 |
| frast_ndly2 | damages | 497.4 s | 129.9 s | 0.3 s | 12 |
| frast_ndly | damages | 497.7 s | 128.3 s | 0.3 s | 12 |
| frast_pdly | damages | 498.0 s | 127.2 s | 0.3 s | 12 |
| frast_drvstage | drc_array | 484.9 s | 107.0 s | 0.0 s | 1 |
| frast_drvstage | drc | 467.7 s | 92.2 s | 0.0 s | 1 |
| frast_drvstage (narrow) | power_up | 21.5 s | 90.0 s | 0.8 s | 20 |
| frast_pvtbias | damages | 485.6 s | 87.7 s | 0.2 s | 9 |
| pvt | derivation | 626.6 s | 80.1 s | 0.5 s | 101 |
| frast_pdly2 | drc_array | 405.8 s | 66.4 s | 0.0 s | 1 |
| frast_pdly2 | drc | 398.7 s | 59.7 s | 0.0 s | 1 |
| frast_pdly | drc_array | 366.9 s | 59.5 s | 0.0 s | 1 |
| frast_ndly2 | drc_array | 299.4 s | 57.2 s | 0.0 s | 1 |
| pvt | damage | 129.0 s | 57.0 s | 0.1 s | 3 |
| frast_ndly | drc_array | 324.6 s | 55.5 s | 0.0 s | 1 |
| frast_drvslice | drc_array | 248.7 s | 49.6 s | 0.0 s | 1 |
| frast_pdly | drc | 318.1 s | 47.7 s | 0.0 s | 1 |
| frast_drvslice_b | drc_array | 56.0 s | 47.0 s | 0.0 s | 1 |
| frast_drvslice_c | drc_array | 195.0 s | 45.8 s | 0.0 s | 1 |
| frast_casbias | drc_array | 184.3 s | 45.4 s | 0.0 s | 1 |
| frast_drvstage | sims | 402.0 s | 45.2 s | 0.1 s | 16 |
| frast_ndly2 | drc | 285.3 s | 45.0 s | 0.0 s | 1 |
| frast_ndly | drc | 295.8 s | 44.1 s | 0.0 s | 1 |
| frast_drvstage | sims_remeasure | 424.5 s | 44.0 s | 0.0 s | 8 |
| frast_drvslice_c | pex | 59.3 s | 43.0 s | 0.0 s | 1 |
| frast_drvslice_b | drc | 49.4 s | 41.0 s | 0.0 s | 1 |
| frast_drvslice | drc | 232.6 s | 40.9 s | 0.0 s | 1 |
| frast_drvstage | rate_remeasure | 541.0 s | 40.8 s | 0.1 s | 8 |
| frast_drvslice_c | drc | 186.7 s | 39.4 s | 0.0 s | 1 |
| frast_casbias | drc | 161.3 s | 38.0 s | 0.0 s | 1 |
| - | - | 0.0 s | 36.8 s | 0.1 s | 110 |
| frast_pvtbias | drc_array | 42.8 s | 35.4 s | 0.0 s | 1 |
| frast_drvstage | rate | 507.6 s | 34.6 s | 0.2 s | 6 |
| frast_casbias | pex | 44.7 s | 32.9 s | 0.0 s | 1 |
| frast_ndly2 | pex | 49.7 s | 30.9 s | 0.0 s | 1 |
| frast_drvslice_b | pex | 35.3 s | 30.9 s | 0.0 s | 1 |
| frast_drvstage | codes | 648.6 s | 30.0 s | 0.7 s | 22 |
| frast_ndly | pex | 65.3 s | 30.2 s | 0.0 s | 1 |
| frast_pdly | pex | 70.5 s | 27.5 s | 0.0 s | 1 |
| frast_pdly2 | pex | 71.8 s | 27.2 s | 0.0 s | 1 |
| frast_pvtbias | drc | 135.1 s | 24.0 s | 0.0 s | 1 |
| frast_drvstage | tolerance | 610.8 s | 22.1 s | 0.6 s | 16 |
| frast_drvstage (narrow) | codes | 3.5 s | 22.2 s | 0.3 s | 23 |
| frast_drvstage (moved) | rate | 20.8 s | 20.6 s | 0.2 s | 4 |
| frast_drvstage (narrow) | rate | 10.2 s | 19.7 s | 0.1 s | 4 |
| frast_drvstage | lvs_array | 417.0 s | 17.9 s | 0.1 s | 1 |
| frast_drvstage (narrow) | tolerance | 3.3 s | 15.2 s | 0.2 s | 16 |
| frast_drvstage | lvs | 387.5 s | 14.0 s | 0.1 s | 1 |
| frast_pdly2 | lvs_array | 359.2 s | 13.1 s | 0.0 s | 1 |
| frast_drvstage (same) | plans | 352.3 s | 0.0 s | 12.9 s | 0 |
| frast_drvstage | plans | 508.0 s | 0.0 s | 12.8 s | 0 |
| frast_pvtbias | pex | 17.2 s | 12.8 s | 0.0 s | 1 |
| frast_drvstage (narrow) | plans | 355.3 s | 0.0 s | 12.0 s | 0 |
| frast_pdly2 | lvs | 347.6 s | 11.2 s | 0.0 s | 1 |
| frast_pdly | lvs | 289.8 s | 11.0 s | 0.0 s | 1 |
| frast_pdly | sims_remeasure | 110.5 s | 10.9 s | 0.0 s | 2 |
| frast_pdly | lvs_array | 335.6 s | 10.8 s | 0.0 s | 1 |
| frast_ndly | sims_remeasure | 101.7 s | 10.6 s | 0.0 s | 2 |
| frast_pdly2 | sims | 111.9 s | 10.6 s | 0.0 s | 6 |
| frast_drvslice_c | lvs_array | 182.3 s | 10.5 s | 0.0 s | 1 |
| frast_drvstage | record | 522.7 s | 0.0 s | 10.6 s | 0 |
| frast_drvstage (same) | lvs | 27.5 s | 10.4 s | 0.1 s | 1 |
| frast_pdly2 | sims_remeasure | 122.3 s | 10.4 s | 0.0 s | 2 |
| frast_drvslice | lvs_array | 213.6 s | 10.4 s | 0.0 s | 1 |
| frast_drvstage (narrow) | lvs | 22.6 s | 10.2 s | 0.1 s | 1 |
| frast_ndly | sims | 77.5 s | 10.2 s | 0.0 s | 6 |
| frast_drvslice_b | lvs | 15.3 s | 10.2 s | 0.0 s | 1 |
| frast_pdly | sims | 90.0 s | 10.2 s | 0.0 s | 6 |
| frast_drvslice_c | lvs | 156.9 s | 9.9 s | 0.0 s | 1 |
| frast_ndly2 | sims | 64.8 s | 9.7 s | 0.0 s | 6 |
| frast_pvtbias | lvs | 120.0 s | 9.6 s | 0.0 s | 1 |
| frast_ndly | lvs_array | 295.1 s | 9.4 s | 0.0 s | 1 |
| frast_casbias | lvs_array | 171.4 s | 9.2 s | 0.0 s | 1 |
| frast_ndly2 | lvs_array | 259.7 s | 9.2 s | 0.0 s | 1 |
| frast_drvslice | sims | 162.1 s | 8.9 s | 0.0 s | 16 |
| frast_drvstage | layout | 51.6 s | 8.2 s | 0.6 s | 6 |
| frast_drvslice_b | lvs_array | 132.6 s | 8.7 s | 0.0 s | 1 |
| frast_drvstage (narrow) | layout | 11.1 s | 8.0 s | 0.5 s | 6 |
| frast_ndly2 | sims_remeasure | 70.6 s | 8.5 s | 0.0 s | 2 |
| frast_ndly2 | lvs | 249.5 s | 8.4 s | 0.0 s | 1 |
| frast_drvstage (same) | layout | 12.9 s | 7.7 s | 0.6 s | 6 |
| frast_ndly | lvs | 267.2 s | 8.3 s | 0.0 s | 1 |
| frast_pvtbias | lvs_array | 128.1 s | 7.7 s | 0.0 s | 1 |
| frast_drvslice | lvs | 212.7 s | 7.6 s | 0.0 s | 1 |
| frast_drvslice | sims_remeasure | 170.9 s | 7.1 s | 0.0 s | 8 |
| frast_drvstage (runs) | plans | 207.3 s | 0.0 s | 6.8 s | 0 |
| frast_drvslice_c | sims | 74.8 s | 6.5 s | 0.0 s | 16 |
| frast_casbias | lvs | 146.9 s | 6.5 s | 0.0 s | 1 |
| frast_drvstage (same) | record | 7.1 s | 0.0 s | 6.5 s | 0 |
| frast_drvstage (w) | record | 6.5 s | 0.0 s | 6.5 s | 0 |
| frast_drvslice_b | sims_remeasure | 72.0 s | 5.4 s | 0.0 s | 8 |
| frast_drvslice_b | sims | 66.3 s | 5.3 s | 0.1 s | 16 |
| frast_drvslice_c | sims_remeasure | 108.9 s | 5.0 s | 0.0 s | 8 |
| frast_drvstage (runs) | layout | 5.0 s | 4.7 s | 0.3 s | 6 |
| frast_casbias | sims_remeasure | 72.4 s | 3.1 s | 0.0 s | 8 |
| frast_drvslice | layout | 6.1 s | 2.7 s | 0.3 s | 1 |
| frast_pdly | layout | 10.6 s | 2.8 s | 0.2 s | 2 |
| frast_casbias | sims | 66.7 s | 2.7 s | 0.0 s | 16 |
| frast_ndly | layout | 9.6 s | 2.6 s | 0.1 s | 2 |
| frast_drvstage | lef | 501.4 s | 2.1 s | 0.3 s | 3 |
| frast_pdly2 | layout | 16.7 s | 2.3 s | 0.1 s | 2 |
| frast_ndly2 | layout | 8.6 s | 2.2 s | 0.1 s | 2 |
| frast_casbias | layout | 3.7 s | 1.8 s | 0.1 s | 2 |
| frast_drvslice_c | layout | 4.0 s | 1.7 s | 0.1 s | 1 |
| frast_drvslice_b | layout | 1.9 s | 1.4 s | 0.1 s | 1 |
| frast_drvslice | lef | 501.3 s | 1.2 s | 0.1 s | 5 |
| frast_pdly2 | lef | 501.6 s | 1.1 s | 0.0 s | 5 |
| frast_ndly2 | lef | 501.4 s | 1.1 s | 0.0 s | 5 |
| frast_pdly | lef | 501.6 s | 1.0 s | 0.0 s | 5 |
| frast_drvstage | order_plan | 1.7 s | 0.0 s | 1.0 s | 0 |
| frast_ndly | lef | 501.6 s | 0.9 s | 0.0 s | 5 |
| pvt | keys | 73.2 s | 0.0 s | 1.0 s | 0 |
| frast_drvslice_c | lef | 500.0 s | 0.9 s | 0.1 s | 5 |
| frast_casbias | lef | 499.8 s | 0.8 s | 0.0 s | 5 |
| frast_drvslice_b | lef | 494.9 s | 0.8 s | 0.1 s | 5 |
| frast_pvtbias | lef | 498.1 s | 0.7 s | 0.0 s | 5 |
| frast_pvtbias | layout | 2.4 s | 0.7 s | 0.0 s | 1 |
| frast_drvslice_b | unique | 2.7 s | 0.0 s | 0.7 s | 0 |
| frast_ndly2 | unique | 9.4 s | 0.0 s | 0.6 s | 0 |
| frast_pdly | unique | 11.6 s | 0.0 s | 0.6 s | 0 |
| frast_drvstage (same) | order_plan | 0.6 s | 0.0 s | 0.6 s | 0 |
| frast_drvslice | unique | 7.0 s | 0.0 s | 0.6 s | 0 |
| frast_drvstage | unique | 52.2 s | 0.0 s | 0.6 s | 0 |
| frast_ndly | unique | 10.6 s | 0.0 s | 0.6 s | 0 |
| frast_drvstage (copy) | rate | 0.5 s | 0.0 s | 0.6 s | 0 |
| frast_drvslice_c | unique | 5.2 s | 0.0 s | 0.5 s | 0 |
| frast_casbias | unique | 4.7 s | 0.0 s | 0.5 s | 0 |
| frast_pdly2 | unique | 17.1 s | 0.0 s | 0.5 s | 0 |
| frast_pvtbias | sims | 52.0 s | 0.4 s | 0.0 s | 2 |
| frast_pvtbias | unique | 3.0 s | 0.0 s | 0.4 s | 0 |
| frast_pvtbias | sims_remeasure | 56.2 s | 0.3 s | 0.0 s | 2 |
| frast_drvstage (same) | held | 352.6 s | 0.0 s | 0.3 s | 0 |
| frast_drvstage (copy) | figures | 0.8 s | 0.0 s | 0.2 s | 0 |
| frast_drvstage (same) | rate | 0.2 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage | figures | 658.4 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | power_up | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (limit) | figures | 0.4 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (copy) | stress | 0.1 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (moved) | figures | 20.9 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (same) | figures | 353.4 s | 0.0 s | 0.1 s | 0 |
| frast_drvstage (narrow) | stress | 471.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | figures | 488.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | codes | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | array | 51.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | stress | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | tolerance | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (moved) | stress | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | signoff_gds | 11.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | array | 7.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | signoff_gds | 13.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | signoff_gds | 51.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | unmet | 658.6 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | array | 11.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | stress | 352.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | stress | 658.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | array | 5.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (limit) | unmet | 0.5 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | signoff_gds | 9.4 s | 0.0 s | 0.0 s | 0 |
| pvt | unmet | 626.7 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | array | 9.5 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | array | 4.7 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | array | 10.6 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | signoff_gds | 6.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (runs) | signoff_gds | 5.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | array | 2.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | array | 16.7 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | array | 3.1 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | signoff_gds | 9.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | flat_schematic | 1.2 s | 0.0 s | 0.0 s | 0 |
| planted (test_a_planted_assembly_runs_t0) | unmet | 1.3 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | keys | 522.7 s | 0.0 s | 0.0 s | 0 |
| frast_pdly | signoff_gds | 10.7 s | 0.0 s | 0.0 s | 0 |
| frast_ndly | flat_schematic | 0.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_c | signoff_gds | 4.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | signoff_gds | 16.7 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | signoff_gds | 2.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | signoff_gds | 3.9 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | flat_schematic | 0.6 s | 0.0 s | 0.0 s | 0 |
| pvt | netlists | 71.8 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (w) | keys | 6.5 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice_b | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_casbias | flat_schematic | 0.2 s | 0.0 s | 0.0 s | 0 |
| frast_drvslice | flat_schematic | 0.1 s | 0.0 s | 0.0 s | 0 |
| frast_pvtbias | signoff_gds | 2.4 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (runs) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_pdly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_ndly2 | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (narrow) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
| pvt | measured | 111.1 s | 0.0 s | 0.0 s | 0 |
| frast_drvstage (same) | flat_schematic | 0.0 s | 0.0 s | 0.0 s | 0 |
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
