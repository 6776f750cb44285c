# frast_drvstage

frast_drvstage: the driving stage: three frast_drvslice paths and the frast_casbias trackers they share.

- Area: 47.52 x 33.00 um = 1568.2 um2 (prBoundary).
- Devices (hand-written schematic): MHN_B sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_B sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_B); MRN_B sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_B, B NR_B); MRN2_B sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_B, B NR_B); MHP_B sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_B sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_B); MRP_B sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_B, B NRP_B); MRP2_B sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_B, B NRP_B); MLN_B sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_B sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MP1_0 sg13_lv_pmos w=6u l=0.13u ng=4 (D NP1_0, G VG1_0, S IOVDD, B IOVDD); MP2_0 sg13_lv_pmos w=6u l=0.13u ng=4 (D NP2_0, G VG2, S NP1_0, B NP1_0); MP3_0 sg13_lv_pmos w=12u l=0.13u ng=4 (D PAD, G GP3, S NP2_0, B NP2_0); MN3_0 sg13_lv_nmos w=6u l=0.13u ng=4 (D PAD, G GN3, S NN2_0, B NN2_0); MN2_0 sg13_lv_nmos w=4u l=0.13u ng=4 (D NN2_0, G V09, S NN1_0, B NN1_0); MN1_0 sg13_lv_nmos w=4u l=0.13u ng=4 (D NN1_0, G VG4_0, S IOVSS, B IOVSS); MBN_0 sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_0, G V09, S IOVSS, B IOVSS); MBP_0 sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_0, G VG2, S IOVDD, B IOVDD); MD4N_0 sg13_lv_nmos w=0.5u l=0.13u ng=1 (D VG4_0, G IN4_0, S IOVSS, B IOVSS); MD4P_0 sg13_lv_pmos w=0.5u l=0.13u ng=1 (D X4_0, G IN4_0, S VDD, B VDD); MD4R_0 sg13_lv_pmos w=0.3u l=0.3u ng=1 (D VG4_0, G IOVSS, S X4_0, B X4_0); MD1P_0 sg13_lv_pmos w=1u l=0.13u ng=1 (D VG1_0, G IN1_0, S IOVDD, B IOVDD); MD1N_0 sg13_lv_nmos w=0.5u l=0.13u ng=1 (D X1_0, G IN1_0, S VG2, B VG2); MD1R_0 sg13_lv_nmos w=0.3u l=0.3u ng=1 (D VG1_0, G IOVDD, S X1_0, B X1_0); MP1_1 sg13_lv_pmos w=6u l=0.13u ng=4 (D NP1_1, G VG1_1, S IOVDD, B IOVDD); MP2_1 sg13_lv_pmos w=6u l=0.13u ng=4 (D NP2_1, G VG2, S NP1_1, B NP1_1); MP3_1 sg13_lv_pmos w=12u l=0.13u ng=4 (D PAD, G GP3, S NP2_1, B NP2_1); MN3_1 sg13_lv_nmos w=6u l=0.13u ng=4 (D PAD, G GN3, S NN2_1, B NN2_1); MN2_1 sg13_lv_nmos w=4u l=0.13u ng=4 (D NN2_1, G V09, S NN1_1, B NN1_1); MN1_1 sg13_lv_nmos w=4u l=0.13u ng=4 (D NN1_1, G VG4_1, S IOVSS, B IOVSS); MBN_1 sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_1, G V09, S IOVSS, B IOVSS); MBP_1 sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_1, G VG2, S IOVDD, B IOVDD); MD4N_1 sg13_lv_nmos w=0.5u l=0.13u ng=1 (D VG4_1, G IN4_1, S IOVSS, B IOVSS); MD4P_1 sg13_lv_pmos w=0.5u l=0.13u ng=1 (D X4_1, G IN4_1, S VDD, B VDD); MD4R_1 sg13_lv_pmos w=0.3u l=0.3u ng=1 (D VG4_1, G IOVSS, S X4_1, B X4_1); MD1P_1 sg13_lv_pmos w=1u l=0.13u ng=1 (D VG1_1, G IN1_1, S IOVDD, B IOVDD); MD1N_1 sg13_lv_nmos w=0.5u l=0.13u ng=1 (D X1_1, G IN1_1, S VG2, B VG2); MD1R_1 sg13_lv_nmos w=0.3u l=0.3u ng=1 (D VG1_1, G IOVDD, S X1_1, B X1_1); MP1_2 sg13_lv_pmos w=6u l=0.13u ng=4 (D NP1_2, G VG1_2, S IOVDD, B IOVDD); MP2_2 sg13_lv_pmos w=6u l=0.13u ng=4 (D NP2_2, G VG2, S NP1_2, B NP1_2); MP3_2 sg13_lv_pmos w=12u l=0.13u ng=4 (D PAD, G GP3, S NP2_2, B NP2_2); MN3_2 sg13_lv_nmos w=6u l=0.13u ng=4 (D PAD, G GN3, S NN2_2, B NN2_2); MN2_2 sg13_lv_nmos w=4u l=0.13u ng=4 (D NN2_2, G V09, S NN1_2, B NN1_2); MN1_2 sg13_lv_nmos w=4u l=0.13u ng=4 (D NN1_2, G VG4_2, S IOVSS, B IOVSS); MBN_2 sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_2, G V09, S IOVSS, B IOVSS); MBP_2 sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_2, G VG2, S IOVDD, B IOVDD); MD4N_2 sg13_lv_nmos w=0.5u l=0.13u ng=1 (D VG4_2, G IN4_2, S IOVSS, B IOVSS); MD4P_2 sg13_lv_pmos w=0.5u l=0.13u ng=1 (D X4_2, G IN4_2, S VDD, B VDD); MD4R_2 sg13_lv_pmos w=0.3u l=0.3u ng=1 (D VG4_2, G IOVSS, S X4_2, B X4_2); MD1P_2 sg13_lv_pmos w=1u l=0.13u ng=1 (D VG1_2, G IN1_2, S IOVDD, B IOVDD); MD1N_2 sg13_lv_nmos w=0.5u l=0.13u ng=1 (D X1_2, G IN1_2, S VG2, B VG2); MD1R_2 sg13_lv_nmos w=0.3u l=0.3u ng=1 (D VG1_2, G IOVDD, S X1_2, B X1_2)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells
- Committed figures (figures.json): equal the regenerated ones.

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. Loads: PAD 100 fF.

| supply | corner | vectors simulated (not simulated) | verdict |
|---|---|---|---|
| 2.4 V | mos_tt | 15 (4) | follows the model |
| 2.4 V | mos_ss | 15 (4) | follows the model |
| 1.2 V | mos_tt | 15 (4) | follows the model |
| 1.2 V | mos_ss | 15 (4) | follows the model |

Vectors not simulated (the vector source's SKIP lines), with why:

| supply | inputs (IN1_0 IN4_0 IN1_1 IN4_1 IN1_2 IN4_2 VG2 V09) | model (PAD) | why |
|---|---|---|---|
| 2.4 V | 0 1 0 1 0 1 1 1 | z | VG2 leaves its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 0 1 0 1 0 1 0 1 | z | VG2 returns to its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 0 1 0 1 0 1 0 0 | z | V09 leaves its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 0 1 0 1 0 1 0 1 | z | V09 returns to its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 1.2 V | 0 1 0 1 0 1 1 1 | z | VG2 leaves its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 0 1 0 1 0 1 0 1 | z | VG2 returns to its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 0 1 0 1 0 1 0 0 | z | V09 leaves its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 0 1 0 1 0 1 0 1 | z | V09 returns to its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |

## Held-state bench (post-layout)

900 runs: 30 edges (every ordered pair of the held states PU, PD, PU1, PD1, Z0, Z1) at 30 points (2 VDDIO modes x 5 corners x 3 temperatures). Each starts from the operating point of its held state, holds it 100 steps, changes inputs break-before-make 50 steps apart and holds the new state 1000 steps (step 10 ps). In a Z state an outside driver (50 ohm) holds PAD.

### Edges the stage drives, at 27 C (bench / independent .meas deck)

Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from IOVDD from the edge's first input change to the end of its hold.

| edge | VDDIO | corner | delay (ps) | slew 10-90 % (ps) | IOVDD energy per edge (pJ) |
|---|---|---|---|---|---|
| PD1>PU (rise) | 2.4 V | mos_ss | 553.2 / 553.2 | 373.2 / 373.2 | 1.5310 / 1.5305 |
| PD1>PU1 (rise) | 2.4 V | mos_ss | 1025.8 / 1025.8 | 1138.2 / 1138.2 | 1.4596 / 1.4594 |
| PD>PU (rise) | 2.4 V | mos_ss | 556.9 / 556.9 | 372.2 / 372.2 | 1.5426 / 1.5421 |
| PD>PU1 (rise) | 2.4 V | mos_ss | 1036.5 / 1036.5 | 1136.8 / 1136.8 | 1.4717 / 1.4715 |
| PU1>PD (fall) | 2.4 V | mos_ss | 726.6 / 726.6 | 331.9 / 331.9 | 0.4025 / 0.4025 |
| PU1>PD1 (fall) | 2.4 V | mos_ss | 1034.0 / 1034.0 | 828.1 / 828.1 | 0.4019 / 0.4019 |
| PU>PD (fall) | 2.4 V | mos_ss | 731.2 / 731.2 | 327.8 / 327.8 | 0.4504 / 0.4503 |
| PU>PD1 (fall) | 2.4 V | mos_ss | 1044.9 / 1044.9 | 823.1 / 823.1 | 0.4498 / 0.4497 |
| Z0>PU (rise) | 2.4 V | mos_ss | 551.5 / 551.5 | 373.5 / 373.5 | 1.5254 / 1.5249 |
| Z0>PU1 (rise) | 2.4 V | mos_ss | 1021.0 / 1021.0 | 1138.5 / 1138.5 | 1.4538 / 1.4536 |
| Z1>PD (fall) | 2.4 V | mos_ss | 725.2 / 725.2 | 333.3 / 333.3 | 0.3778 / 0.3779 |
| Z1>PD1 (fall) | 2.4 V | mos_ss | 1030.8 / 1030.8 | 829.6 / 829.6 | 0.3773 / 0.3773 |
| PD1>PU (rise) | 2.4 V | mos_tt | 450.9 / 450.9 | 310.9 / 310.9 | 1.6131 / 1.6124 |
| PD1>PU1 (rise) | 2.4 V | mos_tt | 834.8 / 834.8 | 950.3 / 950.3 | 1.5402 / 1.5400 |
| PD>PU (rise) | 2.4 V | mos_tt | 453.9 / 453.9 | 310.1 / 310.1 | 1.6249 / 1.6242 |
| PD>PU1 (rise) | 2.4 V | mos_tt | 843.6 / 843.6 | 949.0 / 949.0 | 1.5525 / 1.5523 |
| PU1>PD (fall) | 2.4 V | mos_tt | 616.2 / 616.2 | 293.5 / 293.5 | 0.4283 / 0.4282 |
| PU1>PD1 (fall) | 2.4 V | mos_tt | 883.8 / 883.8 | 732.0 / 732.0 | 0.4276 / 0.4276 |
| PU>PD (fall) | 2.4 V | mos_tt | 620.0 / 620.0 | 289.8 / 289.8 | 0.4770 / 0.4770 |
| PU>PD1 (fall) | 2.4 V | mos_tt | 893.1 / 893.1 | 727.3 / 727.3 | 0.4763 / 0.4762 |
| Z0>PU (rise) | 2.4 V | mos_tt | 449.6 / 449.6 | 311.4 / 311.4 | 1.6078 / 1.6071 |
| Z0>PU1 (rise) | 2.4 V | mos_tt | 831.3 / 831.3 | 950.7 / 950.7 | 1.5347 / 1.5345 |
| Z1>PD (fall) | 2.4 V | mos_tt | 615.1 / 615.1 | 294.6 / 294.6 | 0.4030 / 0.4030 |
| Z1>PD1 (fall) | 2.4 V | mos_tt | 881.3 / 881.3 | 733.3 / 733.3 | 0.4023 / 0.4023 |
| PD1>PU (rise) | 1.2 V | mos_ss | 536.9 / 536.9 | 448.4 / 448.4 | 0.5490 / 0.5487 |
| PD1>PU1 (rise) | 1.2 V | mos_ss | 970.8 / 970.8 | 1318.1 / 1318.1 | 0.5054 / 0.5053 |
| PD>PU (rise) | 1.2 V | mos_ss | 542.6 / 542.6 | 447.2 / 447.2 | 0.5557 / 0.5555 |
| PD>PU1 (rise) | 1.2 V | mos_ss | 986.5 / 986.5 | 1317.2 / 1317.2 | 0.5121 / 0.5120 |
| PU1>PD (fall) | 1.2 V | mos_ss | 676.9 / 676.9 | 343.3 / 343.3 | 0.1461 / 0.1461 |
| PU1>PD1 (fall) | 1.2 V | mos_ss | 926.4 / 926.4 | 872.3 / 872.3 | 0.1444 / 0.1444 |
| PU>PD (fall) | 1.2 V | mos_ss | 683.1 / 683.1 | 336.8 / 336.8 | 0.1700 / 0.1700 |
| PU>PD1 (fall) | 1.2 V | mos_ss | 940.9 / 940.9 | 864.5 / 864.5 | 0.1683 / 0.1683 |
| Z0>PU (rise) | 1.2 V | mos_ss | 534.0 / 534.0 | 448.9 / 448.9 | 0.5455 / 0.5453 |
| Z0>PU1 (rise) | 1.2 V | mos_ss | 962.6 / 962.6 | 1318.1 / 1318.1 | 0.5020 / 0.5019 |
| Z1>PD (fall) | 1.2 V | mos_ss | 674.7 / 674.7 | 345.4 / 345.4 | 0.1337 / 0.1337 |
| Z1>PD1 (fall) | 1.2 V | mos_ss | 921.4 / 921.4 | 874.6 / 874.6 | 0.1321 / 0.1321 |
| PD1>PU (rise) | 1.2 V | mos_tt | 429.2 / 429.2 | 369.4 / 369.4 | 0.5835 / 0.5832 |
| PD1>PU1 (rise) | 1.2 V | mos_tt | 771.1 / 771.1 | 1096.3 / 1096.3 | 0.5382 / 0.5380 |
| PD>PU (rise) | 1.2 V | mos_tt | 433.7 / 433.7 | 368.2 / 368.2 | 0.5904 / 0.5901 |
| PD>PU1 (rise) | 1.2 V | mos_tt | 783.6 / 783.6 | 1095.4 / 1095.4 | 0.5450 / 0.5449 |
| PU1>PD (fall) | 1.2 V | mos_tt | 573.3 / 573.3 | 306.4 / 306.4 | 0.1546 / 0.1546 |
| PU1>PD1 (fall) | 1.2 V | mos_tt | 791.7 / 791.7 | 783.6 / 783.6 | 0.1528 / 0.1528 |
| PU>PD (fall) | 1.2 V | mos_tt | 578.7 / 578.7 | 300.4 / 300.4 | 0.1789 / 0.1788 |
| PU>PD1 (fall) | 1.2 V | mos_tt | 804.0 / 804.0 | 776.7 / 776.7 | 0.1771 / 0.1771 |
| Z0>PU (rise) | 1.2 V | mos_tt | 426.9 / 426.9 | 369.8 / 369.8 | 0.5800 / 0.5797 |
| Z0>PU1 (rise) | 1.2 V | mos_tt | 764.8 / 764.8 | 1096.5 / 1096.5 | 0.5347 / 0.5346 |
| Z1>PD (fall) | 1.2 V | mos_tt | 571.4 / 571.4 | 308.5 / 308.5 | 0.1419 / 0.1419 |
| Z1>PD1 (fall) | 1.2 V | mos_tt | 787.4 / 787.4 | 785.8 / 785.8 | 0.1402 / 0.1402 |

### Static currents in each held state (its operating point; bench / independent)

| held state | VDDIO | corner | IOVDD leakage (nA) | from VDD (nA) | from VG2 (nA) | from V09 (nA) |
|---|---|---|---|---|---|---|
| PU | 2.4 V | mos_tt | 7778.4563 / 7778.4600 | -962.9319 / -962.9320 | -2.4219 / -2.4219 | 1.5699 / 1.5699 |
| PD | 2.4 V | mos_tt | 1724.7282 / 1724.7300 | 1.6039 / 1.6039 | 4087.7518 / 4087.7500 | 4.4608 / 4.4608 |
| PU1 | 2.4 V | mos_tt | 7763.6687 / 7763.6700 | -948.6299 / -948.6300 | -1.9990 / -1.9990 | 1.5699 / 1.5699 |
| PD1 | 2.4 V | mos_tt | 1724.7250 / 1724.7200 | 1.3559 / 1.3559 | 4066.7169 / 4066.7200 | 4.4412 / 4.4412 |
| Z0 | 2.4 V | mos_tt | 1724.7293 / 1724.7300 | 1.2470 / 1.2470 | 4094.9406 / 4094.9400 | 4.4617 / 4.4617 |
| Z1 | 2.4 V | mos_tt | 2.2038 / 2.2038 | -968.8182 / -968.8180 | -1.8213 / -1.8213 | 1.5699 / 1.5699 |
| PU | 2.4 V | mos_ss | 6308.0200 / 6308.0200 | -566.2716 / -566.2720 | -0.6602 / -0.6602 | 0.4180 / 0.4180 |
| PD | 2.4 V | mos_ss | 1448.9235 / 1448.9200 | 0.3327 / 0.3327 | 2393.1355 / 2393.1400 | 1.1486 / 1.1486 |
| PU1 | 2.4 V | mos_ss | 6297.7393 / 6297.7400 | -556.1908 / -556.1910 | -0.5440 / -0.5440 | 0.4180 / 0.4180 |
| PD1 | 2.4 V | mos_ss | 1448.9215 / 1448.9200 | 0.2654 / 0.2654 | 2382.1299 / 2382.1300 | 1.1450 / 1.1450 |
| Z0 | 2.4 V | mos_ss | 1448.9242 / 1448.9200 | 0.2344 / 0.2344 | 2396.9885 / 2396.9900 | 1.1488 / 1.1488 |
| Z1 | 2.4 V | mos_ss | 1.6061 / 1.6061 | -570.5597 / -570.5600 | -0.4953 / -0.4953 | 0.4180 / 0.4180 |
| PU | 1.2 V | mos_tt | 6742.4756 / 6742.4800 | 0.0730 / 0.0730 | -2.4230 / -2.4229 | 1.5770 / 1.5770 |
| PD | 1.2 V | mos_tt | 1721.9485 / 1721.9500 | 1.6068 / 1.6068 | -0.1967 / -0.1967 | 4.4637 / 4.4637 |
| PU1 | 1.2 V | mos_tt | 6741.3733 / 6741.3700 | 0.0762 / 0.0762 | -2.0024 / -2.0024 | 1.5771 / 1.5771 |
| PD1 | 1.2 V | mos_tt | 1721.9411 / 1721.9400 | 1.3646 / 1.3646 | -0.1975 / -0.1975 | 4.4579 / 4.4579 |
| Z0 | 1.2 V | mos_tt | 1721.9510 / 1721.9500 | 1.2480 / 1.2480 | -0.1965 / -0.1965 | 4.4640 / 4.4640 |
| Z1 | 1.2 V | mos_tt | 1.8719 / 1.8711 | 0.0717 / 0.0715 | -1.8215 / -1.8215 | 1.5770 / 1.5767 |
| PU | 1.2 V | mos_ss | 5682.7249 / 5682.7200 | 0.0041 / 0.0041 | -0.6604 / -0.6604 | 0.4199 / 0.4199 |
| PD | 1.2 V | mos_ss | 1446.0236 / 1446.0200 | 0.3332 / 0.3332 | -0.0820 / -0.0820 | 1.1491 / 1.1491 |
| PU1 | 1.2 V | mos_ss | 5682.0820 / 5682.0900 | 0.0043 / 0.0031 | -0.5447 / -0.5462 | 0.4199 / 0.4177 |
| PD1 | 1.2 V | mos_ss | 1446.0129 / 1446.0100 | 0.2667 / 0.2667 | -0.0820 / -0.0820 | 1.1477 / 1.1477 |
| Z0 | 1.2 V | mos_ss | 1446.0273 / 1446.0300 | 0.2345 / 0.2345 | -0.0819 / -0.0820 | 1.1492 / 1.1492 |
| Z1 | 1.2 V | mos_ss | 1.3770 / 1.3722 | 0.0040 / 0.0032 | -0.4953 / -0.4954 | 0.4199 / 0.4181 |

### Stress: largest |V| per terminal pair over every run (limit 1.32 V)

D and S are the schematic's; the independent value comes from a plain deck of vecmax statements on the same run.

| device | pair | worst, bench / independent (V) | where: VDDIO, corner, temperature, held state > edge | |
|---|---|---|---|---|
| MHN_B | G-S | 1.230 / 1.230 | 2.4 V, mos_sf, -40 C, PU>PD |  |
| MHN_B | G-D | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MHN_B | G-B | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MHN_B | D-S | 0.960 / 0.960 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MHN_B | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_B | S-B | 0.960 / 0.960 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MFN_B | G-S | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MFN_B | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_B | G-B | 0.834 / 0.834 | 2.4 V, mos_ss, -40 C, PD>Z1 |  |
| MFN_B | D-S | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MFN_B | D-B | 0.834 / 0.834 | 2.4 V, mos_ss, -40 C, PD>Z1 |  |
| MFN_B | S-B | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MRN_B | G-S | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MRN_B | G-D | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MRN_B | G-B | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MRN_B | D-S | 0.834 / 0.834 | 2.4 V, mos_ss, -40 C, PD>Z1 |  |
| MRN_B | D-B | 0.834 / 0.834 | 2.4 V, mos_ss, -40 C, PD>Z1 |  |
| MRN_B | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_B | G-S | 0.834 / 0.834 | 2.4 V, mos_ss, -40 C, PD>Z1 |  |
| MRN2_B | G-D | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MRN2_B | G-B | 0.834 / 0.834 | 2.4 V, mos_ss, -40 C, PD>Z1 |  |
| MRN2_B | D-S | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MRN2_B | D-B | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MRN2_B | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_B | G-S | 1.231 / 1.231 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MHP_B | G-D | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MHP_B | G-B | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MHP_B | D-S | 0.936 / 0.936 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MHP_B | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_B | S-B | 0.936 / 0.936 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MFP_B | G-S | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MFP_B | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_B | G-B | 0.657 / 0.657 | 2.4 V, mos_ss, -40 C, PU>Z0 |  |
| MFP_B | D-S | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MFP_B | D-B | 0.657 / 0.657 | 2.4 V, mos_ss, -40 C, PU>Z0 |  |
| MFP_B | S-B | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MRP_B | G-S | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MRP_B | G-D | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MRP_B | G-B | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MRP_B | D-S | 0.657 / 0.657 | 2.4 V, mos_ss, -40 C, PU>Z0 |  |
| MRP_B | D-B | 0.657 / 0.657 | 2.4 V, mos_ss, -40 C, PU>Z0 |  |
| MRP_B | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_B | G-S | 0.657 / 0.657 | 2.4 V, mos_ss, -40 C, PU>Z0 |  |
| MRP2_B | G-D | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MRP2_B | G-B | 0.657 / 0.657 | 2.4 V, mos_ss, -40 C, PU>Z0 |  |
| MRP2_B | D-S | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MRP2_B | D-B | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MRP2_B | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLN_B | G-S | 0.960 / 0.960 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_B | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLN_B | G-B | 0.960 / 0.960 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_B | D-S | 0.960 / 0.960 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_B | D-B | 0.960 / 0.960 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_B | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_B | G-S | 0.936 / 0.936 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_B | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_B | G-B | 0.936 / 0.936 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_B | D-S | 0.936 / 0.936 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_B | D-B | 0.936 / 0.936 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_B | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_0 | G-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_0 | G-D | 1.232 / 1.232 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP1_0 | G-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_0 | D-S | 1.138 / 1.138 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_0 | D-B | 1.138 / 1.138 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_0 | G-S | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_0 | G-D | 1.231 / 1.231 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_0 | G-B | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_0 | D-S | 1.194 / 1.194 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_0 | D-B | 1.194 / 1.194 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_0 | G-S | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_0 | G-D | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_0 | G-B | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_0 | D-S | 1.243 / 1.243 | 2.4 V, mos_ss, -40 C, PD>PU1 |  |
| MP3_0 | D-B | 1.243 / 1.243 | 2.4 V, mos_ss, -40 C, PD>PU1 |  |
| MP3_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_0 | G-S | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_0 | G-D | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_0 | G-B | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_0 | D-S | 1.184 / 1.184 | 2.4 V, mos_ss, -40 C, PU>PD1 |  |
| MN3_0 | D-B | 1.184 / 1.184 | 2.4 V, mos_ss, -40 C, PU>PD1 |  |
| MN3_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_0 | G-S | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN2_0 | G-D | 1.226 / 1.226 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_0 | G-B | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN2_0 | D-S | 1.116 / 1.116 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_0 | D-B | 1.116 / 1.116 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_0 | G-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_0 | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MN1_0 | G-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_0 | D-S | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_0 | D-B | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_0 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_0 | G-D | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MBN_0 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_0 | D-S | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_0 | D-B | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_0 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_0 | G-D | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MBP_0 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_0 | D-S | 1.138 / 1.138 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_0 | D-B | 1.138 / 1.138 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_0 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_0 | G-D | 1.269 / 1.269 | 2.4 V, mos_ff, 125 C, PU1>Z0 |  |
| MD4N_0 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_0 | D-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_0 | D-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_0 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_0 | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, 125 C, PD1>PD |  |
| MD4P_0 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_0 | D-S | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_0 | D-B | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_0 | G-S | 1.295 / 1.295 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4R_0 | G-D | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_0 | G-B | 1.295 / 1.295 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4R_0 | D-S | 1.104 / 1.104 | 1.2 V, mos_sf, 27 C, Z1>PD |  |
| MD4R_0 | D-B | 1.104 / 1.104 | 1.2 V, mos_sf, 27 C, Z1>PD |  |
| MD4R_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_0 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_0 | G-D | 1.279 / 1.279 | 2.4 V, mos_sf, 125 C, PD1>Z1 |  |
| MD1P_0 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_0 | D-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_0 | D-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_0 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_0 | G-D | 1.201 / 1.201 | 1.2 V, mos_ss, -40 C, PD1>PU1 |  |
| MD1N_0 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_0 | D-S | 1.250 / 1.250 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| MD1N_0 | D-B | 1.250 / 1.250 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| MD1N_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_0 | G-S | 1.272 / 1.272 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_0 | G-D | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_0 | G-B | 1.272 / 1.272 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_0 | D-S | 1.024 / 1.024 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1R_0 | D-B | 1.024 / 1.024 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1R_0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_1 | G-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_1 | G-D | 1.232 / 1.232 | 1.2 V, mos_ss, -40 C, PU>PU1 |  |
| MP1_1 | G-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_1 | D-S | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_1 | D-B | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_1 | G-S | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_1 | G-D | 1.231 / 1.231 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_1 | G-B | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_1 | D-S | 1.185 / 1.185 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_1 | D-B | 1.185 / 1.185 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_1 | G-S | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_1 | G-D | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_1 | G-B | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_1 | D-S | 1.215 / 1.214 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MP3_1 | D-B | 1.215 / 1.214 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MP3_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_1 | G-S | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_1 | G-D | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_1 | G-B | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_1 | D-S | 1.137 / 1.137 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MN3_1 | D-B | 1.137 / 1.137 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MN3_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_1 | G-S | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN2_1 | G-D | 1.226 / 1.226 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_1 | G-B | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN2_1 | D-S | 1.114 / 1.114 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_1 | D-B | 1.114 / 1.114 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_1 | G-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_1 | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, PD>PD1 |  |
| MN1_1 | G-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_1 | D-S | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_1 | D-B | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_1 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_1 | G-D | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MBN_1 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_1 | D-S | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_1 | D-B | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_1 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_1 | G-D | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MBP_1 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_1 | D-S | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_1 | D-B | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_1 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_1 | G-D | 1.269 / 1.269 | 2.4 V, mos_ff, 125 C, PU1>Z0 |  |
| MD4N_1 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_1 | D-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_1 | D-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_1 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_1 | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, PD1>PD |  |
| MD4P_1 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_1 | D-S | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_1 | D-B | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_1 | G-S | 1.295 / 1.295 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4R_1 | G-D | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_1 | G-B | 1.295 / 1.295 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4R_1 | D-S | 1.104 / 1.104 | 1.2 V, mos_sf, 27 C, Z1>PD |  |
| MD4R_1 | D-B | 1.104 / 1.104 | 1.2 V, mos_sf, 27 C, Z1>PD |  |
| MD4R_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_1 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_1 | G-D | 1.279 / 1.279 | 2.4 V, mos_sf, 125 C, PD1>Z1 |  |
| MD1P_1 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_1 | D-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_1 | D-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_1 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_1 | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MD1N_1 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_1 | D-S | 1.250 / 1.250 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| MD1N_1 | D-B | 1.250 / 1.250 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| MD1N_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_1 | G-S | 1.272 / 1.272 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_1 | G-D | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_1 | G-B | 1.272 / 1.272 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_1 | D-S | 1.024 / 1.024 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1R_1 | D-B | 1.024 / 1.024 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1R_1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_2 | G-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_2 | G-D | 1.233 / 1.232 | 1.2 V, mos_ss, -40 C, PU>PU1 |  |
| MP1_2 | G-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_2 | D-S | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_2 | D-B | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_2 | G-S | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_2 | G-D | 1.231 / 1.231 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_2 | G-B | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP2_2 | D-S | 1.185 / 1.185 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_2 | D-B | 1.185 / 1.185 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_2 | G-S | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_2 | G-D | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_2 | G-B | 1.230 / 1.230 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP3_2 | D-S | 1.214 / 1.214 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MP3_2 | D-B | 1.214 / 1.214 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MP3_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_2 | G-S | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_2 | G-D | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_2 | G-B | 1.223 / 1.223 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN3_2 | D-S | 1.137 / 1.137 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MN3_2 | D-B | 1.137 / 1.137 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MN3_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_2 | G-S | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN2_2 | G-D | 1.226 / 1.226 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_2 | G-B | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN2_2 | D-S | 1.114 / 1.114 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_2 | D-B | 1.114 / 1.114 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_2 | G-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_2 | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, PD>PD1 |  |
| MN1_2 | G-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_2 | D-S | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_2 | D-B | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_2 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_2 | G-D | 1.228 / 1.228 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MBN_2 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_2 | D-S | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_2 | D-B | 1.014 / 1.014 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_2 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_2 | G-D | 1.236 / 1.236 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MBP_2 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_2 | D-S | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_2 | D-B | 1.139 / 1.139 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_2 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_2 | G-D | 1.269 / 1.269 | 2.4 V, mos_ff, 125 C, PU1>Z0 |  |
| MD4N_2 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_2 | D-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_2 | D-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_2 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_2 | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, PD1>PD |  |
| MD4P_2 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_2 | D-S | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_2 | D-B | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_2 | G-S | 1.295 / 1.295 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4R_2 | G-D | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_2 | G-B | 1.295 / 1.295 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4R_2 | D-S | 1.104 / 1.104 | 1.2 V, mos_sf, 27 C, Z1>PD |  |
| MD4R_2 | D-B | 1.104 / 1.104 | 1.2 V, mos_sf, 27 C, Z1>PD |  |
| MD4R_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_2 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_2 | G-D | 1.279 / 1.279 | 2.4 V, mos_sf, 125 C, PD1>Z1 |  |
| MD1P_2 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_2 | D-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_2 | D-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_2 | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_2 | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MD1N_2 | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_2 | D-S | 1.250 / 1.250 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| MD1N_2 | D-B | 1.250 / 1.250 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| MD1N_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_2 | G-S | 1.272 / 1.272 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_2 | G-D | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_2 | G-B | 1.272 / 1.272 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_2 | D-S | 1.024 / 1.024 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1R_2 | D-B | 1.024 / 1.024 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1R_2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |

### Junction forward bias, largest over every run (limit 0.30 V)

| device or well | junction | worst forward bias, bench / independent (V) | where | |
|---|---|---|---|---|
| MBN_0 | DB | 0.028 / 0.028 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MBN_0 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_1 | DB | 0.028 / 0.028 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MBN_1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_2 | DB | 0.028 / 0.028 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MBN_2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_0 | DB | 0.036 / 0.036 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MBP_0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_1 | DB | 0.036 / 0.036 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MBP_1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_2 | DB | 0.036 / 0.036 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MBP_2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_0 | DB | 0.072 / 0.072 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_0 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_1 | DB | 0.072 / 0.072 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_2 | DB | 0.072 / 0.072 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_0 | DB | 0.098 / 0.098 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1P_0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_1 | DB | 0.098 / 0.098 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1P_1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_2 | DB | 0.098 / 0.098 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD1P_2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_0 | DB | 0.049 / 0.049 | 2.4 V, mos_ss, 125 C, Z1>Z0 |  |
| MD1R_0 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_1 | DB | 0.049 / 0.049 | 2.4 V, mos_ss, 125 C, PU1>Z0 |  |
| MD1R_1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_2 | DB | 0.049 / 0.049 | 2.4 V, mos_ss, 125 C, PU1>Z0 |  |
| MD1R_2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_0 | DB | 0.069 / 0.069 | 2.4 V, mos_ff, 125 C, PU1>Z0 |  |
| MD4N_0 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_1 | DB | 0.069 / 0.069 | 2.4 V, mos_ff, 125 C, PU1>Z0 |  |
| MD4N_1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_2 | DB | 0.069 / 0.069 | 2.4 V, mos_ff, 125 C, PU1>Z0 |  |
| MD4N_2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_0 | DB | 0.095 / 0.095 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4P_0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_1 | DB | 0.095 / 0.095 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4P_1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_2 | DB | 0.095 / 0.095 | 1.2 V, mos_ss, 125 C, PD>PU |  |
| MD4P_2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_0 | DB | 0.009 / 0.009 | 1.2 V, mos_ss, 27 C, Z0>PD |  |
| MD4R_0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_1 | DB | 0.009 / 0.009 | 1.2 V, mos_ss, 27 C, Z0>PD |  |
| MD4R_1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_2 | DB | 0.009 / 0.009 | 1.2 V, mos_ss, 27 C, PD1>PD |  |
| MD4R_2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_B | DB | 0.662 / 0.662 | 2.4 V, mos_ss, -40 C, PU1>Z0 | unmet list |
| MFN_B | SB | 0.073 / 0.073 | 1.2 V, mos_ss, -40 C, PU1>PD |  |
| MFP_B | DB | 0.305 / 0.305 | 1.2 V, mos_ss, 27 C, PD1>Z1 | unmet list |
| MFP_B | SB | 0.025 / 0.025 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MHN_B | DB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_B | SB | 0.277 / 0.277 | 1.2 V, mos_fs, 125 C, PU1>Z0 |  |
| MHP_B | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_B | SB | 0.332 / 0.332 | 1.2 V, mos_ss, -40 C, PD1>PU | unmet list |
| MLN_B | DB | 0.277 / 0.277 | 1.2 V, mos_fs, 125 C, PU1>Z0 |  |
| MLN_B | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_B | DB | 0.332 / 0.332 | 1.2 V, mos_ss, -40 C, PD1>PU | unmet list |
| MLP_B | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_0 | DB | 0.028 / 0.028 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN1_0 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_1 | DB | 0.028 / 0.028 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN1_1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_2 | DB | 0.028 / 0.028 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MN1_2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_0 | DB | 0.269 / 0.269 | 2.4 V, mos_tt, 125 C, PU1>Z0 |  |
| MN2_0 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_1 | DB | 0.270 / 0.270 | 2.4 V, mos_tt, 125 C, PU1>Z0 |  |
| MN2_1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_2 | DB | 0.270 / 0.270 | 2.4 V, mos_tt, 125 C, PU1>Z0 |  |
| MN2_2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_0 | DB | 0.382 / 0.382 | 2.4 V, mos_ss, 125 C, PU1>Z0 | unmet list |
| MN3_0 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_1 | DB | 0.382 / 0.382 | 2.4 V, mos_ss, 125 C, PU1>Z0 | unmet list |
| MN3_1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_2 | DB | 0.382 / 0.382 | 2.4 V, mos_ss, 125 C, PU1>Z0 | unmet list |
| MN3_2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_0 | DB | 0.036 / 0.036 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP1_0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_1 | DB | 0.036 / 0.036 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP1_1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_2 | DB | 0.036 / 0.036 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| MP1_2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_0 | DB | 0.205 / 0.205 | 2.4 V, mos_fs, 125 C, PD1>Z1 |  |
| MP2_0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_1 | DB | 0.205 / 0.205 | 2.4 V, mos_fs, 125 C, PD1>Z1 |  |
| MP2_1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_2 | DB | 0.205 / 0.205 | 2.4 V, mos_fs, 125 C, PD1>Z1 |  |
| MP2_2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_0 | DB | 0.229 / 0.229 | 1.2 V, mos_ss, 125 C, PD1>Z1 |  |
| MP3_0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_1 | DB | 0.228 / 0.228 | 1.2 V, mos_ss, 125 C, PD1>Z1 |  |
| MP3_1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_2 | DB | 0.228 / 0.228 | 1.2 V, mos_ss, 125 C, PD1>Z1 |  |
| MP3_2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_B | DB | 0.073 / 0.073 | 1.2 V, mos_ss, -40 C, PU1>PD |  |
| MRN2_B | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_B | DB | 0.662 / 0.662 | 2.4 V, mos_ss, -40 C, PU1>Z0 | unmet list |
| MRN_B | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_B | DB | 0.025 / 0.025 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MRP2_B | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_B | DB | 0.305 / 0.305 | 1.2 V, mos_ss, 27 C, PD1>Z1 | unmet list |
| MRP_B | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| NWell GN3 | SUB-NW | -0.923 / -0.923 | 1.2 V, mos_fs, 125 C, PU1>Z0 |  |
| NWell IOVDD | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| NWell NP1_0 | SUB-NW | -0.115 / -0.115 | 1.2 V, mos_ff, 125 C, PD>PU |  |
| NWell NP1_1 | SUB-NW | -0.114 / -0.114 | 1.2 V, mos_ff, 125 C, PD>PU |  |
| NWell NP1_2 | SUB-NW | -0.114 / -0.114 | 1.2 V, mos_ff, 125 C, PD>PU |  |
| NWell NP2_0 | SUB-NW | -0.002 / -0.002 | 1.2 V, mos_sf, 125 C, Z1>Z0 |  |
| NWell NP2_1 | SUB-NW | -0.002 / -0.002 | 1.2 V, mos_sf, 125 C, Z1>Z0 |  |
| NWell NP2_2 | SUB-NW | -0.002 / -0.002 | 1.2 V, mos_sf, 125 C, Z1>Z0 |  |
| NWell NRP_B | SUB-NW | 0.014 / 0.014 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell VDD | SUB-NW | -1.200 / -1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| NWell X4_0 | SUB-NW | 0.046 / 0.046 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| NWell X4_1 | SUB-NW | 0.046 / 0.046 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| NWell X4_2 | SUB-NW | 0.046 / 0.046 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| isolbox GP3 | PW-NW | -0.868 / -0.868 | 1.2 V, mos_ss, -40 C, PD1>PU |  |
| isolbox GP3 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox NN1_0 | PW-NW | -0.258 / -0.258 | 1.2 V, mos_ff, 125 C, Z0>Z1 |  |
| isolbox NN1_0 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox NN1_1 | PW-NW | -0.258 / -0.258 | 1.2 V, mos_ff, 125 C, Z0>Z1 |  |
| isolbox NN1_1 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox NN1_2 | PW-NW | -0.258 / -0.258 | 1.2 V, mos_ff, 125 C, Z0>Z1 |  |
| isolbox NN1_2 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox NN2_0 | PW-NW | -0.008 / -0.008 | 1.2 V, mos_fs, 125 C, Z0>Z1 |  |
| isolbox NN2_0 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox NN2_1 | PW-NW | -0.008 / -0.008 | 1.2 V, mos_fs, 125 C, PD1>Z1 |  |
| isolbox NN2_1 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox NN2_2 | PW-NW | -0.008 / -0.008 | 1.2 V, mos_fs, 125 C, PD1>Z1 |  |
| isolbox NN2_2 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox NR_B | PW-NW | 0.006 / 0.006 | 1.2 V, mos_sf, -40 C, PU>PD |  |
| isolbox NR_B | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox VG2 | PW-NW | -1.200 / -1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| isolbox VG2 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox X1_0 | PW-NW | 0.050 / 0.050 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| isolbox X1_0 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox X1_1 | PW-NW | 0.050 / 0.050 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| isolbox X1_1 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |
| isolbox X1_2 | PW-NW | 0.050 / 0.050 | 1.2 V, mos_ss, -40 C, Z0>PU |  |
| isolbox X1_2 | SUB-NW | -1.200 / -1.200 | 1.2 V, mos_tt, -40 C, PU>PD |  |

## Cost against the stage it replaces

Baseline: `baseline_2high.json`: the first frast_drvslice, one two-high path (8 um of gate), post-layout, 100 fF; its stage would be three of them

| figure | baseline | this stage | ratio |
|---|---|---|---|
| area (um2) | 42.4 | 1568.2 | 37.02 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 834.8 | 1.34 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 950.3 | 0.91 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 1.5402 | 2.45 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 1025.8 | 1.32 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 1138.2 | 0.88 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 1.4596 | 2.33 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 771.1 | 2.09 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 1096.3 | 1.59 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 0.5382 | 3.25 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 970.8 | 2.11 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 1318.1 | 1.57 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 0.5054 | 3.06 |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 883.8 | 2.79 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 732.0 | 1.46 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 0.4276 | - |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 1034.0 | 2.73 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 828.1 | 1.40 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 0.4019 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 791.7 | 4.27 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 783.6 | 2.55 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.1528 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 926.4 | 4.21 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 872.3 | 2.47 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.1444 | - |
| delay PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 453.9 | 0.73 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 310.1 | 0.30 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 1.6249 | 2.59 |
| delay PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 556.9 | 0.72 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 372.2 | 0.29 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 1.5426 | 2.47 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 433.7 | 1.17 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 368.2 | 0.53 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 0.5904 | 3.56 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 542.6 | 1.18 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 447.2 | 0.53 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 0.5557 | 3.37 |
| delay PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 620.0 | 1.96 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 289.8 | 0.58 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 0.477 | - |
| delay PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 731.2 | 1.93 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 327.8 | 0.55 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 0.4504 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 578.7 | 3.12 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 300.4 | 0.98 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.1789 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 683.1 | 3.11 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 336.8 | 0.95 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.17 | - |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 616.1 | 831.3 | 1.35 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 1046.4 | 950.7 | 0.91 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (pJ) | 0.6237 | 1.5347 | 2.46 |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 768.7 | 1021.0 | 1.33 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 1300.3 | 1138.5 | 0.88 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (pJ) | 0.6219 | 1.4538 | 2.34 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 361.7 | 764.8 | 2.11 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 690.3 | 1096.5 | 1.59 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (pJ) | 0.1638 | 0.5347 | 3.26 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 450.2 | 962.6 | 2.14 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 840.9 | 1318.1 | 1.57 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (pJ) | 0.163 | 0.502 | 3.08 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 313.2 | 881.3 | 2.81 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 499.6 | 733.3 | 1.47 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (pJ) | 0.0026 | 0.4023 | 154.73 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 374.4 | 1030.8 | 2.75 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 593.1 | 829.6 | 1.40 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (pJ) | 0.0026 | 0.3773 | 145.12 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 182.0 | 787.4 | 4.33 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 306.7 | 785.8 | 2.56 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (pJ) | 0.0012 | 0.1402 | 116.83 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 216.0 | 921.4 | 4.27 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 353.7 | 874.6 | 2.47 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (pJ) | 0.0012 | 0.1321 | 110.08 |
| IOVDD leakage in PU1 (baseline PU), 2.4 V mos_tt (nA) | 0.1139 | 7763.6687 | - |
| IOVDD leakage in PU1 (baseline PU), 2.4 V mos_ss (nA) | 0.0227 | 6297.7393 | - |
| IOVDD leakage in PU1 (baseline PU), 1.2 V mos_tt (nA) | 0.1096 | 6741.3733 | - |
| IOVDD leakage in PU1 (baseline PU), 1.2 V mos_ss (nA) | 0.022 | 5682.082 | - |
| IOVDD leakage in PD1 (baseline PD), 2.4 V mos_tt (nA) | 0.0908 | 1724.725 | - |
| IOVDD leakage in PD1 (baseline PD), 2.4 V mos_ss (nA) | 0.0056 | 1448.9215 | - |
| IOVDD leakage in PD1 (baseline PD), 1.2 V mos_tt (nA) | 0.0867 | 1721.9411 | - |
| IOVDD leakage in PD1 (baseline PD), 1.2 V mos_ss (nA) | 0.0052 | 1446.0129 | - |
| IOVDD leakage in Z0 (baseline Z0), 2.4 V mos_tt (nA) | 0.0908 | 1724.7293 | - |
| IOVDD leakage in Z0 (baseline Z0), 2.4 V mos_ss (nA) | 0.0055 | 1448.9242 | - |
| IOVDD leakage in Z0 (baseline Z0), 1.2 V mos_tt (nA) | 0.0867 | 1721.951 | - |
| IOVDD leakage in Z0 (baseline Z0), 1.2 V mos_ss (nA) | 0.0052 | 1446.0273 | - |
| IOVDD leakage in Z1 (baseline Z1), 2.4 V mos_tt (nA) | -0.0 | 2.2038 | - |
| IOVDD leakage in Z1 (baseline Z1), 2.4 V mos_ss (nA) | -0.0 | 1.6061 | - |
| IOVDD leakage in Z1 (baseline Z1), 1.2 V mos_tt (nA) | -0.0 | 1.8719 | - |
| IOVDD leakage in Z1 (baseline Z1), 1.2 V mos_ss (nA) | -0.0 | 1.377 | - |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- only contact of a IN4_0 gate finger removed (LVS): caught
- IN1_0 and IN4_0 swapped (LVS): caught
- inner-node labels NN1_0 and NP1_1 swapped (LVS names): caught
- inner node NP2_0 cut (LVS): caught
- a stacked cascode's gate cut from V09 (LVS): caught
- isolated p-well NN2_1: its only tap removed (LVS): caught
- LEF pin IN1_0 moved off its shape (LEF check): caught
- NWell X4_2 widened to the right edge (array LVS): caught
- PAD given DIRECTION INPUT, LEF re-committed (LEF attributes): caught
- UNMET.md row for a met figure, a DRC rule (unmet check): caught
- control: cell file copied, widths unchanged, agrees with the committed figures: passes
- a worst case re-measured at another corner (re-measure): caught
- the stack's devices outside isolated wells 20 % narrower in layout and schematic (committed figures): caught
- stress limit raised in the cell file, a stress miss left unlisted (unmet check): caught
- UNMET.md row's measured value edited (unmet check): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 3.1 |
| signoff_gds | 3.1 |
| unique | 3.5 |
| array | 3.5 |
| flat_schematic | 0.4 |
| pex | 47.8 |
| lvs | 532.3 |
| drc | 540.2 |
| lvs_array | 552.3 |
| drc_array | 558.3 |
| lef | 577.7 |
| held | 714.0 |
| stress | 714.3 |
| figures | 714.6 |
| unmet | 715.2 |
| sims | 722.6 |
| order | 734.5 |
| damages | 736.3 |
| remeasure | 760.3 |
