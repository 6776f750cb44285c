# frast_drvstage

frast_drvstage: the driving stage: its three weighted paths and the frast_casbias trackers they share.

- Area: 113.76 x 42.40 um = 4823.4 um2 (prBoundary).
- Devices (hand-written schematic): MHN_T1 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T1 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T1); MRN_T1 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T1, B NR_T1); MRN2_T1 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T1, B NR_T1); MHP_T1 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T1 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T1); MRP_T1 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T1, B NRP_T1); MRP2_T1 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T1, B NRP_T1); MLN_T1 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T1 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MHN_T2 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T2 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T2); MRN_T2 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T2, B NR_T2); MRN2_T2 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T2, B NR_T2); MHP_T2 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T2 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T2); MRP_T2 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T2, B NRP_T2); MRP2_T2 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T2, B NRP_T2); MLN_T2 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T2 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MHN_T3 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T3 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T3); MRN_T3 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T3, B NR_T3); MRN2_T3 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T3, B NR_T3); MHP_T3 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T3 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T3); MRP_T3 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T3, B NRP_T3); MRP2_T3 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T3, B NRP_T3); MLN_T3 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T3 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MHN_T4 sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T4 sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T4); MRN_T4 sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T4, B NR_T4); MRN2_T4 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T4, B NR_T4); MHP_T4 sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T4 sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T4); MRP_T4 sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T4, B NRP_T4); MRP2_T4 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T4, B NRP_T4); MLN_T4 sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T4 sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MP1_a sg13_lv_pmos w=102u l=0.13u ng=34 (D NP1_a, G VG1_a, S IOVDD, B IOVDD); MP2_a sg13_lv_pmos w=102u l=0.13u ng=34 (D NP2_a, G VG2, S NP1_a, B NP1_a); MP3_a sg13_lv_pmos w=204u l=0.13u ng=34 (D PAD, G GP3, S NP2_a, B NP2_a); MN3_a sg13_lv_nmos w=102u l=0.13u ng=34 (D PAD, G GN3, S NN2_a, B NN2_a); MN2_a sg13_lv_nmos w=68u l=0.13u ng=34 (D NN2_a, G V09, S NN1_a, B NN1_a); MN1_a sg13_lv_nmos w=68u l=0.13u ng=34 (D NN1_a, G VG4_a, S IOVSS, B IOVSS); MBN_a sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_a, G V09, S IOVSS, B IOVSS); MBP_a sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_a, G VG2, S IOVDD, B IOVDD); MD4N_a sg13_lv_nmos w=8.5u l=0.13u ng=17 (D VG4_a, G IN4_a, S IOVSS, B IOVSS); MD4P_a sg13_lv_pmos w=8.5u l=0.13u ng=17 (D X4_a, G IN4_a, S VDD, B VDD); MD4R_a sg13_lv_pmos w=5.1u l=0.3u ng=17 (D VG4_a, G IOVSS, S X4_a, B X4_a); MD1P_a sg13_lv_pmos w=17u l=0.13u ng=17 (D VG1_a, G IN1_a, S IOVDD, B IOVDD); MD1N_a sg13_lv_nmos w=8.5u l=0.13u ng=17 (D X1_a, G IN1_a, S VG2, B VG2); MD1R_a sg13_lv_nmos w=5.1u l=0.3u ng=17 (D VG1_a, G IOVDD, S X1_a, B X1_a); MP1_b sg13_lv_pmos w=12u l=0.13u ng=4 (D NP1_b, G VG1_b, S IOVDD, B IOVDD); MP2_b sg13_lv_pmos w=12u l=0.13u ng=4 (D NP2_b, G VG2, S NP1_b, B NP1_b); MP3_b sg13_lv_pmos w=24u l=0.13u ng=4 (D PAD, G GP3, S NP2_b, B NP2_b); MN3_b sg13_lv_nmos w=12u l=0.13u ng=4 (D PAD, G GN3, S NN2_b, B NN2_b); MN2_b sg13_lv_nmos w=8u l=0.13u ng=4 (D NN2_b, G V09, S NN1_b, B NN1_b); MN1_b sg13_lv_nmos w=8u l=0.13u ng=4 (D NN1_b, G VG4_b, S IOVSS, B IOVSS); MBN_b sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_b, G V09, S IOVSS, B IOVSS); MBP_b sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_b, G VG2, S IOVDD, B IOVDD); MD4N_b sg13_lv_nmos w=1u l=0.13u ng=2 (D VG4_b, G IN4_b, S IOVSS, B IOVSS); MD4P_b sg13_lv_pmos w=1u l=0.13u ng=2 (D X4_b, G IN4_b, S VDD, B VDD); MD4R_b sg13_lv_pmos w=0.6u l=0.3u ng=2 (D VG4_b, G IOVSS, S X4_b, B X4_b); MD1P_b sg13_lv_pmos w=2u l=0.13u ng=2 (D VG1_b, G IN1_b, S IOVDD, B IOVDD); MD1N_b sg13_lv_nmos w=1u l=0.13u ng=2 (D X1_b, G IN1_b, S VG2, B VG2); MD1R_b sg13_lv_nmos w=0.6u l=0.3u ng=2 (D VG1_b, G IOVDD, S X1_b, B X1_b); MP1_c sg13_lv_pmos w=24u l=0.13u ng=8 (D NP1_c, G VG1_c, S IOVDD, B IOVDD); MP2_c sg13_lv_pmos w=24u l=0.13u ng=8 (D NP2_c, G VG2, S NP1_c, B NP1_c); MP3_c sg13_lv_pmos w=48u l=0.13u ng=8 (D PAD, G GP3, S NP2_c, B NP2_c); MN3_c sg13_lv_nmos w=24u l=0.13u ng=8 (D PAD, G GN3, S NN2_c, B NN2_c); MN2_c sg13_lv_nmos w=16u l=0.13u ng=8 (D NN2_c, G V09, S NN1_c, B NN1_c); MN1_c sg13_lv_nmos w=16u l=0.13u ng=8 (D NN1_c, G VG4_c, S IOVSS, B IOVSS); MBN_c sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_c, G V09, S IOVSS, B IOVSS); MBP_c sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_c, G VG2, S IOVDD, B IOVDD); MD4N_c sg13_lv_nmos w=2u l=0.13u ng=4 (D VG4_c, G IN4_c, S IOVSS, B IOVSS); MD4P_c sg13_lv_pmos w=2u l=0.13u ng=4 (D X4_c, G IN4_c, S VDD, B VDD); MD4R_c sg13_lv_pmos w=1.2u l=0.3u ng=4 (D VG4_c, G IOVSS, S X4_c, B X4_c); MD1P_c sg13_lv_pmos w=4u l=0.13u ng=4 (D VG1_c, G IN1_c, S IOVDD, B IOVDD); MD1N_c sg13_lv_nmos w=2u l=0.13u ng=4 (D X1_c, G IN1_c, S VG2, B VG2); MD1R_c sg13_lv_nmos w=1.2u l=0.3u ng=4 (D VG1_c, G IOVDD, S X1_c, B X1_c)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells
- Committed figures (figures.json): DIFFER from the regenerated ones.

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. Loads: PAD 100 fF.

| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |
|---|---|---|---|---|
| 2.4 V | mos_tt | 15 (4) | follows the model | 15 levels, largest difference 0.004 mV, agrees |
| 2.4 V | mos_ss | 15 (4) | follows the model | 15 levels, largest difference 0.005 mV, agrees |
| 1.2 V | mos_tt | 15 (4) | follows the model | 15 levels, largest difference 0.005 mV, agrees |
| 1.2 V | mos_ss | 15 (4) | follows the model | 15 levels, largest difference 0.005 mV, agrees |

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

3240 runs: 78 edges (every ordered pair of the held states PU, PD, PU1, PD1, Z0, Z1) at 30 points (2 VDDIO modes x 5 corners x 3 temperatures), each at a PAD load of 0.1 pF and 5.25 pF. Each starts from the operating point of its held state, holds it 100 steps, changes inputs break-before-make 50 steps apart and holds the new state 600 steps (step 10 ps). In a Z state an outside driver (50 ohm) holds PAD.

### Edges the stage drives, at 27 C (bench / independent .meas deck)

Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from IOVDD from the edge's first input change to the end of its hold.

| edge | PAD load (pF) | VDDIO | corner | delay (ps) | slew 10-90 % (ps) | IOVDD energy per edge (pJ) |
|---|---|---|---|---|---|---|
| PD1>PU (rise) | 0.1 | 2.4 V | mos_ss | 380.2 / 380.2 | 184.4 / 184.4 | 5.8010 / 5.8010 |
| PD1>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 420.1 / 420.1 | 246.8 / 246.8 | 5.5873 / 5.5873 |
| PD>PU (rise) | 0.1 | 2.4 V | mos_ss | 381.4 / 381.4 | 184.1 / 184.1 | 5.8238 / 5.8238 |
| PD>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 421.7 / 421.7 | 246.3 / 246.3 | 5.6108 / 5.6108 |
| PU1>PD (fall) | 0.1 | 2.4 V | mos_ss | 529.4 / 529.4 | 181.4 / 181.4 | 1.8000 / 1.7988 |
| PU1>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 560.9 / 561.0 | 222.9 / 222.9 | 1.8000 / 1.8000 |
| PU>PD (fall) | 0.1 | 2.4 V | mos_ss | 530.9 / 530.9 | 180.0 / 180.0 | 1.9090 / 1.9090 |
| PU>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 562.8 / 562.8 | 221.4 / 221.4 | 1.9090 / 1.9090 |
| Z0>PU (rise) | 0.1 | 2.4 V | mos_ss | 376.1 / 376.1 | 185.8 / 185.8 | 5.7231 / 5.7231 |
| Z0>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 414.8 / 414.8 | 248.0 / 248.0 | 5.5076 / 5.5076 |
| Z1>PD (fall) | 0.1 | 2.4 V | mos_ss | 524.4 / 524.4 | 186.2 / 186.2 | 1.5158 / 1.5158 |
| Z1>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 555.0 / 555.0 | 228.3 / 228.3 | 1.5158 / 1.5158 |
| PD1>PU (rise) | 0.1 | 2.4 V | mos_tt | 312.9 / 312.9 | 157.6 / 157.6 | 6.1609 / 6.1609 |
| PD1>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 346.3 / 346.3 | 210.8 / 210.8 | 5.9397 / 5.9397 |
| PD>PU (rise) | 0.1 | 2.4 V | mos_tt | 313.9 / 313.9 | 157.3 / 157.3 | 6.1833 / 6.1833 |
| PD>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 347.6 / 347.6 | 210.5 / 210.5 | 5.9627 / 5.9627 |
| PU1>PD (fall) | 0.1 | 2.4 V | mos_tt | 453.3 / 453.3 | 164.0 / 164.0 | 1.8975 / 1.8975 |
| PU1>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 481.9 / 481.9 | 201.9 / 201.9 | 1.8976 / 1.8976 |
| PU>PD (fall) | 0.1 | 2.4 V | mos_tt | 454.5 / 454.5 | 163.0 / 163.0 | 2.0074 / 2.0074 |
| PU>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 483.4 / 483.4 | 201.0 / 201.0 | 2.0074 / 2.0074 |
| Z0>PU (rise) | 0.1 | 2.4 V | mos_tt | 309.6 / 309.6 | 158.8 / 158.8 | 6.0841 / 6.0841 |
| Z0>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 342.1 / 342.1 | 211.9 / 211.9 | 5.8609 / 5.8609 |
| Z1>PD (fall) | 0.1 | 2.4 V | mos_tt | 449.1 / 449.1 | 168.3 / 168.3 | 1.6076 / 1.6076 |
| Z1>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 476.9 / 476.9 | 206.9 / 206.9 | 1.6076 / 1.6076 |
| PD1>PU (rise) | 0.1 | 1.2 V | mos_ss | 377.3 / 377.3 | 242.7 / 242.7 | 2.2885 / 2.2885 |
| PD1>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 414.3 / 414.3 | 341.4 / 341.4 | 2.1767 / 2.1767 |
| PD>PU (rise) | 0.1 | 1.2 V | mos_ss | 379.3 / 379.3 | 242.3 / 242.3 | 2.3051 / 2.3051 |
| PD>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 416.8 / 416.8 | 341.0 / 341.0 | 2.1933 / 2.1934 |
| PU1>PD (fall) | 0.1 | 1.2 V | mos_ss | 504.2 / 504.2 | 187.0 / 187.0 | 0.6990 / 0.6991 |
| PU1>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 529.5 / 529.5 | 246.8 / 246.8 | 0.6981 / 0.6981 |
| PU>PD (fall) | 0.1 | 1.2 V | mos_ss | 506.3 / 506.3 | 184.9 / 184.9 | 0.7537 / 0.7537 |
| PU>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 531.9 / 531.9 | 244.9 / 244.9 | 0.7528 / 0.7528 |
| Z0>PU (rise) | 0.1 | 1.2 V | mos_ss | 371.0 / 371.0 | 244.7 / 244.7 | 2.2349 / 2.2349 |
| Z0>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 406.2 / 406.2 | 343.0 / 343.0 | 2.1228 / 2.1228 |
| Z1>PD (fall) | 0.1 | 1.2 V | mos_ss | 497.5 / 497.5 | 194.7 / 194.7 | 0.5565 / 0.5565 |
| Z1>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 521.5 / 521.5 | 255.3 / 255.3 | 0.5556 / 0.5556 |
| PD1>PU (rise) | 0.1 | 1.2 V | mos_tt | 305.7 / 305.7 | 205.2 / 205.2 | 2.4322 / 2.4322 |
| PD1>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 335.2 / 335.2 | 288.3 / 288.3 | 2.3158 / 2.3158 |
| PD>PU (rise) | 0.1 | 1.2 V | mos_tt | 307.2 / 307.2 | 204.8 / 204.8 | 2.4491 / 2.4491 |
| PD>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 337.1 / 337.1 | 287.9 / 287.9 | 2.3327 / 2.3327 |
| PU1>PD (fall) | 0.1 | 1.2 V | mos_tt | 430.5 / 430.5 | 175.7 / 175.7 | 0.7291 / 0.7291 |
| PU1>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 453.4 / 453.4 | 227.4 / 227.4 | 0.7283 / 0.7283 |
| PU>PD (fall) | 0.1 | 1.2 V | mos_tt | 432.3 / 432.3 | 173.9 / 173.9 | 0.7841 / 0.7841 |
| PU>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 455.5 / 455.5 | 225.4 / 225.4 | 0.7833 / 0.7833 |
| Z0>PU (rise) | 0.1 | 1.2 V | mos_tt | 300.6 / 300.6 | 207.1 / 207.1 | 2.3775 / 2.3775 |
| Z0>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 328.8 / 328.8 | 289.9 / 289.9 | 2.2611 / 2.2611 |
| Z1>PD (fall) | 0.1 | 1.2 V | mos_tt | 424.8 / 424.8 | 182.5 / 182.5 | 0.5840 / 0.5840 |
| Z1>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 446.5 / 446.5 | 234.7 / 234.7 | 0.5833 / 0.5833 |
| PD1>PU (rise) | 5.25 | 2.4 V | mos_ss | 971.3 / 971.3 | 1214.8 / 1214.8 | 35.6137 / 35.6137 |
| PD1>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1211.7 / 1211.7 | 1651.8 / 1651.8 | 35.3987 / 35.3987 |
| PD>PU (rise) | 5.25 | 2.4 V | mos_ss | 972.9 / 972.9 | 1214.5 / 1214.5 | 35.6541 / 35.6541 |
| PD>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1213.8 / 1213.8 | 1651.5 / 1651.5 | 35.4392 / 35.4392 |
| PU1>PD (fall) | 5.25 | 2.4 V | mos_ss | 941.9 / 941.9 | 756.3 / 756.3 | 1.8109 / 1.8109 |
| PU1>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1086.9 / 1086.9 | 998.5 / 998.5 | 1.8113 / 1.8113 |
| PU>PD (fall) | 5.25 | 2.4 V | mos_ss | 943.3 / 943.3 | 755.5 / 755.5 | 1.9274 / 1.9274 |
| PU>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1088.5 / 1088.5 | 998.5 / 998.5 | 1.9277 / 1.9277 |
| Z0>PU (rise) | 5.25 | 2.4 V | mos_ss | 966.9 / 966.9 | 1215.2 / 1215.2 | 35.4945 / 35.4945 |
| Z0>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1205.6 / 1205.6 | 1652.3 / 1652.3 | 35.2789 / 35.2788 |
| Z1>PD (fall) | 5.25 | 2.4 V | mos_ss | 938.4 / 938.4 | 756.8 / 756.8 | 1.5169 / 1.5169 |
| Z1>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1082.3 / 1082.2 | 999.5 / 999.5 | 1.5173 / 1.5173 |
| PD1>PU (rise) | 5.25 | 2.4 V | mos_tt | 780.5 / 780.5 | 980.5 / 980.5 | 35.9939 / 35.9939 |
| PD1>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 971.1 / 971.1 | 1334.2 / 1334.2 | 35.7809 / 35.7809 |
| PD>PU (rise) | 5.25 | 2.4 V | mos_tt | 781.7 / 781.7 | 980.3 / 980.3 | 36.0352 / 36.0353 |
| PD>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 972.7 / 972.7 | 1333.7 / 1333.7 | 35.8225 / 35.8225 |
| PU1>PD (fall) | 5.25 | 2.4 V | mos_tt | 802.1 / 802.1 | 653.1 / 653.1 | 1.9109 / 1.9109 |
| PU1>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 925.1 / 925.1 | 860.4 / 860.4 | 1.9113 / 1.9113 |
| PU>PD (fall) | 5.25 | 2.4 V | mos_tt | 803.1 / 803.1 | 652.0 / 652.0 | 2.0299 / 2.0299 |
| PU>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 926.5 / 926.5 | 860.7 / 860.7 | 2.0304 / 2.0304 |
| Z0>PU (rise) | 5.25 | 2.4 V | mos_tt | 776.8 / 776.8 | 980.9 / 980.9 | 35.8705 / 35.8705 |
| Z0>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 966.1 / 966.1 | 1334.3 / 1334.3 | 35.6568 / 35.6568 |
| Z1>PD (fall) | 5.25 | 2.4 V | mos_tt | 799.0 / 799.0 | 653.1 / 653.1 | 1.6089 / 1.6089 |
| Z1>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 921.0 / 921.0 | 862.2 / 862.2 | 1.6094 / 1.6094 |
| PD1>PU (rise) | 5.25 | 1.2 V | mos_ss | 856.7 / 856.7 | 1117.5 / 1117.5 | 9.7202 / 9.7202 |
| PD1>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1036.7 / 1036.7 | 1481.7 / 1481.8 | 9.6065 / 9.6065 |
| PD>PU (rise) | 5.25 | 1.2 V | mos_ss | 859.0 / 859.0 | 1117.1 / 1117.1 | 9.7409 / 9.7409 |
| PD>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1039.7 / 1039.7 | 1481.3 / 1481.3 | 9.6271 / 9.6271 |
| PU1>PD (fall) | 5.25 | 1.2 V | mos_ss | 815.1 / 815.1 | 668.1 / 668.1 | 0.6948 / 0.6948 |
| PU1>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 917.6 / 917.6 | 866.7 / 866.7 | 0.6931 / 0.6931 |
| PU>PD (fall) | 5.25 | 1.2 V | mos_ss | 816.9 / 816.9 | 666.9 / 666.9 | 0.7530 / 0.7530 |
| PU>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 919.8 / 919.8 | 866.2 / 866.2 | 0.7513 / 0.7513 |
| Z0>PU (rise) | 5.25 | 1.2 V | mos_ss | 850.1 / 850.1 | 1117.5 / 1117.5 | 9.6601 / 9.6601 |
| Z0>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1028.0 / 1028.0 | 1482.3 / 1482.3 | 9.5464 / 9.5464 |
| Z1>PD (fall) | 5.25 | 1.2 V | mos_ss | 810.2 / 810.2 | 670.7 / 670.7 | 0.5480 / 0.5480 |
| Z1>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 911.2 / 911.2 | 869.9 / 869.9 | 0.5463 / 0.5463 |
| PD1>PU (rise) | 5.25 | 1.2 V | mos_tt | 672.6 / 672.6 | 889.6 / 889.6 | 9.8686 / 9.8686 |
| PD1>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 811.4 / 811.4 | 1186.0 / 1186.0 | 9.7505 / 9.7505 |
| PD>PU (rise) | 5.25 | 1.2 V | mos_tt | 674.5 / 674.5 | 889.6 / 889.6 | 9.8896 / 9.8896 |
| PD>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 813.7 / 813.7 | 1185.4 / 1185.4 | 9.7715 / 9.7715 |
| PU1>PD (fall) | 5.25 | 1.2 V | mos_tt | 698.3 / 698.3 | 586.8 / 586.8 | 0.7280 / 0.7280 |
| PU1>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 787.0 / 787.0 | 762.2 / 762.2 | 0.7263 / 0.7263 |
| PU>PD (fall) | 5.25 | 1.2 V | mos_tt | 699.8 / 699.8 | 585.8 / 585.8 | 0.7875 / 0.7875 |
| PU>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 788.9 / 788.9 | 761.7 / 761.7 | 0.7858 / 0.7858 |
| Z0>PU (rise) | 5.25 | 1.2 V | mos_tt | 667.5 / 667.5 | 890.1 / 890.1 | 9.8074 / 9.8074 |
| Z0>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 804.5 / 804.5 | 1185.6 / 1185.6 | 9.6893 / 9.6893 |
| Z1>PD (fall) | 5.25 | 1.2 V | mos_tt | 693.9 / 693.9 | 589.0 / 589.0 | 0.5774 / 0.5774 |
| Z1>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 781.4 / 781.4 | 764.4 / 764.4 | 0.5757 / 0.5757 |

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
| MHN_T1 | G-S | 1.261 / 1.261 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MHN_T1 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MHN_T1 | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MHN_T1 | D-S | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MHN_T1 | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_T1 | S-B | 0.967 / 0.967 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MFN_T1 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T1 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T1 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T1 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T1 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T1 | S-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T1 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T1 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T1 | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T1 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T1 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T1 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T1 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T1 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T1 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T1 | D-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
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
| MFN_T2 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T2 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T2 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T2 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T2 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T2 | S-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T2 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T2 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T2 | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T2 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T2 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T2 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T2 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T2 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T2 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T2 | D-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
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
| MFN_T3 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T3 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T3 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T3 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T3 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T3 | S-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T3 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T3 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T3 | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T3 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T3 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T3 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T3 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T3 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T3 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T3 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T3 | D-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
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
| MFN_T4 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T4 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T4 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T4 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MFN_T4 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T4 | S-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T4 | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T4 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T4 | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN_T4 | D-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T4 | D-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T4 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T4 | G-S | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T4 | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T4 | G-B | 0.768 / 0.768 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T4 | D-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MRN2_T4 | D-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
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
| MP1_a | G-S | 1.232 / 1.232 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MP1_a | G-D | 1.242 / 1.242 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern8 |  |
| MP1_a | G-B | 1.232 / 1.232 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MP1_a | D-S | 1.248 / 1.248 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern8 |  |
| MP1_a | D-B | 1.248 / 1.248 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern8 |  |
| MP1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_a | G-S | 1.263 / 1.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | G-D | 1.261 / 1.261 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | G-B | 1.263 / 1.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | D-S | 1.277 / 1.277 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_a | D-B | 1.277 / 1.277 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_a | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_a | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_a | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_a | D-S | 1.353 / 1.353 | 2.4 V, mos_ss, -40 C, 5.25pF Z0>pattern2 | unmet list |
| MP3_a | D-B | 1.353 / 1.353 | 2.4 V, mos_ss, -40 C, 5.25pF Z0>pattern2 | unmet list |
| MP3_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_a | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_a | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_a | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_a | D-S | 1.315 / 1.315 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern4 |  |
| MN3_a | D-B | 1.315 / 1.315 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern4 |  |
| MN3_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_a | G-S | 1.248 / 1.248 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | G-D | 1.248 / 1.248 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | G-B | 1.248 / 1.248 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | D-S | 1.207 / 1.207 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_a | D-B | 1.207 / 1.207 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_a | G-S | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PD>pattern5 |  |
| MN1_a | G-D | 1.227 / 1.227 | 1.2 V, mos_ss, -40 C, 5.25pF PD>pattern5 |  |
| MN1_a | G-B | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PD>pattern5 |  |
| MN1_a | D-S | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_a | D-B | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | G-D | 1.248 / 1.248 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | D-S | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_a | D-B | 1.164 / 1.164 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_a | G-S | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_a | G-D | 1.263 / 1.263 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MBP_a | G-B | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_a | D-S | 1.248 / 1.248 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern8 |  |
| MBP_a | D-B | 1.248 / 1.248 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern8 |  |
| MBP_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | G-D | 1.230 / 1.230 | 2.4 V, mos_ss, 125 C, Z1>Z0 |  |
| MD4N_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | D-S | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PD>pattern5 |  |
| MD4N_a | D-B | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PD>pattern5 |  |
| MD4N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, PD>PD1 |  |
| MD4P_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | D-S | 1.270 / 1.270 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern1 |  |
| MD4P_a | D-B | 1.270 / 1.270 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern1 |  |
| MD4P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_a | G-S | 1.287 / 1.287 | 2.4 V, mos_ss, 125 C, 5.25pF Z0>pattern2 |  |
| MD4R_a | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PD>pattern5 |  |
| MD4R_a | G-B | 1.287 / 1.287 | 2.4 V, mos_ss, 125 C, 5.25pF Z0>pattern2 |  |
| MD4R_a | D-S | 1.116 / 1.116 | 2.4 V, mos_ss, 27 C, 5.25pF PD>pattern5 |  |
| MD4R_a | D-B | 1.116 / 1.116 | 2.4 V, mos_ss, 27 C, 5.25pF PD>pattern5 |  |
| MD4R_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_a | G-S | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_a | G-D | 1.236 / 1.236 | 2.4 V, mos_ss, 125 C, PD>Z1 |  |
| MD1P_a | G-B | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_a | D-S | 1.232 / 1.232 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MD1P_a | D-B | 1.232 / 1.232 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MD1P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | G-D | 1.201 / 1.201 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>PU |  |
| MD1N_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | D-S | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_a | D-B | 1.246 / 1.246 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_a | G-S | 1.255 / 1.255 | 2.4 V, mos_ss, 125 C, 5.25pF Z1>pattern1 |  |
| MD1R_a | G-D | 1.232 / 1.232 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MD1R_a | G-B | 1.255 / 1.255 | 2.4 V, mos_ss, 125 C, 5.25pF Z1>pattern1 |  |
| MD1R_a | D-S | 1.081 / 1.081 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern5 |  |
| MD1R_a | D-B | 1.081 / 1.081 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern5 |  |
| MD1R_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_b | G-S | 1.236 / 1.236 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern2 |  |
| MP1_b | G-D | 1.235 / 1.235 | 1.2 V, mos_ss, -40 C, 5.25pF PD1>pattern1 |  |
| MP1_b | G-B | 1.236 / 1.236 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern2 |  |
| MP1_b | D-S | 1.193 / 1.193 | 2.4 V, mos_ff, 125 C, 5.25pF PD1>pattern2 |  |
| MP1_b | D-B | 1.193 / 1.193 | 2.4 V, mos_ff, 125 C, 5.25pF PD1>pattern2 |  |
| MP1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_b | G-S | 1.265 / 1.265 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | G-D | 1.262 / 1.262 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | G-B | 1.265 / 1.265 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | D-S | 1.205 / 1.205 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_b | D-B | 1.205 / 1.205 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_b | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_b | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_b | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_b | D-S | 1.331 / 1.331 | 2.4 V, mos_ss, -40 C, 5.25pF Z0>pattern2 | unmet list |
| MP3_b | D-B | 1.331 / 1.331 | 2.4 V, mos_ss, -40 C, 5.25pF Z0>pattern2 | unmet list |
| MP3_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_b | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_b | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_b | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_b | D-S | 1.281 / 1.281 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern2 |  |
| MN3_b | D-B | 1.281 / 1.281 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern2 |  |
| MN3_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_b | G-S | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_b | G-D | 1.248 / 1.248 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_b | G-B | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_b | D-S | 1.134 / 1.134 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_b | D-B | 1.134 / 1.134 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_b | G-S | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PU1>pattern4 |  |
| MN1_b | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PU1>pattern5 |  |
| MN1_b | G-B | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PU1>pattern4 |  |
| MN1_b | D-S | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_b | D-B | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | G-D | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | D-S | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_b | D-B | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_b | G-S | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_b | G-D | 1.265 / 1.265 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MBP_b | G-B | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_b | D-S | 1.193 / 1.193 | 2.4 V, mos_ff, 125 C, 5.25pF PD1>pattern2 |  |
| MBP_b | D-B | 1.193 / 1.193 | 2.4 V, mos_ff, 125 C, 5.25pF PD1>pattern2 |  |
| MBP_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | G-D | 1.248 / 1.248 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MD4N_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | D-S | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PU1>pattern4 |  |
| MD4N_b | D-B | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PU1>pattern4 |  |
| MD4N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, 5.25pF Z1>pattern5 |  |
| MD4P_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | D-S | 1.265 / 1.265 | 2.4 V, mos_ss, 27 C, 5.25pF PU>pattern5 |  |
| MD4P_b | D-B | 1.265 / 1.265 | 2.4 V, mos_ss, 27 C, 5.25pF PU>pattern5 |  |
| MD4P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_b | G-S | 1.288 / 1.288 | 2.4 V, mos_ss, 125 C, 5.25pF Z0>pattern4 |  |
| MD4R_b | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF PU1>pattern4 |  |
| MD4R_b | G-B | 1.288 / 1.288 | 2.4 V, mos_ss, 125 C, 5.25pF Z0>pattern4 |  |
| MD4R_b | D-S | 1.106 / 1.106 | 2.4 V, mos_ss, 125 C, 5.25pF PD>pattern4 |  |
| MD4R_b | D-B | 1.106 / 1.106 | 2.4 V, mos_ss, 125 C, 5.25pF PD>pattern4 |  |
| MD4R_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_b | G-S | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_b | G-D | 1.246 / 1.246 | 2.4 V, mos_ff, 125 C, PD1>PU1 |  |
| MD1P_b | G-B | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_b | D-S | 1.236 / 1.236 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern2 |  |
| MD1P_b | D-B | 1.236 / 1.236 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern2 |  |
| MD1P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | G-D | 1.201 / 1.201 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>PU |  |
| MD1N_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | D-S | 1.247 / 1.247 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>pattern4 |  |
| MD1N_b | D-B | 1.247 / 1.247 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>pattern4 |  |
| MD1N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_b | G-S | 1.262 / 1.262 | 2.4 V, mos_ss, 125 C, 5.25pF PD1>pattern1 |  |
| MD1R_b | G-D | 1.236 / 1.236 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern2 |  |
| MD1R_b | G-B | 1.262 / 1.262 | 2.4 V, mos_ss, 125 C, 5.25pF PD1>pattern1 |  |
| MD1R_b | D-S | 1.075 / 1.075 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern2 |  |
| MD1R_b | D-B | 1.075 / 1.075 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern2 |  |
| MD1R_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_c | G-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MP1_c | G-D | 1.233 / 1.233 | 1.2 V, mos_ss, -40 C, 5.25pF PD1>pattern1 |  |
| MP1_c | G-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MP1_c | D-S | 1.221 / 1.221 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern4 |  |
| MP1_c | D-B | 1.221 / 1.221 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern4 |  |
| MP1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_c | G-S | 1.264 / 1.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | G-D | 1.261 / 1.261 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | G-B | 1.264 / 1.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | D-S | 1.239 / 1.239 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_c | D-B | 1.239 / 1.239 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_c | G-S | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_c | G-D | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_c | G-B | 1.259 / 1.259 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MP3_c | D-S | 1.344 / 1.344 | 2.4 V, mos_ss, -40 C, 5.25pF Z0>pattern2 | unmet list |
| MP3_c | D-B | 1.344 / 1.344 | 2.4 V, mos_ss, -40 C, 5.25pF Z0>pattern2 | unmet list |
| MP3_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_c | G-S | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_c | G-D | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_c | G-B | 1.245 / 1.245 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN3_c | D-S | 1.298 / 1.298 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern3 |  |
| MN3_c | D-B | 1.298 / 1.298 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern3 |  |
| MN3_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_c | G-S | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | G-D | 1.248 / 1.248 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | G-B | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | D-S | 1.158 / 1.158 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_c | D-B | 1.158 / 1.158 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_c | G-S | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern6 |  |
| MN1_c | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern6 |  |
| MN1_c | G-B | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern6 |  |
| MN1_c | D-S | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern2 |  |
| MN1_c | D-B | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern2 |  |
| MN1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | G-D | 1.249 / 1.249 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | D-S | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern2 |  |
| MBN_c | D-B | 1.100 / 1.100 | 2.4 V, mos_ff, 125 C, 5.25pF PU1>pattern2 |  |
| MBN_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_c | G-S | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_c | G-D | 1.264 / 1.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MBP_c | G-B | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_c | D-S | 1.221 / 1.221 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern4 |  |
| MBP_c | D-B | 1.221 / 1.221 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern4 |  |
| MBP_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | G-D | 1.251 / 1.251 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MD4N_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | D-S | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern6 |  |
| MD4N_c | D-B | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern6 |  |
| MD4N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 5.25pF Z0>pattern5 |  |
| MD4P_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | D-S | 1.268 / 1.268 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern4 |  |
| MD4P_c | D-B | 1.268 / 1.268 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern4 |  |
| MD4P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_c | G-S | 1.287 / 1.287 | 2.4 V, mos_ss, 125 C, 5.25pF PD1>pattern4 |  |
| MD4R_c | G-D | 1.228 / 1.228 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern6 |  |
| MD4R_c | G-B | 1.287 / 1.287 | 2.4 V, mos_ss, 125 C, 5.25pF PD1>pattern4 |  |
| MD4R_c | D-S | 1.114 / 1.114 | 2.4 V, mos_ss, 125 C, 5.25pF PD>pattern4 |  |
| MD4R_c | D-B | 1.114 / 1.114 | 2.4 V, mos_ss, 125 C, 5.25pF PD>pattern4 |  |
| MD4R_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_c | G-S | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_c | G-D | 1.250 / 1.250 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MD1P_c | G-B | 1.200 / 1.200 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_c | D-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MD1P_c | D-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MD1P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | G-D | 1.201 / 1.201 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>PU |  |
| MD1N_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | D-S | 1.247 / 1.247 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>pattern5 |  |
| MD1N_c | D-B | 1.247 / 1.247 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>pattern5 |  |
| MD1N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_c | G-S | 1.257 / 1.257 | 2.4 V, mos_ss, 125 C, 5.25pF PD>pattern1 |  |
| MD1R_c | G-D | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern1 |  |
| MD1R_c | G-B | 1.257 / 1.257 | 2.4 V, mos_ss, 125 C, 5.25pF PD>pattern1 |  |
| MD1R_c | D-S | 1.083 / 1.083 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern2 |  |
| MD1R_c | D-B | 1.083 / 1.083 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern2 |  |
| MD1R_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |

### Junction forward bias, largest over every run (limit 0.30 V)

| device or well | junction | worst forward bias, bench / independent (V) | where | |
|---|---|---|---|---|
| MBN_a | DB | 0.048 / 0.048 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | DB | 0.049 / 0.049 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | DB | 0.049 / 0.049 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_a | DB | 0.290 / 0.290 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_b | DB | 0.274 / 0.274 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_c | DB | 0.282 / 0.282 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | DB | 0.055 / 0.055 | 2.4 V, mos_ss, 125 C, 5.25pF Z1>pattern1 |  |
| MD1N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | DB | 0.062 / 0.062 | 2.4 V, mos_ss, 125 C, 5.25pF PD1>pattern1 |  |
| MD1N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | DB | 0.057 / 0.057 | 2.4 V, mos_ss, 125 C, 5.25pF PD>pattern1 |  |
| MD1N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_a | DB | 0.109 / 0.109 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_b | DB | 0.106 / 0.106 | 2.4 V, mos_ss, 27 C, 5.25pF Z1>pattern2 |  |
| MD1P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_c | DB | 0.104 / 0.104 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern2 |  |
| MD1P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_a | DB | 0.028 / 0.028 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MD1R_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_b | DB | 0.044 / 0.044 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MD1R_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_c | DB | 0.037 / 0.037 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MD1R_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | DB | 0.069 / 0.069 | 2.4 V, mos_ss, -40 C, 5.25pF PD1>pattern6 |  |
| MD4N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | DB | 0.066 / 0.066 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern2 |  |
| MD4N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | DB | 0.068 / 0.068 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern5 |  |
| MD4N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | DB | 0.087 / 0.087 | 2.4 V, mos_ss, 125 C, 5.25pF Z0>pattern2 |  |
| MD4P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | DB | 0.088 / 0.088 | 2.4 V, mos_ss, 125 C, 5.25pF Z0>pattern4 |  |
| MD4P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | DB | 0.087 / 0.087 | 2.4 V, mos_ss, 125 C, 5.25pF PD1>pattern4 |  |
| MD4P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_a | DB | 0.034 / 0.034 | 1.2 V, mos_ss, 27 C, 5.25pF Z0>PD1 |  |
| MD4R_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_b | DB | 0.028 / 0.028 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern5 |  |
| MD4R_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_c | DB | 0.032 / 0.032 | 2.4 V, mos_ss, 27 C, 5.25pF Z1>pattern5 |  |
| MD4R_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T1 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T1 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFN_T2 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T2 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFN_T3 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T3 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFN_T4 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, PU1>PD | unmet list |
| MFN_T4 | SB | 0.066 / 0.066 | 1.2 V, mos_ff, 125 C, 5.25pF PU>PD |  |
| MFP_T1 | DB | 0.270 / 0.270 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T1 | SB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MFP_T2 | DB | 0.270 / 0.270 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T2 | SB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MFP_T3 | DB | 0.270 / 0.270 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T3 | SB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MFP_T4 | DB | 0.271 / 0.271 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MFP_T4 | SB | 0.142 / 0.142 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MHN_T1 | DB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_T1 | SB | 0.264 / 0.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MHP_T1 | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_T1 | SB | 0.345 / 0.345 | 1.2 V, mos_ss, -40 C, PD1>PU | unmet list |
| MLN_T1 | DB | 0.264 / 0.264 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MLN_T1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_T1 | DB | 0.345 / 0.345 | 1.2 V, mos_ss, -40 C, PD1>PU | unmet list |
| MLP_T1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_a | DB | 0.048 / 0.048 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_b | DB | 0.049 / 0.049 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_c | DB | 0.049 / 0.049 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_a | DB | 0.167 / 0.167 | 1.2 V, mos_tt, 125 C, PU1>Z0 |  |
| MN2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_b | DB | 0.162 / 0.162 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_c | DB | 0.168 / 0.168 | 1.2 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_a | DB | 0.249 / 0.249 | 2.4 V, mos_tt, 125 C, Z1>Z0 |  |
| MN3_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_b | DB | 0.304 / 0.304 | 2.4 V, mos_sf, 125 C, Z1>PD1 | unmet list |
| MN3_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_c | DB | 0.304 / 0.304 | 2.4 V, mos_sf, 125 C, Z1>PD1 | unmet list |
| MN3_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_a | DB | 0.290 / 0.290 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_b | DB | 0.274 / 0.274 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_c | DB | 0.282 / 0.282 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_a | DB | 0.201 / 0.201 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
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
| MRN_T1 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T1 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T2 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T3 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T3 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T4 | DB | 0.635 / 0.635 | 2.4 V, mos_ss, -40 C, PU1>PD | unmet list |
| MRN_T4 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T1 | DB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T2 | DB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T3 | DB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T3 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T4 | DB | 0.142 / 0.142 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T4 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T1 | DB | 0.270 / 0.270 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T2 | DB | 0.270 / 0.270 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T3 | DB | 0.270 / 0.270 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T3 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T4 | DB | 0.271 / 0.271 | 1.2 V, mos_ss, 27 C, PD1>PU |  |
| MRP_T4 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| NWell GN3 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_ff, 27 C, power-up VDD first 10000ns |  |
| NWell IOVDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| NWell NP1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_sf, 125 C, power-up VDD first 10000ns |  |
| NWell NP1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, power-up VDD first 10000ns |  |
| NWell NP1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_sf, 27 C, power-up VDD first 10000ns |  |
| NWell NP2_a | SUB-NW | 0.017 / 0.017 | 1.2 V, mos_sf, 27 C, 5.25pF PD1>pattern6 |  |
| NWell NP2_b | SUB-NW | 0.014 / 0.014 | 1.2 V, mos_sf, 125 C, 5.25pF Z1>pattern2 |  |
| NWell NP2_c | SUB-NW | 0.015 / 0.015 | 1.2 V, mos_sf, 125 C, 5.25pF Z0>pattern2 |  |
| NWell NRP_T1 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell NRP_T2 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell NRP_T3 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell NRP_T4 | SUB-NW | 0.026 / 0.026 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell VDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| NWell X4_a | SUB-NW | 0.070 / 0.070 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern1 |  |
| NWell X4_b | SUB-NW | 0.065 / 0.065 | 2.4 V, mos_ss, 27 C, 5.25pF PU>pattern5 |  |
| NWell X4_c | SUB-NW | 0.068 / 0.068 | 2.4 V, mos_ss, 27 C, 5.25pF PU1>pattern4 |  |
| isolbox GP3 | PW-NW | 0.100 / 0.100 | 2.4 V, mos_sf, 27 C, power-up VDD first 10ns |  |
| isolbox GP3 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_a | PW-NW | 0.414 / 0.414 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_b | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_c | PW-NW | 0.413 / 0.413 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns | unmet list |
| isolbox NN1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN2_a | PW-NW | 0.414 / 0.414 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | unmet list |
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
| isolbox X1_a | PW-NW | 0.046 / 0.046 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| isolbox X1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_b | PW-NW | 0.047 / 0.047 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>pattern4 |  |
| isolbox X1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_c | PW-NW | 0.047 / 0.047 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>pattern5 |  |
| isolbox X1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |

## The stage at the stated load: codes, reference pad, spread, data rate (post-layout)

PAD load 5.25 pF (load.stated 5 pF and the pad's own 0.25 pF), 27 C. Each corner's code as the detectors give it (Table I, frast/assemblies/pvt/table1.toml; 2×VDD output buffer paper, Section II-C: slow all three paths, typical a and b, fast a alone), the pull-down side by NS/NF, the pull-up side by PS/PF; 'all' is every path on (the uncompensated stage). Delay from the 50 % point of the input that turns the paths on; slew 10-90 %; IOVDD peak current and energy over the edge and its hold (bench / independent .meas deck).

| VDDIO | corner | code N / P | fall delay (ps) | fall slew (ps) | rise delay (ps) | rise slew (ps) | rise IOVDD peak (mA) | rise IOVDD energy (pJ) | all: fall slew (ps) | all: rise slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2.4 V | mos_tt | typical / typical | 877.3 / 877.3 | 775.7 / 775.7 | 895.4 / 895.4 | 1190.5 / 1190.5 | 10.781 / 10.781 | 35.8681 / 35.8681 | 652.0 / 652.0 | 980.3 / 980.3 |
| 2.4 V | mos_ss | slow / slow | 943.3 / 943.3 | 755.5 / 755.5 | 972.9 / 972.9 | 1214.5 / 1214.5 | 10.246 / 10.245 | 35.6541 / 35.6541 | 755.5 / 755.5 | 1214.5 / 1214.5 |
| 2.4 V | mos_ff | fast / fast | 784.6 / 784.6 | 760.7 / 760.7 | 770.0 / 770.0 | 1041.4 / 1041.4 | 12.618 / 12.618 | 36.1581 / 36.1581 | 575.2 / 575.2 | 765.5 / 765.5 |
| 2.4 V | mos_sf | slow / fast | 805.2 / 805.2 | 696.1 / 696.1 | 894.3 / 894.3 | 1169.2 / 1169.2 | 11.060 / 11.060 | 35.8232 / 35.8232 | 695.4 / 695.4 | 860.8 / 860.8 |
| 2.4 V | mos_fs | fast / slow | 914.8 / 914.8 | 809.7 / 809.7 | 841.5 / 841.5 | 1100.5 / 1100.5 | 11.547 / 11.547 | 35.9855 / 35.9855 | 618.5 / 618.5 | 1099.9 / 1099.9 |
| 1.2 V | mos_tt | typical / typical | 753.1 / 753.1 | 690.8 / 690.8 | 756.5 / 756.5 | 1066.3 / 1066.3 | 7.428 / 7.428 | 9.7978 / 9.7979 | 585.8 / 585.8 | 889.6 / 889.6 |
| 1.2 V | mos_ss | slow / slow | 816.9 / 816.9 | 666.9 / 666.9 | 859.0 / 859.0 | 1117.1 / 1117.1 | 6.809 / 6.809 | 9.7409 / 9.7409 | 666.9 / 666.9 | 1117.1 / 1117.1 |
| 1.2 V | mos_ff | fast / fast | 669.4 / 669.4 | 685.2 / 685.2 | 643.9 / 643.9 | 933.4 / 933.4 | 8.677 / 8.677 | 9.8989 / 9.8989 | 523.9 / 523.9 | 700.4 / 700.4 |
| 1.2 V | mos_sf | slow / fast | 692.4 / 692.4 | 609.2 / 609.2 | 756.0 / 756.0 | 1057.3 / 1057.3 | 7.587 / 7.587 | 9.7863 / 9.7862 | 608.4 / 608.4 | 794.2 / 794.2 |
| 1.2 V | mos_fs | fast / slow | 786.9 / 786.9 | 735.1 / 735.1 | 717.1 / 717.1 | 978.3 / 978.3 | 7.911 / 7.911 | 9.8477 / 9.8477 | 567.3 / 567.3 | 978.3 / 978.3 |

The kit's sg13g2_IOPadTriOut16mA (typ_1p2V_3p3V_25C Liberty, its data arc at 5 pF, frast/kitpad.py): rise delay 2087 ps, slew 1367 ps; fall delay 1834 ps, slew 1281 ps (at 3.3 V, 16 mA).

Slew spread over the five corners (slowest less fastest), with each corner's code and with every path on; the gates: at the typical corner with its code, the data rate as the toggle reaches it (its shortest bit time, below) no longer than one over the spec's rate (rate.bits_per_s) and each edge's slew within the reference pad's; the compensated spread no larger than the uncompensated.

| figure | value | limit | |
|---|---|---|---|
| `floorplan outside the slot` | 1431.42 um2 | 0 um2 | UNMET |
| `floorplan under rails` | 2022.31 um2 | 0 um2 | UNMET |
| `slew PDcode>PUcode 1.2V mos_tt 27C 5.25pF` | 1066.3 ps | 1367.4 ps | met |
| `slew PDcode>PUcode 2.4V mos_tt 27C 5.25pF` | 1190.5 ps | 1367.4 ps | met |
| `slew PUcode>PDcode 1.2V mos_tt 27C 5.25pF` | 690.8 ps | 1281.2 ps | met |
| `slew PUcode>PDcode 2.4V mos_tt 27C 5.25pF` | 775.7 ps | 1281.2 ps | met |
| `spread slew fall 1.2V 5.25pF compensated` | 125.9 ps (independent: 125.9 ps) | 142.9 ps | met |
| `spread slew fall 2.4V 5.25pF compensated` | 113.6 ps (independent: 113.6 ps) | 180.3 ps | met |
| `spread slew rise 1.2V 5.25pF compensated` | 183.7 ps (independent: 183.7 ps) | 416.7 ps | met |
| `spread slew rise 2.4V 5.25pF compensated` | 173.1 ps (independent: 173.1 ps) | 449 ps | met |
| `toggle bit 1.2V mos_tt 27C 5.25pF code` | 2133.0 ps | 2500 ps | met |
| `toggle bit 2.4V mos_tt 27C 5.25pF code` | 2404.0 ps | 2500 ps | met |
| `spread slew rise 2.4V 5.25pF uncompensated` | 449.0 ps | - | |
| `spread slew fall 2.4V 5.25pF uncompensated` | 180.3 ps | - | |
| `spread slew rise 1.2V 5.25pF uncompensated` | 416.7 ps | - | |
| `spread slew fall 1.2V 5.25pF uncompensated` | 142.9 ps | - | |

Data rate (spec [rate]: the highest toggle rate at which PAD goes 10 % to 90 % within half a bit), simulated: from PAD settled low, a toggle of 8 bits (each change break before make, from its bit's start) passes where every transition crosses 10 % and then 90 % of VDDIO (a fall: 90 % then 10 %) within its bit, the two at most half a bit apart. Its shortest passing bit time is bisected between 1024 and 3072 ps in 12 halvings (a resolution of 0.5 ps); at it the toggle passes and 1 ps under it fails, both simulated. Bench / independent deck (its own bisection, signoff/rate_deck.py). The slowest transition is its 10-90 % time at the found bit time (bench / independent). The prediction is the derivation's: one over twice the slower settled edge's 10-90 % slew of the code bench (each edge from a held state).

| VDDIO | corner | paths | data rate (Mbit/s) | shortest bit time (ps) | slowest transition (ps) | predicted (Mbit/s) |
|---|---|---|---|---|---|---|
| 2.4 V | mos_tt | the code | 416.0 / 416.0 | 2404.0 / 2404.0 | 1202.0 / 1202.0 | 420.0 |
| 2.4 V | mos_tt | every path | 503.4 / 503.4 | 1986.5 / 1986.5 | 993.0 / 993.0 | 510.0 |
| 2.4 V | mos_ss | the code | 406.7 / 406.7 | 2459.0 / 2459.0 | 1229.4 / 1229.4 | 411.7 |
| 2.4 V | mos_ss | every path | 406.7 / 406.7 | 2459.0 / 2459.0 | 1229.4 / 1229.4 | 411.7 |
| 1.2 V | mos_tt | the code | 468.8 / 468.8 | 2133.0 / 2133.0 | 1066.3 / 1066.3 | 468.9 |
| 1.2 V | mos_tt | every path | 562.0 / 562.0 | 1779.5 / 1779.5 | 889.6 / 889.6 | 562.1 |
| 1.2 V | mos_ss | the code | 447.5 / 447.5 | 2234.5 / 2234.5 | 1117.1 / 1117.1 | 447.6 |
| 1.2 V | mos_ss | every path | 447.5 / 447.5 | 2234.5 / 2234.5 | 1117.1 / 1117.1 | 447.6 |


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
| `reported VDDIO 2.16 V, VDD 1.08 V: worst forward` | MFN_T4 DB | 0.604 / 0.604 | mos_ss, -40 C, PU1>PD |
| `reported VDDIO 2.16 V, VDD 1.08 V: worst pair` | MD4R_b GS | 1.168 / 1.168 | mos_ss, -40 C, PD>PU |
| `reported VDDIO 2.16 V, VDD 1.32 V: worst forward` | MFN_T4 DB | 0.666 / 0.666 | mos_ss, -40 C, PU>PD |
| `reported VDDIO 2.16 V, VDD 1.32 V: worst pair` | MD4R_b GS | 1.402 / 1.402 | mos_ss, -40 C, PD>PU |
| `reported VDDIO 2.64 V, VDD 1.08 V: worst forward` | MFN_T4 DB | 0.601 / 0.601 | mos_ss, -40 C, Z1>PD |
| `reported VDDIO 2.64 V, VDD 1.08 V: worst pair` | MHN_T1 GS | 1.614 / 1.614 | mos_ss, -40 C, PU>PD |
| `reported VDDIO 2.64 V, VDD 1.32 V: worst forward` | MFN_T4 DB | 0.665 / 0.665 | mos_ss, -40 C, Z1>PD |
| `reported VDDIO 2.64 V, VDD 1.32 V: worst pair` | MD4R_b GS | 1.402 / 1.402 | mos_ss, -40 C, PD>PU |
| `reported power-up VDDIO first: worst forward` | MRN2_T1 DB | 0.873 / 0.873 | mos_ss, -40 C, power-up VDDIO first 10ns |
| `reported power-up VDDIO first: worst pair` | MD1P_b GD | 2.400 / 2.400 | mos_ss, -40 C, power-up VDDIO first 10ns |

## Cost against the stage it replaces

Baseline: `baseline_2high.json`: the first frast_drvslice, one two-high path (8 um of gate), post-layout, 100 fF; its stage would be three of them

| figure | baseline | this stage | ratio |
|---|---|---|---|
| area (um2) | 42.4 | 4823.4 | 113.87 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 346.3 | 0.56 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 210.8 | 0.20 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 5.9397 | 9.46 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 420.1 | 0.54 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 246.8 | 0.19 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 5.5873 | 8.93 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 335.2 | 0.91 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 288.3 | 0.42 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 2.3158 | 13.97 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 414.3 | 0.90 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 341.4 | 0.41 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 2.1767 | 13.20 |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 481.9 | 1.52 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 201.9 | 0.40 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 1.8976 | - |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 560.9 | 1.48 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 222.9 | 0.38 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 1.8 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 453.4 | 2.45 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 227.4 | 0.74 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.7283 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 529.5 | 2.41 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 246.8 | 0.70 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.6981 | - |
| delay PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 313.9 | 0.50 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 157.3 | 0.15 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 6.1833 | 9.85 |
| delay PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 381.4 | 0.49 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 184.1 | 0.14 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 5.8238 | 9.31 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 307.2 | 0.83 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 204.8 | 0.30 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 2.4491 | 14.77 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 379.3 | 0.82 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 242.3 | 0.29 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 2.3051 | 13.98 |
| delay PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 454.5 | 1.44 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 163.0 | 0.33 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 2.0074 | - |
| delay PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 530.9 | 1.40 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 180.0 | 0.30 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 1.909 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 432.3 | 2.33 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 173.9 | 0.57 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.7841 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 506.3 | 2.30 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 184.9 | 0.52 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.7537 | - |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 616.1 | 342.1 | 0.56 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 1046.4 | 211.9 | 0.20 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (pJ) | 0.6237 | 5.8609 | 9.40 |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 768.7 | 414.8 | 0.54 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 1300.3 | 248.0 | 0.19 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (pJ) | 0.6219 | 5.5076 | 8.86 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 361.7 | 328.8 | 0.91 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 690.3 | 289.9 | 0.42 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (pJ) | 0.1638 | 2.2611 | 13.80 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 450.2 | 406.2 | 0.90 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 840.9 | 343.0 | 0.41 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (pJ) | 0.163 | 2.1228 | 13.02 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 313.2 | 476.9 | 1.52 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 499.6 | 206.9 | 0.41 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (pJ) | 0.0026 | 1.6076 | 618.31 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 374.4 | 555.0 | 1.48 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 593.1 | 228.3 | 0.38 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (pJ) | 0.0026 | 1.5158 | 583.00 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 182.0 | 446.5 | 2.45 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 306.7 | 234.7 | 0.77 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (pJ) | 0.0012 | 0.5833 | 486.08 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 216.0 | 521.5 | 2.41 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 353.7 | 255.3 | 0.72 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (pJ) | 0.0012 | 0.5556 | 463.00 |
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
- the longest gate one drawing-grid step shorter in the layout (LVS): caught
- the schematic's longest l times (1 - 2e-6), just past KLayout's 1e-6 (LVS): caught
- control: the schematic's longest l times (1 + 0.5e-6), within KLayout's 1e-6, passes LVS: passes
- ports IN1_a and IOVSS swapped in the schematic's .SUBCKT line (array LVS): caught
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
- control: cell file copied, widths unchanged, agrees with the committed figures: passes
- a worst case re-measured at another corner (re-measure): caught
- the stack's devices outside isolated wells 20 % narrower in layout and schematic (committed figures): caught
- stress limit raised in the cell file, a stress miss left unlisted (unmet check): caught
- UNMET.md row's measured value edited (unmet check): caught
- UNMET.md row naming another run than its figure's (unmet check): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 8.4 |
| signoff_gds | 9.1 |
| unique | 9.1 |
| array | 9.2 |
| flat_schematic | 0.1 |
| lvs | 21.2 |
| lvs_array | 37.7 |
| lef | 74.9 |
| drc | 94.6 |
| derivation | 104.3 |
| drc_array | 113.0 |
| pex | 379.3 |
| sims | 394.0 |
| plans | 397.4 |
| sims_remeasure | 413.7 |
| rate | 768.9 |
| rate_remeasure | 1201.2 |
| power_up | 1883.7 |
| codes | 2168.5 |
| tolerance | 2334.2 |
| held | 2360.8 |
| stress | 2362.0 |
| figures | 2362.5 |
| unmet | 2363.0 |
| order_plan | 5.0 |
| order | 2442.6 |
| remeasure | 2547.7 |
| damages | 2855.8 |
| record | 7.7 |
