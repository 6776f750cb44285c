# frast_drvstage

frast_drvstage: the driving stage: its three weighted paths and the frast_casbias trackers they share.

- Area: 113.76 x 42.40 um = 4823.4 um2 (prBoundary).
- Devices (hand-written schematic): MHN_T1 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T1 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T1); MRN_T1 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T1, B NR_T1); MRN2_T1 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T1, B NR_T1); MHP_T1 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T1 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T1); MRP_T1 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T1, B NRP_T1); MRP2_T1 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T1, B NRP_T1); MLN_T1 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T1 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MHN_T2 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T2 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T2); MRN_T2 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T2, B NR_T2); MRN2_T2 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T2, B NR_T2); MHP_T2 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T2 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T2); MRP_T2 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T2, B NRP_T2); MRP2_T2 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T2, B NRP_T2); MLN_T2 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T2 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MHN_T3 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T3 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T3); MRN_T3 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T3, B NR_T3); MRN2_T3 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T3, B NR_T3); MHP_T3 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T3 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T3); MRP_T3 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T3, B NRP_T3); MRP2_T3 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T3, B NRP_T3); MLN_T3 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T3 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MHN_T4 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T4 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T4); MRN_T4 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T4, B NR_T4); MRN2_T4 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T4, B NR_T4); MHP_T4 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T4 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T4); MRP_T4 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T4, B NRP_T4); MRP2_T4 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T4, B NRP_T4); MLN_T4 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T4 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MP1_a sg13_lv_pmos w=102u l=0.13u ng=34 (D NP1_a, G VG1_a, S IOVDD, B IOVDD); MP2_a sg13_lv_pmos w=102u l=0.13u ng=34 (D NP2_a, G VG2, S NP1_a, B NP1_a); MP3_a sg13_lv_pmos w=204u l=0.13u ng=34 (D PAD, G GP3, S NP2_a, B NP2_a); MN3_a sg13_lv_nmos w=102u l=0.13u ng=34 (D PAD, G GN3, S NN2_a, B NN2_a); MN2_a sg13_lv_nmos w=68u l=0.13u ng=34 (D NN2_a, G V09, S NN1_a, B NN1_a); MN1_a sg13_lv_nmos w=68u l=0.13u ng=34 (D NN1_a, G VG4_a, S IOVSS, B IOVSS); MBN_a sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_a, G V09, S IOVSS, B IOVSS); MBP_a sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_a, G VG2, S IOVDD, B IOVDD); MD4N_a sg13_lv_nmos w=8.5u l=0.13u ng=17 (D VG4_a, G IN4_a, S IOVSS, B IOVSS); MD4P_a sg13_lv_pmos w=8.5u l=0.13u ng=17 (D X4_a, G IN4_a, S VDD, B VDD); MD4R_a sg13_lv_pmos w=5.1u l=0.3u ng=17 (D VG4_a, G IOVSS, S X4_a, B X4_a); MD1P_a sg13_lv_pmos w=17u l=0.13u ng=17 (D VG1_a, G IN1_a, S IOVDD, B IOVDD); MD1N_a sg13_lv_nmos w=8.5u l=0.13u ng=17 (D X1_a, G IN1_a, S VG2, B VG2); MD1R_a sg13_lv_nmos w=5.1u l=0.3u ng=17 (D VG1_a, G IOVDD, S X1_a, B X1_a); MP1_b sg13_lv_pmos w=12u l=0.13u ng=4 (D NP1_b, G VG1_b, S IOVDD, B IOVDD); MP2_b sg13_lv_pmos w=12u l=0.13u ng=4 (D NP2_b, G VG2, S NP1_b, B NP1_b); MP3_b sg13_lv_pmos w=24u l=0.13u ng=4 (D PAD, G GP3, S NP2_b, B NP2_b); MN3_b sg13_lv_nmos w=12u l=0.13u ng=4 (D PAD, G GN3, S NN2_b, B NN2_b); MN2_b sg13_lv_nmos w=8u l=0.13u ng=4 (D NN2_b, G V09, S NN1_b, B NN1_b); MN1_b sg13_lv_nmos w=8u l=0.13u ng=4 (D NN1_b, G VG4_b, S IOVSS, B IOVSS); MBN_b sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_b, G V09, S IOVSS, B IOVSS); MBP_b sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_b, G VG2, S IOVDD, B IOVDD); MD4N_b sg13_lv_nmos w=1u l=0.13u ng=2 (D VG4_b, G IN4_b, S IOVSS, B IOVSS); MD4P_b sg13_lv_pmos w=1u l=0.13u ng=2 (D X4_b, G IN4_b, S VDD, B VDD); MD4R_b sg13_lv_pmos w=0.6u l=0.3u ng=2 (D VG4_b, G IOVSS, S X4_b, B X4_b); MD1P_b sg13_lv_pmos w=2u l=0.13u ng=2 (D VG1_b, G IN1_b, S IOVDD, B IOVDD); MD1N_b sg13_lv_nmos w=1u l=0.13u ng=2 (D X1_b, G IN1_b, S VG2, B VG2); MD1R_b sg13_lv_nmos w=0.6u l=0.3u ng=2 (D VG1_b, G IOVDD, S X1_b, B X1_b); MP1_c sg13_lv_pmos w=24u l=0.13u ng=8 (D NP1_c, G VG1_c, S IOVDD, B IOVDD); MP2_c sg13_lv_pmos w=24u l=0.13u ng=8 (D NP2_c, G VG2, S NP1_c, B NP1_c); MP3_c sg13_lv_pmos w=48u l=0.13u ng=8 (D PAD, G GP3, S NP2_c, B NP2_c); MN3_c sg13_lv_nmos w=24u l=0.13u ng=8 (D PAD, G GN3, S NN2_c, B NN2_c); MN2_c sg13_lv_nmos w=16u l=0.13u ng=8 (D NN2_c, G V09, S NN1_c, B NN1_c); MN1_c sg13_lv_nmos w=16u l=0.13u ng=8 (D NN1_c, G VG4_c, S IOVSS, B IOVSS); MBN_c sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_c, G V09, S IOVSS, B IOVSS); MBP_c sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_c, G VG2, S IOVDD, B IOVDD); MD4N_c sg13_lv_nmos w=2u l=0.13u ng=4 (D VG4_c, G IN4_c, S IOVSS, B IOVSS); MD4P_c sg13_lv_pmos w=2u l=0.13u ng=4 (D X4_c, G IN4_c, S VDD, B VDD); MD4R_c sg13_lv_pmos w=1.2u l=0.3u ng=4 (D VG4_c, G IOVSS, S X4_c, B X4_c); MD1P_c sg13_lv_pmos w=4u l=0.13u ng=4 (D VG1_c, G IN1_c, S IOVDD, B IOVDD); MD1N_c sg13_lv_nmos w=2u l=0.13u ng=4 (D X1_c, G IN1_c, S VG2, B VG2); MD1R_c sg13_lv_nmos w=1.2u l=0.3u ng=4 (D VG1_c, G IOVDD, S X1_c, B X1_c)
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

| supply | inputs (IN1_a IN4_a IN1_b IN4_b IN1_c IN4_c VG2 V09) | model (PAD) | why |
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

1980 runs: 36 edges (every ordered pair of the held states PU, PD, PU1, PD1, Z0, Z1) at 30 points (2 VDDIO modes x 5 corners x 3 temperatures), each at a PAD load of 0.1 pF and 5.25 pF. Each starts from the operating point of its held state, holds it 100 steps, changes inputs break-before-make 50 steps apart and holds the new state 600 steps (step 10 ps). In a Z state an outside driver (50 ohm) holds PAD.

### Edges the stage drives, at 27 C (bench / independent .meas deck)

Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from IOVDD from the edge's first input change to the end of its hold.

| edge | PAD load (pF) | VDDIO | corner | delay (ps) | slew 10-90 % (ps) | IOVDD energy per edge (pJ) |
|---|---|---|---|---|---|---|
| PD1>PU (rise) | 0.1 | 2.4 V | mos_ss | 380.0 / 380.0 | 184.6 / 184.6 | 5.8003 / 5.7949 |
| PD1>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 419.9 / 419.9 | 246.7 / 246.7 | 5.5868 / 5.5827 |
| PD>PU (rise) | 0.1 | 2.4 V | mos_ss | 381.2 / 381.2 | 184.3 / 184.3 | 5.8230 / 5.8176 |
| PD>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 421.5 / 421.5 | 246.3 / 246.3 | 5.6102 / 5.6059 |
| PU1>PD (fall) | 0.1 | 2.4 V | mos_ss | 529.1 / 529.1 | 181.4 / 181.4 | 1.8001 / 1.8002 |
| PU1>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 560.7 / 560.7 | 223.1 / 223.1 | 1.8002 / 1.8000 |
| PU>PD (fall) | 0.1 | 2.4 V | mos_ss | 530.6 / 530.6 | 180.0 / 180.0 | 1.9091 / 1.9092 |
| PU>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 562.5 / 562.5 | 221.7 / 221.7 | 1.9091 / 1.9087 |
| Z0>PU (rise) | 0.1 | 2.4 V | mos_ss | 375.8 / 375.8 | 185.7 / 185.7 | 5.7226 / 5.7173 |
| Z0>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 414.6 / 414.6 | 248.0 / 248.0 | 5.5072 / 5.5032 |
| Z1>PD (fall) | 0.1 | 2.4 V | mos_ss | 524.1 / 524.1 | 186.4 / 186.4 | 1.5157 / 1.5154 |
| Z1>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 554.7 / 554.7 | 228.4 / 228.4 | 1.5157 / 1.5161 |
| PD1>PU (rise) | 0.1 | 2.4 V | mos_tt | 312.7 / 312.7 | 158.1 / 158.1 | 6.1607 / 6.1552 |
| PD1>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 346.1 / 346.1 | 210.9 / 210.9 | 5.9394 / 5.9354 |
| PD>PU (rise) | 0.1 | 2.4 V | mos_tt | 313.6 / 313.6 | 157.7 / 157.7 | 6.1830 / 6.1775 |
| PD>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 347.3 / 347.3 | 210.5 / 210.5 | 5.9623 / 5.9584 |
| PU1>PD (fall) | 0.1 | 2.4 V | mos_tt | 453.1 / 453.1 | 164.4 / 164.4 | 1.8977 / 1.8982 |
| PU1>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 481.7 / 481.7 | 202.2 / 202.2 | 1.8978 / 1.8978 |
| PU>PD (fall) | 0.1 | 2.4 V | mos_tt | 454.3 / 454.3 | 163.2 / 163.2 | 2.0076 / 2.0080 |
| PU>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 483.2 / 483.2 | 200.9 / 200.9 | 2.0076 / 2.0075 |
| Z0>PU (rise) | 0.1 | 2.4 V | mos_tt | 309.5 / 309.5 | 159.2 / 159.2 | 6.0840 / 6.0786 |
| Z0>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 341.9 / 341.9 | 212.2 / 212.2 | 5.8608 / 5.8569 |
| Z1>PD (fall) | 0.1 | 2.4 V | mos_tt | 448.9 / 448.9 | 168.6 / 168.6 | 1.6075 / 1.6076 |
| Z1>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 476.7 / 476.7 | 206.9 / 206.9 | 1.6076 / 1.6079 |
| PD1>PU (rise) | 0.1 | 1.2 V | mos_ss | 377.1 / 377.1 | 242.7 / 242.7 | 2.2885 / 2.2858 |
| PD1>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 414.1 / 414.1 | 341.3 / 341.3 | 2.1766 / 2.1746 |
| PD>PU (rise) | 0.1 | 1.2 V | mos_ss | 379.0 / 379.0 | 242.3 / 242.3 | 2.3050 / 2.3023 |
| PD>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 416.5 / 416.5 | 341.1 / 341.1 | 2.1932 / 2.1911 |
| PU1>PD (fall) | 0.1 | 1.2 V | mos_ss | 503.8 / 503.8 | 186.8 / 186.8 | 0.6991 / 0.6990 |
| PU1>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 529.0 / 529.0 | 246.7 / 246.7 | 0.6982 / 0.6981 |
| PU>PD (fall) | 0.1 | 1.2 V | mos_ss | 505.8 / 505.8 | 184.7 / 184.7 | 0.7538 / 0.7536 |
| PU>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 531.5 / 531.5 | 244.6 / 244.6 | 0.7528 / 0.7527 |
| Z0>PU (rise) | 0.1 | 1.2 V | mos_ss | 370.8 / 370.8 | 244.6 / 244.6 | 2.2348 / 2.2323 |
| Z0>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 406.0 / 406.0 | 342.9 / 342.9 | 2.1227 / 2.1207 |
| Z1>PD (fall) | 0.1 | 1.2 V | mos_ss | 497.1 / 497.1 | 194.7 / 194.7 | 0.5564 / 0.5564 |
| Z1>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 521.0 / 521.0 | 255.1 / 255.1 | 0.5555 / 0.5555 |
| PD1>PU (rise) | 0.1 | 1.2 V | mos_tt | 305.4 / 305.4 | 205.3 / 205.3 | 2.4322 / 2.4294 |
| PD1>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 334.9 / 334.9 | 288.4 / 288.4 | 2.3157 / 2.3138 |
| PD>PU (rise) | 0.1 | 1.2 V | mos_tt | 306.9 / 306.9 | 204.8 / 204.8 | 2.4490 / 2.4462 |
| PD>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 336.8 / 336.8 | 287.9 / 287.9 | 2.3325 / 2.3306 |
| PU1>PD (fall) | 0.1 | 1.2 V | mos_tt | 430.2 / 430.2 | 175.6 / 175.6 | 0.7292 / 0.7290 |
| PU1>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 453.0 / 453.0 | 227.3 / 227.3 | 0.7284 / 0.7283 |
| PU>PD (fall) | 0.1 | 1.2 V | mos_tt | 431.9 / 431.9 | 173.8 / 173.8 | 0.7842 / 0.7840 |
| PU>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 455.0 / 455.0 | 225.4 / 225.4 | 0.7834 / 0.7832 |
| Z0>PU (rise) | 0.1 | 1.2 V | mos_tt | 300.4 / 300.4 | 207.2 / 207.2 | 2.3776 / 2.3749 |
| Z0>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 328.5 / 328.5 | 289.8 / 289.8 | 2.2611 / 2.2592 |
| Z1>PD (fall) | 0.1 | 1.2 V | mos_tt | 424.4 / 424.4 | 182.6 / 182.6 | 0.5840 / 0.5840 |
| Z1>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 446.1 / 446.1 | 234.6 / 234.6 | 0.5832 / 0.5832 |
| PD1>PU (rise) | 5.25 | 2.4 V | mos_ss | 971.1 / 971.1 | 1214.3 / 1214.3 | 35.6132 / 35.6080 |
| PD1>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1211.4 / 1211.4 | 1651.3 / 1651.3 | 35.3980 / 35.3940 |
| PD>PU (rise) | 5.25 | 2.4 V | mos_ss | 972.6 / 972.6 | 1214.2 / 1214.2 | 35.6534 / 35.6482 |
| PD>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1213.5 / 1213.5 | 1651.1 / 1651.2 | 35.4384 / 35.4345 |
| PU1>PD (fall) | 5.25 | 2.4 V | mos_ss | 941.3 / 941.3 | 754.2 / 754.2 | 1.8112 / 1.8109 |
| PU1>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1085.8 / 1085.8 | 997.3 / 997.3 | 1.8115 / 1.8113 |
| PU>PD (fall) | 5.25 | 2.4 V | mos_ss | 942.5 / 942.5 | 753.7 / 753.7 | 1.9277 / 1.9273 |
| PU>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1087.5 / 1087.5 | 996.8 / 996.8 | 1.9281 / 1.9277 |
| Z0>PU (rise) | 5.25 | 2.4 V | mos_ss | 966.6 / 966.6 | 1214.8 / 1214.8 | 35.4940 / 35.4888 |
| Z0>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1205.3 / 1205.3 | 1651.7 / 1651.7 | 35.2783 / 35.2743 |
| Z1>PD (fall) | 5.25 | 2.4 V | mos_ss | 937.7 / 937.7 | 755.9 / 755.9 | 1.5169 / 1.5169 |
| Z1>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1081.2 / 1081.2 | 998.8 / 998.8 | 1.5172 / 1.5172 |
| PD1>PU (rise) | 5.25 | 2.4 V | mos_tt | 780.2 / 780.2 | 980.0 / 980.0 | 35.9935 / 35.9881 |
| PD1>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 970.8 / 970.8 | 1333.8 / 1333.8 | 35.7804 / 35.7766 |
| PD>PU (rise) | 5.25 | 2.4 V | mos_tt | 781.5 / 781.5 | 979.8 / 979.8 | 36.0348 / 36.0294 |
| PD>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 972.4 / 972.4 | 1333.7 / 1333.7 | 35.8218 / 35.8181 |
| PU1>PD (fall) | 5.25 | 2.4 V | mos_tt | 801.3 / 801.3 | 650.9 / 650.9 | 1.9113 / 1.9108 |
| PU1>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 924.1 / 924.1 | 859.7 / 859.7 | 1.9117 / 1.9113 |
| PU>PD (fall) | 5.25 | 2.4 V | mos_tt | 802.4 / 802.4 | 650.4 / 650.4 | 2.0303 / 2.0298 |
| PU>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 925.5 / 925.5 | 859.2 / 859.2 | 2.0308 / 2.0302 |
| Z0>PU (rise) | 5.25 | 2.4 V | mos_tt | 776.6 / 776.6 | 980.5 / 980.5 | 35.8701 / 35.8647 |
| Z0>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 965.8 / 965.8 | 1334.3 / 1334.3 | 35.6565 / 35.6526 |
| Z1>PD (fall) | 5.25 | 2.4 V | mos_tt | 798.3 / 798.3 | 652.4 / 652.4 | 1.6089 / 1.6089 |
| Z1>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 920.1 / 920.1 | 861.1 / 861.1 | 1.6094 / 1.6094 |
| PD1>PU (rise) | 5.25 | 1.2 V | mos_ss | 856.5 / 856.5 | 1117.2 / 1117.2 | 9.7202 / 9.7176 |
| PD1>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1036.6 / 1036.6 | 1481.3 / 1481.3 | 9.6064 / 9.6044 |
| PD>PU (rise) | 5.25 | 1.2 V | mos_ss | 858.8 / 858.8 | 1117.1 / 1117.1 | 9.7407 / 9.7381 |
| PD>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1039.6 / 1039.6 | 1481.2 / 1481.2 | 9.6270 / 9.6250 |
| PU1>PD (fall) | 5.25 | 1.2 V | mos_ss | 814.2 / 814.2 | 666.9 / 666.9 | 0.6950 / 0.6948 |
| PU1>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 916.6 / 916.6 | 865.5 / 865.5 | 0.6932 / 0.6931 |
| PU>PD (fall) | 5.25 | 1.2 V | mos_ss | 815.9 / 815.9 | 666.1 / 666.1 | 0.7532 / 0.7530 |
| PU>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 918.9 / 918.9 | 864.7 / 864.7 | 0.7515 / 0.7513 |
| Z0>PU (rise) | 5.25 | 1.2 V | mos_ss | 849.8 / 849.8 | 1117.6 / 1117.6 | 9.6601 / 9.6575 |
| Z0>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1027.9 / 1027.9 | 1481.6 / 1481.6 | 9.5464 / 9.5444 |
| Z1>PD (fall) | 5.25 | 1.2 V | mos_ss | 809.2 / 809.2 | 669.4 / 669.4 | 0.5480 / 0.5480 |
| Z1>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 910.2 / 910.2 | 867.9 / 867.9 | 0.5463 / 0.5463 |
| PD1>PU (rise) | 5.25 | 1.2 V | mos_tt | 672.4 / 672.4 | 889.4 / 889.4 | 9.8686 / 9.8659 |
| PD1>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 811.1 / 811.1 | 1185.1 / 1185.1 | 9.7505 / 9.7486 |
| PD>PU (rise) | 5.25 | 1.2 V | mos_tt | 674.2 / 674.2 | 889.3 / 889.3 | 9.8896 / 9.8869 |
| PD>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 813.4 / 813.4 | 1185.0 / 1185.0 | 9.7714 / 9.7695 |
| PU1>PD (fall) | 5.25 | 1.2 V | mos_tt | 697.5 / 697.5 | 585.5 / 585.5 | 0.7282 / 0.7280 |
| PU1>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 786.1 / 786.1 | 761.0 / 761.0 | 0.7265 / 0.7263 |
| PU>PD (fall) | 5.25 | 1.2 V | mos_tt | 699.0 / 699.0 | 584.8 / 584.8 | 0.7877 / 0.7874 |
| PU>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 788.0 / 788.0 | 760.3 / 760.3 | 0.7860 / 0.7857 |
| Z0>PU (rise) | 5.25 | 1.2 V | mos_tt | 667.2 / 667.2 | 889.8 / 889.8 | 9.8075 / 9.8048 |
| Z0>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 804.2 / 804.2 | 1185.4 / 1185.4 | 9.6894 / 9.6874 |
| Z1>PD (fall) | 5.25 | 1.2 V | mos_tt | 693.1 / 693.1 | 587.8 / 587.8 | 0.5774 / 0.5774 |
| Z1>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 780.5 / 780.5 | 763.3 / 763.3 | 0.5757 / 0.5757 |

### Static currents in each held state (its operating point; bench / independent)

| held state | VDDIO | corner | IOVDD leakage (nA) | from VDD (nA) | from VG2 (nA) | from V09 (nA) |
|---|---|---|---|---|---|---|
| PU | 2.4 V | mos_tt | 0.011 / 0.011 | -0.004 / -0.004 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD | 2.4 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | 0.016 / 0.016 | 0.000 / 0.000 |
| PU1 | 2.4 V | mos_tt | 0.011 / 0.011 | -0.004 / -0.004 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD1 | 2.4 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | 0.016 / 0.016 | 0.000 / 0.000 |
| Z0 | 2.4 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | 0.016 / 0.016 | 0.000 / 0.000 |
| Z1 | 2.4 V | mos_tt | 0.000 / 0.000 | -0.004 / -0.004 | -0.000 / -0.000 | 0.000 / 0.000 |
| PU | 2.4 V | mos_ss | 0.008 / 0.008 | -0.002 / -0.002 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD | 2.4 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | 0.010 / 0.010 | 0.000 / 0.000 |
| PU1 | 2.4 V | mos_ss | 0.008 / 0.008 | -0.002 / -0.002 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD1 | 2.4 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | 0.010 / 0.010 | 0.000 / 0.000 |
| Z0 | 2.4 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | 0.010 / 0.010 | 0.000 / 0.000 |
| Z1 | 2.4 V | mos_ss | 0.000 / 0.000 | -0.002 / -0.002 | -0.000 / -0.000 | 0.000 / 0.000 |
| PU | 1.2 V | mos_tt | 0.007 / 0.007 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD | 1.2 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| PU1 | 1.2 V | mos_tt | 0.007 / 0.007 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD1 | 1.2 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| Z0 | 1.2 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| Z1 | 1.2 V | mos_tt | 0.000 / 0.000 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| PU | 1.2 V | mos_ss | 0.006 / 0.006 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD | 1.2 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| PU1 | 1.2 V | mos_ss | 0.006 / 0.006 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD1 | 1.2 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| Z0 | 1.2 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |
| Z1 | 1.2 V | mos_ss | 0.000 / 0.000 | 0.000 / 0.000 | -0.000 / -0.000 | 0.000 / 0.000 |

### Stress: largest |V| per terminal pair over every run (limit 1.32 V)

D and S are the schematic's; the independent value comes from a plain deck of vecmax statements on the same run.

| device | pair | worst, bench / independent (V) | where: VDDIO, corner, temperature, held state > edge | |
|---|---|---|---|---|
| MHN_T1 | G-S | 1.260 / 1.260 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MHN_T1 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MHN_T1 | G-B | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MHN_T1 | D-S | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MHN_T1 | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_T1 | S-B | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MFN_T1 | G-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T1 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T1 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T1 | D-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T1 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T1 | S-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T1 | G-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T1 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T1 | G-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T1 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T1 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T1 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T1 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T1 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T1 | D-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T1 | D-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_T1 | G-S | 1.261 / 1.261 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MHP_T1 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MHP_T1 | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MHP_T1 | D-S | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MHP_T1 | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_T1 | S-B | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MFP_T1 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T1 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T1 | G-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T1 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T1 | D-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T1 | S-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T1 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T1 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T1 | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T1 | D-S | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T1 | D-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T1 | G-S | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T1 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T1 | G-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T1 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T1 | D-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLN_T1 | G-S | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T1 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLN_T1 | G-B | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T1 | D-S | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T1 | D-B | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_T1 | G-S | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T1 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_T1 | G-B | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T1 | D-S | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T1 | D-B | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T2 | G-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T2 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T2 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T2 | D-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T2 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T2 | S-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T2 | G-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T2 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T2 | G-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T2 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T2 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T2 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T2 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T2 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T2 | D-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T2 | D-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T2 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T2 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T2 | G-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T2 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T2 | D-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T2 | S-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T2 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T2 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T2 | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T2 | D-S | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T2 | D-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T2 | G-S | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T2 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T2 | G-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T2 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T2 | D-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T3 | G-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T3 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T3 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T3 | D-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T3 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T3 | S-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T3 | G-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T3 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T3 | G-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T3 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T3 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T3 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T3 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T3 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T3 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T3 | D-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T3 | D-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T3 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T3 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T3 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T3 | G-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T3 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T3 | D-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T3 | S-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T3 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T3 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T3 | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T3 | D-S | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T3 | D-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T3 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T3 | G-S | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T3 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T3 | G-B | 0.654 / 0.654 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T3 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T3 | D-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T3 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T4 | G-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T4 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T4 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T4 | D-S | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T4 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T4 | S-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T4 | G-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T4 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T4 | G-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN_T4 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T4 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T4 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T4 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T4 | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T4 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T4 | D-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T4 | D-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MRN2_T4 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T4 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T4 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T4 | G-B | 0.655 / 0.655 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T4 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MFP_T4 | D-B | 0.655 / 0.655 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T4 | S-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T4 | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T4 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T4 | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP_T4 | D-S | 0.655 / 0.655 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T4 | D-B | 0.655 / 0.655 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T4 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T4 | G-S | 0.655 / 0.655 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T4 | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T4 | G-B | 0.655 / 0.655 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T4 | D-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T4 | D-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MRP2_T4 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_a | G-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_a | G-D | 1.233 / 1.233 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP1_a | G-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_a | D-S | 1.237 / 1.237 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_a | D-B | 1.237 / 1.237 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_a | G-S | 1.263 / 1.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | G-D | 1.261 / 1.261 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | G-B | 1.263 / 1.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | D-S | 1.271 / 1.271 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_a | D-B | 1.271 / 1.271 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_a | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_a | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_a | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_a | D-S | 1.347 / 1.347 | 2.4 V, mos_ss, -40 C, 5.25pF PD1>pattern | unmet list |
| MP3_a | D-B | 1.347 / 1.347 | 2.4 V, mos_ss, -40 C, 5.25pF PD1>pattern | unmet list |
| MP3_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_a | G-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MN3_a | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_a | G-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MN3_a | D-S | 1.309 / 1.309 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MN3_a | D-B | 1.309 / 1.309 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MN3_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_a | G-S | 1.248 / 1.248 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | G-D | 1.247 / 1.247 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | G-B | 1.248 / 1.248 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | D-S | 1.207 / 1.207 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_a | D-B | 1.207 / 1.207 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_a | G-S | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_a | G-D | 1.224 / 1.224 | 1.2 V, mos_ss, -40 C, 5.25pF PD1>PU |  |
| MN1_a | G-B | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_a | D-S | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_a | D-B | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | G-D | 1.248 / 1.248 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | D-S | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_a | D-B | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MBP_a | G-D | 1.263 / 1.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MBP_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MBP_a | D-S | 1.237 / 1.237 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_a | D-B | 1.237 / 1.237 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | G-D | 1.230 / 1.230 | 2.4 V, mos_ss, 125 C, Z1>Z0 |  |
| MD4N_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | D-S | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_a | D-B | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, PD>PD1 |  |
| MD4P_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | D-S | 1.259 / 1.259 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_a | D-B | 1.259 / 1.259 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_a | G-S | 1.282 / 1.282 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_a | G-D | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_a | G-B | 1.282 / 1.282 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_a | D-S | 1.117 / 1.117 | 2.4 V, mos_ss, 125 C, 5.25pF PU>pattern |  |
| MD4R_a | D-B | 1.117 / 1.117 | 2.4 V, mos_ss, 125 C, 5.25pF PU>pattern |  |
| MD4R_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MD1P_a | G-D | 1.236 / 1.236 | 2.4 V, mos_ss, 125 C, Z0>Z1 |  |
| MD1P_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MD1P_a | D-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_a | D-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | G-D | 1.201 / 1.201 | 1.2 V, mos_ss, -40 C, 5.25pF PD1>PU |  |
| MD1N_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | D-S | 1.242 / 1.242 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_a | D-B | 1.242 / 1.242 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_a | G-S | 1.252 / 1.252 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_a | G-D | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_a | G-B | 1.252 / 1.252 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_a | D-S | 1.082 / 1.082 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_a | D-B | 1.082 / 1.082 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_b | G-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_b | G-D | 1.230 / 1.230 | 1.2 V, mos_ss, -40 C, 5.25pF PU>PU1 |  |
| MP1_b | G-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_b | D-S | 1.189 / 1.189 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MP1_b | D-B | 1.189 / 1.189 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MP1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_b | G-S | 1.265 / 1.265 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | G-D | 1.262 / 1.262 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | G-B | 1.265 / 1.265 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | D-S | 1.202 / 1.202 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_b | D-B | 1.202 / 1.202 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_b | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_b | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_b | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_b | D-S | 1.321 / 1.321 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | unmet list |
| MP3_b | D-B | 1.321 / 1.321 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | unmet list |
| MP3_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_b | G-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MN3_b | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_b | G-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MN3_b | D-S | 1.281 / 1.281 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MN3_b | D-B | 1.281 / 1.281 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MN3_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_b | G-S | 1.249 / 1.249 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN2_b | G-D | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN2_b | G-B | 1.249 / 1.249 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN2_b | D-S | 1.134 / 1.134 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_b | D-B | 1.134 / 1.134 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_b | G-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_b | G-D | 1.225 / 1.225 | 1.2 V, mos_ss, -40 C, 5.25pF PD>PD1 |  |
| MN1_b | G-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_b | D-S | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_b | D-B | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | G-D | 1.249 / 1.249 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MBN_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | D-S | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_b | D-B | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MBP_b | G-D | 1.265 / 1.265 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MBP_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MBP_b | D-S | 1.189 / 1.189 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MBP_b | D-B | 1.189 / 1.189 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MBP_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | G-D | 1.248 / 1.248 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MD4N_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | D-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_b | D-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, Z0>PD |  |
| MD4P_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | D-S | 1.243 / 1.243 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_b | D-B | 1.243 / 1.243 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_b | G-S | 1.283 / 1.283 | 1.2 V, mos_ss, 125 C, 5.25pF PD>PD1 |  |
| MD4R_b | G-D | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_b | G-B | 1.283 / 1.283 | 1.2 V, mos_ss, 125 C, 5.25pF PD>PD1 |  |
| MD4R_b | D-S | 1.106 / 1.106 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern |  |
| MD4R_b | D-B | 1.106 / 1.106 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern |  |
| MD4R_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MD1P_b | G-D | 1.246 / 1.246 | 2.4 V, mos_ff, 125 C, PD1>PU1 |  |
| MD1P_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MD1P_b | D-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_b | D-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | G-D | 1.201 / 1.201 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern |  |
| MD1N_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | D-S | 1.240 / 1.240 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_b | D-B | 1.240 / 1.240 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_b | G-S | 1.258 / 1.258 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_b | G-D | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_b | G-B | 1.258 / 1.258 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_b | D-S | 1.066 / 1.066 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_b | D-B | 1.066 / 1.066 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_c | G-S | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_c | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PU>PU1 |  |
| MP1_c | G-B | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_c | D-S | 1.215 / 1.215 | 2.4 V, mos_ff, 125 C, 5.25pF PD>pattern |  |
| MP1_c | D-B | 1.215 / 1.215 | 2.4 V, mos_ff, 125 C, 5.25pF PD>pattern |  |
| MP1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_c | G-S | 1.264 / 1.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | G-D | 1.261 / 1.261 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | G-B | 1.264 / 1.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | D-S | 1.237 / 1.237 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_c | D-B | 1.237 / 1.237 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_c | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_c | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_c | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_c | D-S | 1.334 / 1.334 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | unmet list |
| MP3_c | D-B | 1.334 / 1.334 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | unmet list |
| MP3_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_c | G-S | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MN3_c | G-D | 1.244 / 1.244 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_c | G-B | 1.244 / 1.244 | 1.2 V, mos_ss, -40 C, PD>PU |  |
| MN3_c | D-S | 1.298 / 1.298 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MN3_c | D-B | 1.298 / 1.298 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MN3_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_c | G-S | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | G-D | 1.248 / 1.248 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | G-B | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | D-S | 1.157 / 1.157 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_c | D-B | 1.157 / 1.157 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_c | G-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_c | G-D | 1.224 / 1.224 | 1.2 V, mos_ss, -40 C, 5.25pF PD>PD1 |  |
| MN1_c | G-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_c | D-S | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_c | D-B | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | G-D | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | D-S | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_c | D-B | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MBP_c | G-D | 1.264 / 1.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MBP_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MBP_c | D-S | 1.215 / 1.215 | 2.4 V, mos_ff, 125 C, 5.25pF PD>pattern |  |
| MBP_c | D-B | 1.215 / 1.215 | 2.4 V, mos_ff, 125 C, 5.25pF PD>pattern |  |
| MBP_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | G-D | 1.251 / 1.251 | 2.4 V, mos_ff, 125 C, PU1>PD1 |  |
| MD4N_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | D-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_c | D-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, PD1>PD |  |
| MD4P_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | D-S | 1.249 / 1.249 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_c | D-B | 1.249 / 1.249 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_c | G-S | 1.282 / 1.282 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_c | G-D | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_c | G-B | 1.282 / 1.282 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_c | D-S | 1.114 / 1.114 | 2.4 V, mos_ss, 27 C, 5.25pF PU>pattern |  |
| MD4R_c | D-B | 1.114 / 1.114 | 2.4 V, mos_ss, 27 C, 5.25pF PU>pattern |  |
| MD4R_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MD1P_c | G-D | 1.250 / 1.250 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MD1P_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10000ns |  |
| MD1P_c | D-S | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_c | D-B | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | G-D | 1.201 / 1.201 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern |  |
| MD1N_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | D-S | 1.240 / 1.240 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_c | D-B | 1.240 / 1.240 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_c | G-S | 1.254 / 1.254 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_c | G-D | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_c | G-B | 1.254 / 1.254 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_c | D-S | 1.069 / 1.069 | 2.4 V, mos_ss, 27 C, 5.25pF Z1>pattern |  |
| MD1R_c | D-B | 1.069 / 1.069 | 2.4 V, mos_ss, 27 C, 5.25pF Z1>pattern |  |
| MD1R_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |

### Junction forward bias, largest over every run (limit 0.30 V)

| device or well | junction | worst forward bias, bench / independent (V) | where | |
|---|---|---|---|---|
| MBN_a | DB | 0.048 / 0.048 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | DB | 0.049 / 0.049 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MBN_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | DB | 0.049 / 0.049 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_a | DB | 0.289 / 0.289 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_b | DB | 0.273 / 0.273 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_c | DB | 0.282 / 0.282 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | DB | 0.052 / 0.052 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | DB | 0.058 / 0.058 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | DB | 0.054 / 0.054 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_a | DB | 0.109 / 0.109 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_b | DB | 0.102 / 0.102 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_c | DB | 0.101 / 0.101 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_a | DB | 0.028 / 0.028 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MD1R_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_b | DB | 0.044 / 0.044 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MD1R_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_c | DB | 0.037 / 0.037 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MD1R_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | DB | 0.068 / 0.068 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern |  |
| MD4N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | DB | 0.066 / 0.066 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern |  |
| MD4N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | DB | 0.067 / 0.067 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern |  |
| MD4N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | DB | 0.082 / 0.082 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | DB | 0.083 / 0.083 | 1.2 V, mos_ss, 125 C, 5.25pF PD>PD1 |  |
| MD4P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | DB | 0.082 / 0.082 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_a | DB | 0.025 / 0.025 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>PD1 |  |
| MD4R_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_b | DB | 0.009 / 0.009 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>PD |  |
| MD4R_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_c | DB | 0.016 / 0.016 | 2.4 V, mos_ss, 27 C, 5.25pF PD1>PD |  |
| MD4R_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T1 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T1 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFN_T2 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T2 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFN_T3 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T3 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFN_T4 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T4 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFP_T1 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T1 | SB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MFP_T2 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T2 | SB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MFP_T3 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T3 | SB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MFP_T4 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T4 | SB | 0.142 / 0.142 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MHN_T1 | DB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_T1 | SB | 0.263 / 0.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MHP_T1 | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_T1 | SB | 0.346 / 0.346 | 1.2 V, mos_ss, -40 C, Z0>PU | unmet list |
| MLN_T1 | DB | 0.263 / 0.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MLN_T1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_T1 | DB | 0.346 / 0.346 | 1.2 V, mos_ss, -40 C, Z0>PU | unmet list |
| MLP_T1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_a | DB | 0.048 / 0.048 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_b | DB | 0.049 / 0.049 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_c | DB | 0.049 / 0.049 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_a | DB | 0.167 / 0.167 | 1.2 V, mos_sf, 125 C, PU>Z0 |  |
| MN2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_b | DB | 0.160 / 0.160 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_c | DB | 0.165 / 0.165 | 1.2 V, mos_ff, 125 C, PU1>PD1 |  |
| MN2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_a | DB | 0.251 / 0.251 | 2.4 V, mos_tt, 125 C, Z1>Z0 |  |
| MN3_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_b | DB | 0.303 / 0.303 | 2.4 V, mos_sf, 125 C, Z1>PD1 | unmet list |
| MN3_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_c | DB | 0.302 / 0.302 | 2.4 V, mos_sf, 125 C, Z1>PD1 | unmet list |
| MN3_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_a | DB | 0.289 / 0.289 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_b | DB | 0.273 / 0.273 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_c | DB | 0.282 / 0.282 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_a | DB | 0.202 / 0.202 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP2_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_b | DB | 0.199 / 0.199 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP2_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_c | DB | 0.202 / 0.202 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP2_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_a | DB | 0.258 / 0.258 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MP3_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_b | DB | 0.270 / 0.270 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MP3_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_c | DB | 0.265 / 0.265 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MP3_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T1 | DB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MRN2_T1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T2 | DB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MRN2_T2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T3 | DB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MRN2_T3 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T4 | DB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MRN2_T4 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T1 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T2 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T3 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T3 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T4 | DB | 0.632 / 0.632 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T4 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T1 | DB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T2 | DB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T3 | DB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T3 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T4 | DB | 0.142 / 0.142 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T4 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T1 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T2 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T3 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T3 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T4 | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T4 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| NWell GN3 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_ff, 27 C, power-up VDD first 10000ns |  |
| NWell IOVDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| NWell NP1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_sf, 125 C, power-up VDD first 10000ns |  |
| NWell NP1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, power-up VDD first 10000ns |  |
| NWell NP1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_sf, 27 C, power-up VDD first 10000ns |  |
| NWell NP2_a | SUB-NW | 0.016 / 0.016 | 1.2 V, mos_sf, 125 C, 5.25pF PU>pattern |  |
| NWell NP2_b | SUB-NW | 0.014 / 0.014 | 1.2 V, mos_sf, 125 C, 5.25pF PU>pattern |  |
| NWell NP2_c | SUB-NW | 0.015 / 0.015 | 1.2 V, mos_sf, 125 C, 5.25pF PU>pattern |  |
| NWell NRP_T1 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell NRP_T2 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell NRP_T3 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell NRP_T4 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell VDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| NWell X4_a | SUB-NW | 0.059 / 0.059 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| NWell X4_b | SUB-NW | 0.043 / 0.043 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| NWell X4_c | SUB-NW | 0.049 / 0.049 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| isolbox GP3 | PW-NW | 0.096 / 0.096 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| isolbox GP3 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_a | PW-NW | 0.414 / 0.414 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_b | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_c | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN2_a | PW-NW | 0.414 / 0.414 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN2_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN2_b | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN2_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN2_c | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN2_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NR_T1 | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NR_T1 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NR_T2 | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NR_T2 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NR_T3 | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NR_T3 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NR_T4 | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NR_T4 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox VG2 | PW-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox VG2 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_a | PW-NW | 0.042 / 0.042 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| isolbox X1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_b | PW-NW | 0.040 / 0.040 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| isolbox X1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_c | PW-NW | 0.040 / 0.040 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| isolbox X1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |

## The stage at the stated load: codes, reference pad, spread, data rate (post-layout)

PAD load 5.25 pF (load.stated 5 pF and the pad's own 0.25 pF), 27 C. Each corner's code as the detectors give it (Table I, frast/assemblies/pvt/table1.toml; 2×VDD output buffer paper, Section II-C: slow all three paths, typical a and b, fast a alone), the pull-down side by NS/NF, the pull-up side by PS/PF; 'all' is every path on (the uncompensated stage). Delay from the 50 % point of the input that turns the paths on; slew 10-90 %; IOVDD peak current and energy over the edge and its hold (bench / independent .meas deck).

| VDDIO | corner | code N / P | fall delay (ps) | fall slew (ps) | rise delay (ps) | rise slew (ps) | rise IOVDD peak (mA) | rise IOVDD energy (pJ) | all: fall slew (ps) | all: rise slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2.4 V | mos_tt | typical / typical | 876.5 / 876.5 | 774.9 / 774.9 | 895.2 / 895.2 | 1190.5 / 1190.5 | 10.792 / 10.792 | 35.8676 / 35.8633 | 650.4 / 650.4 | 979.8 / 979.8 |
| 2.4 V | mos_ss | slow / slow | 942.5 / 942.5 | 753.7 / 753.7 | 972.6 / 972.6 | 1214.2 / 1214.2 | 10.238 / 10.238 | 35.6534 / 35.6482 | 753.7 / 753.7 | 1214.2 / 1214.2 |
| 2.4 V | mos_ff | fast / fast | 783.8 / 783.8 | 760.4 / 760.4 | 769.6 / 769.6 | 1041.3 / 1041.3 | 12.616 / 12.616 | 36.1577 / 36.1545 | 574.1 / 574.1 | 765.2 / 765.2 |
| 2.4 V | mos_sf | slow / fast | 804.4 / 804.4 | 694.3 / 694.3 | 894.1 / 894.1 | 1168.7 / 1168.7 | 11.060 / 11.060 | 35.8226 / 35.8184 | 693.8 / 693.8 | 860.4 / 860.4 |
| 2.4 V | mos_fs | fast / slow | 913.8 / 913.8 | 809.2 / 809.2 | 841.2 / 841.2 | 1099.8 / 1099.9 | 11.537 / 11.537 | 35.9849 / 35.9800 | 617.0 / 617.0 | 1099.7 / 1099.7 |
| 1.2 V | mos_tt | typical / typical | 752.2 / 752.2 | 689.9 / 689.9 | 756.2 / 756.2 | 1065.5 / 1065.5 | 7.442 / 7.442 | 9.7978 / 9.7956 | 584.8 / 584.8 | 889.3 / 889.3 |
| 1.2 V | mos_ss | slow / slow | 815.9 / 815.9 | 666.1 / 666.1 | 858.8 / 858.8 | 1117.1 / 1117.1 | 6.811 / 6.811 | 9.7407 / 9.7381 | 666.1 / 666.1 | 1117.1 / 1117.1 |
| 1.2 V | mos_ff | fast / fast | 668.5 / 668.5 | 684.0 / 684.0 | 643.5 / 643.5 | 932.4 / 932.4 | 8.682 / 8.682 | 9.8988 / 9.8972 | 522.9 / 522.9 | 699.2 / 699.2 |
| 1.2 V | mos_sf | slow / fast | 691.7 / 691.7 | 608.4 / 608.4 | 755.6 / 755.6 | 1057.1 / 1057.1 | 7.582 / 7.582 | 9.7861 / 9.7840 | 607.7 / 607.7 | 794.2 / 794.2 |
| 1.2 V | mos_fs | fast / slow | 786.0 / 786.0 | 733.2 / 733.2 | 716.9 / 716.9 | 977.0 / 977.0 | 7.911 / 7.911 | 9.8476 / 9.8452 | 565.4 / 565.4 | 976.9 / 976.9 |

The kit's sg13g2_IOPadTriOut16mA (typ_1p2V_3p3V_25C Liberty, its data arc at 5 pF, frast/kitpad.py): rise delay 2087 ps, slew 1367 ps; fall delay 1834 ps, slew 1281 ps (at 3.3 V, 16 mA).

Slew spread over the five corners (slowest less fastest), with each corner's code and with every path on; the gates: the typical corner's slew with its code within half a bit of the spec's data rate and within the reference pad's, the compensated spread no larger than the uncompensated.

| figure | value | limit | |
|---|---|---|---|
| `floorplan outside the slot` | 1431.42 um2 | 0 um2 | UNMET |
| `floorplan under rails` | 2022.31 um2 | 0 um2 | UNMET |
| `slew PDcode>PUcode 1.2V mos_tt 27C 5.25pF` | 1065.5 ps | 1250 ps | met |
| `slew PDcode>PUcode 2.4V mos_tt 27C 5.25pF` | 1190.5 ps | 1250 ps | met |
| `slew PUcode>PDcode 1.2V mos_tt 27C 5.25pF` | 689.9 ps | 1250 ps | met |
| `slew PUcode>PDcode 2.4V mos_tt 27C 5.25pF` | 774.9 ps | 1250 ps | met |
| `spread slew fall 1.2V 5.25pF compensated` | 124.8 ps (independent: 124.8 ps) | 143.2 ps | met |
| `spread slew fall 2.4V 5.25pF compensated` | 114.9 ps (independent: 114.9 ps) | 179.5 ps | met |
| `spread slew rise 1.2V 5.25pF compensated` | 184.7 ps (independent: 184.7 ps) | 417.8 ps | met |
| `spread slew rise 2.4V 5.25pF compensated` | 172.9 ps (independent: 172.9 ps) | 449 ps | met |
| `spread slew rise 2.4V 5.25pF uncompensated` | 449.0 ps | - | |
| `spread slew fall 2.4V 5.25pF uncompensated` | 179.5 ps | - | |
| `spread slew rise 1.2V 5.25pF uncompensated` | 417.8 ps | - | |
| `spread slew fall 1.2V 5.25pF uncompensated` | 143.2 ps | - | |

Highest data rate (bit/s at which PAD goes 10 % to 90 % within half a bit: one over twice the slower edge's slew), at the stated load:

| VDDIO | corner | with the code (Mbit/s) | every path on (Mbit/s) |
|---|---|---|---|
| 2.4 V | mos_tt | 420 | 510 |
| 2.4 V | mos_ss | 412 | 412 |
| 1.2 V | mos_tt | 469 | 562 |
| 1.2 V | mos_ss | 448 | 448 |

### Floor plan in the pad slot

Area: 113.76 x 42.40 um = 4823 um2, against the pad slot's 80 x 180 um = 14400 um2 (33.5 %); placed at x -16.88, y 5 um (`slot_place`): frast_drvstage at (-16.88, 5.0) spans x -16.88-96.88, y 5.00-47.40: the slot is 80 x 180 um. The ring's rails (sg13g2_IOPadTriOut16mA's LEF, full-width pins) cross the slot on Metal3 to TopMetal2; a pad's own devices and wiring belong in FEOL, Metal1 and Metal2 under them. The stage's own area on each rail layer under a rail of that layer:

| layer | area under the rails (um2) |
|---|---|
| Metal3 | 301.21 |
| Metal4 | 123.60 |
| Metal5 | 891.42 |
| TopMetal1 | 706.07 |
| TopMetal2 | 0.00 |

## Reported, not gated: the other power-up order, the supply tolerances

The pad requires VDD up first (supply.power_up_first); the runs in that order count with the held-state bench above. Below, per scenario, the largest terminal pair and the largest junction forward bias of any device (bench / independent).

| figure | device, pair | bench / independent (V) | where |
|---|---|---|---|
| `reported VDDIO 2.16 V, VDD 1.08 V: worst forward` | MFN_T4 DB | 0.602 / 0.602 | mos_ss, -40 C, PU1>PD |
| `reported VDDIO 2.16 V, VDD 1.08 V: worst pair` | MD4R_b GS | 1.165 / 1.165 | mos_ss, -40 C, PD>PU |
| `reported VDDIO 2.16 V, VDD 1.32 V: worst forward` | MFN_T4 DB | 0.659 / 0.659 | mos_ss, -40 C, PU1>PD |
| `reported VDDIO 2.16 V, VDD 1.32 V: worst pair` | MD4R_b GS | 1.398 / 1.398 | mos_ss, -40 C, PD>PU |
| `reported VDDIO 2.64 V, VDD 1.08 V: worst forward` | MFN_T4 DB | 0.598 / 0.598 | mos_ss, -40 C, PU1>PD |
| `reported VDDIO 2.64 V, VDD 1.08 V: worst pair` | MHN_T1 GS | 1.614 / 1.614 | mos_ss, -40 C, PU>PD |
| `reported VDDIO 2.64 V, VDD 1.32 V: worst forward` | MFN_T4 DB | 0.657 / 0.657 | mos_ss, -40 C, Z1>PD |
| `reported VDDIO 2.64 V, VDD 1.32 V: worst pair` | MD4R_b GS | 1.398 / 1.398 | mos_ss, -40 C, PD>PU |
| `reported power-up VDDIO first: worst forward` | MRN2_T1 DB | 0.873 / 0.873 | mos_ss, -40 C, power-up VDDIO first 10ns |
| `reported power-up VDDIO first: worst pair` | MD1P_b GD | 2.400 / 2.400 | mos_ss, -40 C, power-up VDDIO first 10ns |

## Cost against the stage it replaces

Baseline: `baseline_2high.json`: the first frast_drvslice, one two-high path (8 um of gate), post-layout, 100 fF; its stage would be three of them

| figure | baseline | this stage | ratio |
|---|---|---|---|
| area (um2) | 42.4 | 4823.4 | 113.87 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 346.1 | 0.56 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 210.9 | 0.20 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 5.9394 | 9.46 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 419.9 | 0.54 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 246.7 | 0.19 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 5.5868 | 8.93 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 334.9 | 0.91 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 288.4 | 0.42 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 2.3157 | 13.97 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 414.1 | 0.90 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 341.3 | 0.41 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 2.1766 | 13.20 |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 481.7 | 1.52 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 202.2 | 0.40 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 1.8978 | - |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 560.7 | 1.48 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 223.1 | 0.38 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 1.8002 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 453.0 | 2.44 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 227.3 | 0.74 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.7284 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 529.0 | 2.41 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 246.7 | 0.70 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.6982 | - |
| delay PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 313.6 | 0.50 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 157.7 | 0.15 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 6.183 | 9.85 |
| delay PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 381.2 | 0.49 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 184.3 | 0.14 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 5.823 | 9.30 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 306.9 | 0.83 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 204.8 | 0.30 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 2.449 | 14.77 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 379.0 | 0.82 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 242.3 | 0.29 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 2.305 | 13.98 |
| delay PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 454.3 | 1.44 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 163.2 | 0.33 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 2.0076 | - |
| delay PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 530.6 | 1.40 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 180.0 | 0.30 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 1.9091 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 431.9 | 2.33 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 173.8 | 0.57 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.7842 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 505.8 | 2.30 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 184.7 | 0.52 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.7538 | - |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 616.1 | 341.9 | 0.55 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 1046.4 | 212.2 | 0.20 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (pJ) | 0.6237 | 5.8608 | 9.40 |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 768.7 | 414.6 | 0.54 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 1300.3 | 248.0 | 0.19 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (pJ) | 0.6219 | 5.5072 | 8.86 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 361.7 | 328.5 | 0.91 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 690.3 | 289.8 | 0.42 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (pJ) | 0.1638 | 2.2611 | 13.80 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 450.2 | 406.0 | 0.90 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 840.9 | 342.9 | 0.41 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (pJ) | 0.163 | 2.1227 | 13.02 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 313.2 | 476.7 | 1.52 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 499.6 | 206.9 | 0.41 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (pJ) | 0.0026 | 1.6076 | 618.31 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 374.4 | 554.7 | 1.48 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 593.1 | 228.4 | 0.39 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (pJ) | 0.0026 | 1.5157 | 582.96 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 182.0 | 446.1 | 2.45 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 306.7 | 234.6 | 0.76 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (pJ) | 0.0012 | 0.5832 | 486.00 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 216.0 | 521.0 | 2.41 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 353.7 | 255.1 | 0.72 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (pJ) | 0.0012 | 0.5555 | 462.92 |
| IOVDD leakage in PU1 (baseline PU), 2.4 V mos_tt (nA) | 0.1139 | 10750.4486 | - |
| IOVDD leakage in PU1 (baseline PU), 2.4 V mos_ss (nA) | 0.0227 | 8067.8352 | - |
| IOVDD leakage in PU1 (baseline PU), 1.2 V mos_tt (nA) | 0.1096 | 6835.6779 | - |
| IOVDD leakage in PU1 (baseline PU), 1.2 V mos_ss (nA) | 0.022 | 5754.473 | - |
| IOVDD leakage in PD1 (baseline PD), 2.4 V mos_tt (nA) | 0.0908 | 1731.5364 | - |
| IOVDD leakage in PD1 (baseline PD), 2.4 V mos_ss (nA) | 0.0056 | 1451.5602 | - |
| IOVDD leakage in PD1 (baseline PD), 1.2 V mos_tt (nA) | 0.0867 | 1729.5831 | - |
| IOVDD leakage in PD1 (baseline PD), 1.2 V mos_ss (nA) | 0.0052 | 1449.6736 | - |
| IOVDD leakage in Z0 (baseline Z0), 2.4 V mos_tt (nA) | 0.0908 | 1731.5359 | - |
| IOVDD leakage in Z0 (baseline Z0), 2.4 V mos_ss (nA) | 0.0055 | 1451.5599 | - |
| IOVDD leakage in Z0 (baseline Z0), 1.2 V mos_tt (nA) | 0.0867 | 1729.5827 | - |
| IOVDD leakage in Z0 (baseline Z0), 1.2 V mos_ss (nA) | 0.0052 | 1449.6731 | - |
| IOVDD leakage in Z1 (baseline Z1), 2.4 V mos_tt (nA) | -0.0 | 3.5135 | - |
| IOVDD leakage in Z1 (baseline Z1), 2.4 V mos_ss (nA) | -0.0 | 2.1688 | - |
| IOVDD leakage in Z1 (baseline Z1), 1.2 V mos_tt (nA) | -0.0 | 2.4864 | - |
| IOVDD leakage in Z1 (baseline Z1), 1.2 V mos_ss (nA) | -0.0 | 1.5502 | - |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- only contact of a IN4_a gate finger removed (LVS): caught
- IN1_a and IN4_a swapped (LVS): caught
- inner-node labels NN1_a and NP1_b swapped (LVS names): caught
- inner node NP2_a cut (LVS): caught
- a stacked cascode's gate cut from V09 (LVS): caught
- isolated p-well NN2_b: its only tap removed (LVS): caught
- LEF pin IN1_a moved off its shape (LEF check): caught
- NWell X4_c widened to the right edge (array LVS): caught
- PAD given DIRECTION INPUT, LEF re-committed (LEF attributes): caught
- UNMET.md row for a met figure, a DRC rule (unmet check): caught
- control: cell file copied, widths unchanged, agrees with the committed figures: FAILS
- a worst case re-measured at another corner (re-measure): caught
- the stack's devices outside isolated wells 20 % narrower in layout and schematic (committed figures): caught
- stress limit raised in the cell file, a stress miss left unlisted (unmet check): caught
- UNMET.md row's measured value edited (unmet check): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 6.3 |
| signoff_gds | 6.3 |
| unique | 6.7 |
| flat_schematic | 0.4 |
| array | 6.8 |
| lvs | 14.2 |
| lvs_array | 24.4 |
| lef | 1.5 |
| drc | 73.6 |
| derivation | 27.2 |
| drc_array | 87.5 |
| pex | 191.4 |
| sims | 447.7 |
| codes | 554.2 |
| power_up | 639.5 |
| tolerance | 811.4 |
| held | 999.4 |
| stress | 1000.1 |
| figures | 0.3 |
| unmet | 1000.8 |
| damages | 1006.4 |
| order | 1045.7 |
| remeasure | 1096.7 |
