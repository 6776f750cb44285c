# frast_drvstage

frast_drvstage: the driving stage: its three weighted paths and the frast_casbias trackers they share.

- Area: 73.92 x 42.40 um = 3134.2 um2 (prBoundary).
- Devices (hand-written schematic): MHN_T sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN_T sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR_T); MRN_T sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR_T, B NR_T); MRN2_T sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR_T, B NR_T); MHP_T sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP_T sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP_T); MRP_T sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP_T, B NRP_T); MRP2_T sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP_T, B NRP_T); MLN_T sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP_T sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3); MP1_a sg13_lv_pmos w=90u l=0.13u ng=30 (D NP1_a, G VG1_a, S IOVDD, B IOVDD); MP2_a sg13_lv_pmos w=90u l=0.13u ng=30 (D NP2_a, G VG2, S NP1_a, B NP1_a); MP3_a sg13_lv_pmos w=180u l=0.13u ng=30 (D PAD, G GP3, S NP2_a, B NP2_a); MN3_a sg13_lv_nmos w=90u l=0.13u ng=30 (D PAD, G GN3, S NN2_a, B NN2_a); MN2_a sg13_lv_nmos w=60u l=0.13u ng=30 (D NN2_a, G V09, S NN1_a, B NN1_a); MN1_a sg13_lv_nmos w=60u l=0.13u ng=30 (D NN1_a, G VG4_a, S IOVSS, B IOVSS); MBN_a sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_a, G V09, S IOVSS, B IOVSS); MBP_a sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_a, G VG2, S IOVDD, B IOVDD); MD4N_a sg13_lv_nmos w=7.5u l=0.13u ng=15 (D VG4_a, G IN4_a, S IOVSS, B IOVSS); MD4P_a sg13_lv_pmos w=7.5u l=0.13u ng=15 (D X4_a, G IN4_a, S VDD, B VDD); MD4R_a sg13_lv_pmos w=4.5u l=0.3u ng=15 (D VG4_a, G IOVSS, S X4_a, B X4_a); MD1P_a sg13_lv_pmos w=15u l=0.13u ng=15 (D VG1_a, G IN1_a, S IOVDD, B IOVDD); MD1N_a sg13_lv_nmos w=7.5u l=0.13u ng=15 (D X1_a, G IN1_a, S VG2, B VG2); MD1R_a sg13_lv_nmos w=4.5u l=0.3u ng=15 (D VG1_a, G IOVDD, S X1_a, B X1_a); MP1_b sg13_lv_pmos w=18u l=0.13u ng=6 (D NP1_b, G VG1_b, S IOVDD, B IOVDD); MP2_b sg13_lv_pmos w=18u l=0.13u ng=6 (D NP2_b, G VG2, S NP1_b, B NP1_b); MP3_b sg13_lv_pmos w=36u l=0.13u ng=6 (D PAD, G GP3, S NP2_b, B NP2_b); MN3_b sg13_lv_nmos w=18u l=0.13u ng=6 (D PAD, G GN3, S NN2_b, B NN2_b); MN2_b sg13_lv_nmos w=12u l=0.13u ng=6 (D NN2_b, G V09, S NN1_b, B NN1_b); MN1_b sg13_lv_nmos w=12u l=0.13u ng=6 (D NN1_b, G VG4_b, S IOVSS, B IOVSS); MBN_b sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_b, G V09, S IOVSS, B IOVSS); MBP_b sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_b, G VG2, S IOVDD, B IOVDD); MD4N_b sg13_lv_nmos w=1.5u l=0.13u ng=3 (D VG4_b, G IN4_b, S IOVSS, B IOVSS); MD4P_b sg13_lv_pmos w=1.5u l=0.13u ng=3 (D X4_b, G IN4_b, S VDD, B VDD); MD4R_b sg13_lv_pmos w=0.9u l=0.3u ng=3 (D VG4_b, G IOVSS, S X4_b, B X4_b); MD1P_b sg13_lv_pmos w=3u l=0.13u ng=3 (D VG1_b, G IN1_b, S IOVDD, B IOVDD); MD1N_b sg13_lv_nmos w=1.5u l=0.13u ng=3 (D X1_b, G IN1_b, S VG2, B VG2); MD1R_b sg13_lv_nmos w=0.9u l=0.3u ng=3 (D VG1_b, G IOVDD, S X1_b, B X1_b); MP1_c sg13_lv_pmos w=12u l=0.13u ng=4 (D NP1_c, G VG1_c, S IOVDD, B IOVDD); MP2_c sg13_lv_pmos w=12u l=0.13u ng=4 (D NP2_c, G VG2, S NP1_c, B NP1_c); MP3_c sg13_lv_pmos w=24u l=0.13u ng=4 (D PAD, G GP3, S NP2_c, B NP2_c); MN3_c sg13_lv_nmos w=12u l=0.13u ng=4 (D PAD, G GN3, S NN2_c, B NN2_c); MN2_c sg13_lv_nmos w=8u l=0.13u ng=4 (D NN2_c, G V09, S NN1_c, B NN1_c); MN1_c sg13_lv_nmos w=8u l=0.13u ng=4 (D NN1_c, G VG4_c, S IOVSS, B IOVSS); MBN_c sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1_c, G V09, S IOVSS, B IOVSS); MBP_c sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1_c, G VG2, S IOVDD, B IOVDD); MD4N_c sg13_lv_nmos w=1u l=0.13u ng=2 (D VG4_c, G IN4_c, S IOVSS, B IOVSS); MD4P_c sg13_lv_pmos w=1u l=0.13u ng=2 (D X4_c, G IN4_c, S VDD, B VDD); MD4R_c sg13_lv_pmos w=0.6u l=0.3u ng=2 (D VG4_c, G IOVSS, S X4_c, B X4_c); MD1P_c sg13_lv_pmos w=2u l=0.13u ng=2 (D VG1_c, G IN1_c, S IOVDD, B IOVDD); MD1N_c sg13_lv_nmos w=1u l=0.13u ng=2 (D X1_c, G IN1_c, S VG2, B VG2); MD1R_c sg13_lv_nmos w=0.6u l=0.3u ng=2 (D VG1_c, G IOVDD, S X1_c, B X1_c)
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

1980 runs: 36 edges (every ordered pair of the held states PU, PD, PU1, PD1, Z0, Z1) at 30 points (2 VDDIO modes x 5 corners x 3 temperatures), each at a PAD load of 0.1 pF and 5.25 pF. Each starts from the operating point of its held state, holds it 100 steps, changes inputs break-before-make 50 steps apart and holds the new state 1000 steps (step 10 ps). In a Z state an outside driver (50 ohm) holds PAD.

### Edges the stage drives, at 27 C (bench / independent .meas deck)

Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from IOVDD from the edge's first input change to the end of its hold.

| edge | PAD load (pF) | VDDIO | corner | delay (ps) | slew 10-90 % (ps) | IOVDD energy per edge (pJ) |
|---|---|---|---|---|---|---|
| PD1>PU (rise) | 0.1 | 2.4 V | mos_ss | 363.7 / 363.7 | 161.7 / 161.7 | 4.8577 / 4.8532 |
| PD1>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 395.5 / 395.5 | 213.5 / 213.5 | 4.6666 / 4.6629 |
| PD>PU (rise) | 0.1 | 2.4 V | mos_ss | 364.9 / 364.9 | 161.1 / 161.1 | 4.8777 / 4.8732 |
| PD>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 397.1 / 397.1 | 213.1 / 213.1 | 4.6868 / 4.6831 |
| PU1>PD (fall) | 0.1 | 2.4 V | mos_ss | 517.4 / 517.4 | 162.5 / 162.5 | 1.1912 / 1.1916 |
| PU1>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 543.9 / 543.9 | 197.2 / 197.2 | 1.1912 / 1.1916 |
| PU>PD (fall) | 0.1 | 2.4 V | mos_ss | 519.0 / 519.0 | 161.1 / 161.1 | 1.2836 / 1.2837 |
| PU>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 545.7 / 545.7 | 195.8 / 195.8 | 1.2836 / 1.2837 |
| Z0>PU (rise) | 0.1 | 2.4 V | mos_ss | 359.2 / 359.2 | 163.4 / 163.4 | 4.7851 / 4.7806 |
| Z0>PU1 (rise) | 0.1 | 2.4 V | mos_ss | 389.8 / 389.8 | 215.1 / 215.1 | 4.5936 / 4.5901 |
| Z1>PD (fall) | 0.1 | 2.4 V | mos_ss | 512.1 / 512.1 | 167.4 / 167.4 | 0.9386 / 0.9394 |
| Z1>PD1 (fall) | 0.1 | 2.4 V | mos_ss | 537.6 / 537.6 | 202.8 / 202.8 | 0.9386 / 0.9391 |
| PD1>PU (rise) | 0.1 | 2.4 V | mos_tt | 299.6 / 299.6 | 139.7 / 139.7 | 5.1745 / 5.1697 |
| PD1>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 326.5 / 326.5 | 184.3 / 184.3 | 4.9758 / 4.9721 |
| PD>PU (rise) | 0.1 | 2.4 V | mos_tt | 300.6 / 300.6 | 139.4 / 139.4 | 5.1943 / 5.1895 |
| PD>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 327.8 / 327.8 | 183.9 / 183.9 | 4.9956 / 4.9921 |
| PU1>PD (fall) | 0.1 | 2.4 V | mos_tt | 442.8 / 442.8 | 147.9 / 147.9 | 1.2648 / 1.2640 |
| PU1>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 467.1 / 467.1 | 179.8 / 179.8 | 1.2648 / 1.2645 |
| PU>PD (fall) | 0.1 | 2.4 V | mos_tt | 444.0 / 444.0 | 146.7 / 146.7 | 1.3577 / 1.3568 |
| PU>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 468.6 / 468.6 | 178.4 / 178.4 | 1.3577 / 1.3572 |
| Z0>PU (rise) | 0.1 | 2.4 V | mos_tt | 296.0 / 296.0 | 140.9 / 140.9 | 5.1029 / 5.0980 |
| Z0>PU1 (rise) | 0.1 | 2.4 V | mos_tt | 322.0 / 322.0 | 185.7 / 185.7 | 4.9036 / 4.8999 |
| Z1>PD (fall) | 0.1 | 2.4 V | mos_tt | 438.3 / 438.3 | 152.0 / 152.0 | 1.0076 / 1.0075 |
| Z1>PD1 (fall) | 0.1 | 2.4 V | mos_tt | 461.9 / 461.9 | 184.7 / 184.7 | 1.0076 / 1.0083 |
| PD1>PU (rise) | 0.1 | 1.2 V | mos_ss | 362.9 / 362.9 | 198.8 / 198.8 | 1.8654 / 1.8631 |
| PD1>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 392.0 / 392.0 | 277.8 / 277.8 | 1.7696 / 1.7678 |
| PD>PU (rise) | 0.1 | 1.2 V | mos_ss | 364.8 / 364.8 | 198.2 / 198.2 | 1.8788 / 1.8765 |
| PD>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 394.4 / 394.4 | 277.4 / 277.4 | 1.7830 / 1.7811 |
| PU1>PD (fall) | 0.1 | 1.2 V | mos_ss | 492.5 / 492.5 | 157.8 / 157.8 | 0.4914 / 0.4913 |
| PU1>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 512.6 / 512.6 | 205.0 / 205.0 | 0.4913 / 0.4912 |
| PU>PD (fall) | 0.1 | 1.2 V | mos_ss | 494.4 / 494.4 | 155.8 / 155.8 | 0.5377 / 0.5376 |
| PU>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 514.9 / 514.9 | 202.9 / 202.9 | 0.5376 / 0.5375 |
| Z0>PU (rise) | 0.1 | 1.2 V | mos_ss | 356.3 / 356.3 | 201.3 / 201.3 | 1.8188 / 1.8165 |
| Z0>PU1 (rise) | 0.1 | 1.2 V | mos_ss | 383.8 / 383.8 | 279.9 / 279.9 | 1.7229 / 1.7211 |
| Z1>PD (fall) | 0.1 | 1.2 V | mos_ss | 485.7 / 485.7 | 165.7 / 165.7 | 0.3648 / 0.3648 |
| Z1>PD1 (fall) | 0.1 | 1.2 V | mos_ss | 504.6 / 504.6 | 213.5 / 213.5 | 0.3648 / 0.3648 |
| PD1>PU (rise) | 0.1 | 1.2 V | mos_tt | 293.2 / 293.2 | 167.6 / 167.6 | 1.9911 / 1.9886 |
| PD1>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 316.3 / 316.3 | 234.1 / 234.1 | 1.8913 / 1.8895 |
| PD>PU (rise) | 0.1 | 1.2 V | mos_tt | 294.7 / 294.7 | 167.0 / 167.0 | 2.0045 / 2.0020 |
| PD>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 318.2 / 318.2 | 233.6 / 233.6 | 1.9047 / 1.9030 |
| PU1>PD (fall) | 0.1 | 1.2 V | mos_tt | 419.9 / 419.9 | 147.9 / 147.9 | 0.5199 / 0.5197 |
| PU1>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 438.2 / 438.2 | 191.3 / 191.3 | 0.5198 / 0.5197 |
| PU>PD (fall) | 0.1 | 1.2 V | mos_tt | 421.5 / 421.5 | 146.2 / 146.2 | 0.5664 / 0.5663 |
| PU>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 440.1 / 440.1 | 189.5 / 189.5 | 0.5664 / 0.5662 |
| Z0>PU (rise) | 0.1 | 1.2 V | mos_tt | 288.0 / 288.0 | 169.9 / 169.9 | 1.9443 / 1.9418 |
| Z0>PU1 (rise) | 0.1 | 1.2 V | mos_tt | 309.9 / 309.9 | 236.3 / 236.3 | 1.8445 / 1.8427 |
| Z1>PD (fall) | 0.1 | 1.2 V | mos_tt | 414.0 / 414.0 | 155.1 / 155.1 | 0.3912 / 0.3912 |
| Z1>PD1 (fall) | 0.1 | 1.2 V | mos_tt | 431.3 / 431.4 | 198.9 / 198.9 | 0.3911 / 0.3911 |
| PD1>PU (rise) | 5.25 | 2.4 V | mos_ss | 1042.9 / 1042.9 | 1335.2 / 1335.2 | 34.5842 / 34.5797 |
| PD1>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1291.4 / 1291.4 | 1784.7 / 1784.7 | 34.3981 / 34.3946 |
| PD>PU (rise) | 5.25 | 2.4 V | mos_ss | 1044.4 / 1044.4 | 1335.1 / 1335.1 | 34.6179 / 34.6134 |
| PD>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1293.4 / 1293.4 | 1784.6 / 1784.6 | 34.4319 / 34.4284 |
| PU1>PD (fall) | 5.25 | 2.4 V | mos_ss | 988.6 / 988.6 | 816.0 / 816.0 | 1.2018 / 1.2016 |
| PU1>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1137.6 / 1137.6 | 1065.7 / 1065.7 | 1.2021 / 1.2019 |
| PU>PD (fall) | 5.25 | 2.4 V | mos_ss | 989.8 / 989.8 | 815.5 / 815.5 | 1.3018 / 1.3015 |
| PU>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1139.1 / 1139.1 | 1065.3 / 1065.3 | 1.3021 / 1.3017 |
| Z0>PU (rise) | 5.25 | 2.4 V | mos_ss | 1038.3 / 1038.3 | 1335.4 / 1335.4 | 34.4803 / 34.4758 |
| Z0>PU1 (rise) | 5.25 | 2.4 V | mos_ss | 1285.3 / 1285.3 | 1784.8 / 1784.8 | 34.2939 / 34.2904 |
| Z1>PD (fall) | 5.25 | 2.4 V | mos_ss | 985.0 / 985.0 | 817.4 / 817.4 | 0.9387 / 0.9387 |
| Z1>PD1 (fall) | 5.25 | 2.4 V | mos_ss | 1132.9 / 1132.9 | 1067.0 / 1067.0 | 0.9390 / 0.9390 |
| PD1>PU (rise) | 5.25 | 2.4 V | mos_tt | 836.9 / 836.9 | 1076.1 / 1076.1 | 34.9125 / 34.9076 |
| PD1>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 1034.0 / 1034.0 | 1438.8 / 1438.9 | 34.7227 / 34.7192 |
| PD>PU (rise) | 5.25 | 2.4 V | mos_tt | 838.1 / 838.1 | 1076.0 / 1076.0 | 34.9468 / 34.9419 |
| PD>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 1035.6 / 1035.6 | 1438.8 / 1438.8 | 34.7571 / 34.7536 |
| PU1>PD (fall) | 5.25 | 2.4 V | mos_tt | 840.6 / 840.6 | 702.2 / 702.2 | 1.2778 / 1.2775 |
| PU1>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 966.9 / 966.9 | 915.5 / 915.5 | 1.2780 / 1.2776 |
| PU>PD (fall) | 5.25 | 2.4 V | mos_tt | 841.6 / 841.6 | 701.7 / 701.7 | 1.3800 / 1.3794 |
| PU>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 968.3 / 968.3 | 915.1 / 915.1 | 1.3801 / 1.3796 |
| Z0>PU (rise) | 5.25 | 2.4 V | mos_tt | 833.2 / 833.2 | 1076.4 / 1076.4 | 34.8064 / 34.8015 |
| Z0>PU1 (rise) | 5.25 | 2.4 V | mos_tt | 1029.0 / 1029.1 | 1439.1 / 1439.1 | 34.6163 / 34.6127 |
| Z1>PD (fall) | 5.25 | 2.4 V | mos_tt | 837.6 / 837.6 | 703.5 / 703.5 | 1.0076 / 1.0077 |
| Z1>PD1 (fall) | 5.25 | 2.4 V | mos_tt | 963.0 / 963.0 | 916.7 / 916.7 | 1.0078 / 1.0079 |
| PD1>PU (rise) | 5.25 | 1.2 V | mos_ss | 924.0 / 924.0 | 1269.3 / 1269.3 | 9.2876 / 9.2854 |
| PD1>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1108.0 / 1108.0 | 1655.6 / 1655.6 | 9.1910 / 9.1893 |
| PD>PU (rise) | 5.25 | 1.2 V | mos_ss | 926.2 / 926.2 | 1269.2 / 1269.2 | 9.3048 / 9.3026 |
| PD>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1111.0 / 1111.0 | 1655.5 / 1655.5 | 9.2082 / 9.2065 |
| PU1>PD (fall) | 5.25 | 1.2 V | mos_ss | 844.4 / 844.4 | 711.9 / 711.9 | 0.4948 / 0.4947 |
| PU1>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 946.6 / 946.6 | 916.2 / 916.2 | 0.4944 / 0.4943 |
| PU>PD (fall) | 5.25 | 1.2 V | mos_ss | 846.1 / 846.1 | 711.1 / 711.1 | 0.5448 / 0.5446 |
| PU>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 948.7 / 948.7 | 915.5 / 915.5 | 0.5444 / 0.5442 |
| Z0>PU (rise) | 5.25 | 1.2 V | mos_ss | 917.1 / 917.1 | 1269.6 / 1269.6 | 9.2346 / 9.2324 |
| Z0>PU1 (rise) | 5.25 | 1.2 V | mos_ss | 1099.1 / 1099.1 | 1655.8 / 1655.8 | 9.1380 / 9.1363 |
| Z1>PD (fall) | 5.25 | 1.2 V | mos_ss | 839.4 / 839.4 | 714.1 / 714.1 | 0.3633 / 0.3633 |
| Z1>PD1 (fall) | 5.25 | 1.2 V | mos_ss | 940.3 / 940.3 | 918.4 / 918.4 | 0.3629 / 0.3629 |
| PD1>PU (rise) | 5.25 | 1.2 V | mos_tt | 717.2 / 717.2 | 993.8 / 993.8 | 9.4184 / 9.4160 |
| PD1>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 857.3 / 857.3 | 1304.8 / 1304.8 | 9.3183 / 9.3165 |
| PD>PU (rise) | 5.25 | 1.2 V | mos_tt | 719.0 / 719.0 | 993.7 / 993.7 | 9.4360 / 9.4336 |
| PD>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 859.5 / 859.5 | 1304.7 / 1304.8 | 9.3358 / 9.3341 |
| PU1>PD (fall) | 5.25 | 1.2 V | mos_tt | 723.3 / 723.3 | 627.4 / 627.4 | 0.5248 / 0.5246 |
| PU1>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 811.5 / 811.5 | 808.6 / 808.6 | 0.5244 / 0.5242 |
| PU>PD (fall) | 5.25 | 1.2 V | mos_tt | 724.7 / 724.7 | 626.7 / 626.7 | 0.5758 / 0.5756 |
| PU>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 813.4 / 813.4 | 807.9 / 807.9 | 0.5754 / 0.5752 |
| Z0>PU (rise) | 5.25 | 1.2 V | mos_tt | 711.8 / 711.8 | 994.1 / 994.1 | 9.3645 / 9.3620 |
| Z0>PU1 (rise) | 5.25 | 1.2 V | mos_tt | 850.3 / 850.3 | 1305.1 / 1305.1 | 9.2644 / 9.2626 |
| Z1>PD (fall) | 5.25 | 1.2 V | mos_tt | 718.9 / 718.9 | 629.5 / 629.5 | 0.3897 / 0.3898 |
| Z1>PD1 (fall) | 5.25 | 1.2 V | mos_tt | 806.0 / 806.0 | 810.6 / 810.6 | 0.3894 / 0.3894 |

### Static currents in each held state (its operating point; bench / independent)

| held state | VDDIO | corner | IOVDD leakage (nA) | from VDD (nA) | from VG2 (nA) | from V09 (nA) |
|---|---|---|---|---|---|---|
| PU | 2.4 V | mos_tt | 0.008 / 0.008 | -0.001 / -0.001 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD | 2.4 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | 0.004 / 0.004 | 0.000 / 0.000 |
| PU1 | 2.4 V | mos_tt | 0.008 / 0.008 | -0.001 / -0.001 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD1 | 2.4 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | 0.004 / 0.004 | 0.000 / 0.000 |
| Z0 | 2.4 V | mos_tt | 0.002 / 0.002 | 0.000 / 0.000 | 0.004 / 0.004 | 0.000 / 0.000 |
| Z1 | 2.4 V | mos_tt | 0.000 / 0.000 | -0.001 / -0.001 | -0.000 / -0.000 | 0.000 / 0.000 |
| PU | 2.4 V | mos_ss | 0.006 / 0.006 | -0.001 / -0.001 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD | 2.4 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | 0.002 / 0.002 | 0.000 / 0.000 |
| PU1 | 2.4 V | mos_ss | 0.006 / 0.006 | -0.001 / -0.001 | -0.000 / -0.000 | 0.000 / 0.000 |
| PD1 | 2.4 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | 0.002 / 0.002 | 0.000 / 0.000 |
| Z0 | 2.4 V | mos_ss | 0.001 / 0.001 | 0.000 / 0.000 | 0.002 / 0.002 | 0.000 / 0.000 |
| Z1 | 2.4 V | mos_ss | 0.000 / 0.000 | -0.001 / -0.001 | -0.000 / -0.000 | 0.000 / 0.000 |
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
| MHN_T | G-S | 1.271 / 1.271 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MHN_T | G-D | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MHN_T | G-B | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MHN_T | D-S | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MHN_T | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_T | S-B | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MFN_T | G-S | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MFN_T | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T | G-B | 0.788 / 0.788 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T | D-S | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **NOT LISTED** |
| MFN_T | D-B | 0.788 / 0.788 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MFN_T | S-B | 1.401 / 1.401 | 2.4 V, mos_fs, 125 C, PU>PD | **NOT LISTED** |
| MRN_T | G-S | 1.401 / 1.401 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MRN_T | G-D | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MRN_T | G-B | 1.401 / 1.401 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MRN_T | D-S | 0.788 / 0.788 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T | D-B | 0.788 / 0.788 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN_T | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T | G-S | 0.788 / 0.788 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T | G-D | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MRN2_T | G-B | 0.788 / 0.788 | 2.4 V, mos_sf, -40 C, Z0>PU |  |
| MRN2_T | D-S | 1.401 / 1.401 | 2.4 V, mos_fs, 125 C, PU>PD | **NOT LISTED** |
| MRN2_T | D-B | 1.401 / 1.401 | 2.4 V, mos_fs, 125 C, PU>PD | **NOT LISTED** |
| MRN2_T | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_T | G-S | 1.271 / 1.271 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MHP_T | G-D | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MHP_T | G-B | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MHP_T | D-S | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MHP_T | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_T | S-B | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MFP_T | G-S | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MFP_T | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFP_T | G-B | 0.663 / 0.663 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T | D-S | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MFP_T | D-B | 0.663 / 0.663 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MFP_T | S-B | 1.273 / 1.273 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MRP_T | G-S | 1.273 / 1.273 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MRP_T | G-D | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MRP_T | G-B | 1.273 / 1.273 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MRP_T | D-S | 0.663 / 0.663 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T | D-B | 0.663 / 0.663 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP_T | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T | G-S | 0.663 / 0.663 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T | G-D | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MRP2_T | G-B | 0.663 / 0.663 | 2.4 V, mos_ss, -40 C, Z1>PD |  |
| MRP2_T | D-S | 1.273 / 1.273 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MRP2_T | D-B | 1.273 / 1.273 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MRP2_T | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLN_T | G-S | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLN_T | G-B | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T | D-S | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T | D-B | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MLN_T | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_T | G-S | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_T | G-B | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T | D-S | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T | D-B | 0.942 / 0.942 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MLP_T | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_a | G-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_a | G-D | 1.232 / 1.232 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP1_a | G-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_a | D-S | 1.236 / 1.236 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_a | D-B | 1.236 / 1.236 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_a | G-S | 1.272 / 1.272 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | G-D | 1.271 / 1.271 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | G-B | 1.272 / 1.272 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_a | D-S | 1.272 / 1.272 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_a | D-B | 1.272 / 1.272 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MP2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_a | G-S | 1.277 / 1.277 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_a | G-D | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_a | G-B | 1.277 / 1.277 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_a | D-S | 1.405 / 1.405 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern | **NOT LISTED** |
| MP3_a | D-B | 1.405 / 1.405 | 2.4 V, mos_ss, -40 C, 5.25pF PU1>pattern | **NOT LISTED** |
| MP3_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_a | G-S | 1.405 / 1.405 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_a | G-D | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_a | G-B | 1.405 / 1.405 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_a | D-S | 1.377 / 1.377 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern | **NOT LISTED** |
| MN3_a | D-B | 1.377 / 1.377 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern | **NOT LISTED** |
| MN3_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_a | G-S | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | G-D | 1.255 / 1.255 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | G-B | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_a | D-S | 1.202 / 1.202 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_a | D-B | 1.202 / 1.202 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_a | G-S | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_a | G-D | 1.224 / 1.224 | 1.2 V, mos_ss, -40 C, 5.25pF PD>PU |  |
| MN1_a | G-B | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_a | D-S | 1.159 / 1.159 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_a | D-B | 1.159 / 1.159 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | G-D | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_a | D-S | 1.159 / 1.159 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_a | D-B | 1.159 / 1.159 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MBP_a | G-D | 1.272 / 1.272 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MBP_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MBP_a | D-S | 1.236 / 1.236 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_a | D-B | 1.236 / 1.236 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MBP_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | G-D | 1.228 / 1.228 | 2.4 V, mos_sf, 125 C, Z1>Z0 |  |
| MD4N_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | D-S | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_a | D-B | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, PD>PD1 |  |
| MD4P_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | D-S | 1.256 / 1.256 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_a | D-B | 1.256 / 1.256 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_a | G-S | 1.282 / 1.282 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_a | G-D | 1.224 / 1.224 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_a | G-B | 1.282 / 1.282 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_a | D-S | 1.117 / 1.117 | 2.4 V, mos_ss, 125 C, 5.25pF Z1>pattern |  |
| MD4R_a | D-B | 1.117 / 1.117 | 2.4 V, mos_ss, 125 C, 5.25pF Z1>pattern |  |
| MD4R_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MD1P_a | G-D | 1.235 / 1.235 | 2.4 V, mos_ss, 125 C, Z0>Z1 |  |
| MD1P_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MD1P_a | D-S | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_a | D-B | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | G-D | 1.200 / 1.200 | 2.4 V, mos_fs, -40 C, PU1>PU |  |
| MD1N_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | D-S | 1.241 / 1.241 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>PU |  |
| MD1N_a | D-B | 1.241 / 1.241 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>PU |  |
| MD1N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_a | G-S | 1.252 / 1.252 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_a | G-D | 1.229 / 1.229 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_a | G-B | 1.252 / 1.252 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_a | D-S | 1.080 / 1.080 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_a | D-B | 1.080 / 1.080 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_b | G-S | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_b | G-D | 1.229 / 1.229 | 1.2 V, mos_ss, -40 C, 5.25pF PU>PU1 |  |
| MP1_b | G-B | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_b | D-S | 1.198 / 1.198 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MP1_b | D-B | 1.198 / 1.198 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MP1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_b | G-S | 1.273 / 1.273 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | G-D | 1.271 / 1.271 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | G-B | 1.273 / 1.273 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_b | D-S | 1.226 / 1.226 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_b | D-B | 1.226 / 1.226 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_b | G-S | 1.277 / 1.277 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_b | G-D | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_b | G-B | 1.277 / 1.277 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_b | D-S | 1.392 / 1.392 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | **NOT LISTED** |
| MP3_b | D-B | 1.392 / 1.392 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | **NOT LISTED** |
| MP3_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_b | G-S | 1.405 / 1.405 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_b | G-D | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_b | G-B | 1.405 / 1.405 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_b | D-S | 1.360 / 1.360 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern | **NOT LISTED** |
| MN3_b | D-B | 1.360 / 1.360 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern | **NOT LISTED** |
| MN3_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_b | G-S | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_b | G-D | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_b | G-B | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_b | D-S | 1.147 / 1.147 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_b | D-B | 1.147 / 1.147 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_b | G-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_b | G-D | 1.224 / 1.224 | 1.2 V, mos_ss, -40 C, 5.25pF PD>PD1 |  |
| MN1_b | G-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_b | D-S | 1.085 / 1.085 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_b | D-B | 1.085 / 1.085 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | G-D | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | D-S | 1.085 / 1.085 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_b | D-B | 1.085 / 1.085 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MBP_b | G-D | 1.273 / 1.273 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MBP_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MBP_b | D-S | 1.198 / 1.198 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MBP_b | D-B | 1.198 / 1.198 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MBP_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | G-D | 1.255 / 1.255 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MD4N_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | D-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_b | D-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, PD1>PD |  |
| MD4P_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | D-S | 1.252 / 1.252 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_b | D-B | 1.252 / 1.252 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_b | G-S | 1.283 / 1.283 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_b | G-D | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_b | G-B | 1.283 / 1.283 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4R_b | D-S | 1.115 / 1.115 | 2.4 V, mos_ss, 27 C, 5.25pF Z1>pattern |  |
| MD4R_b | D-B | 1.115 / 1.115 | 2.4 V, mos_ss, 27 C, 5.25pF Z1>pattern |  |
| MD4R_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MD1P_b | G-D | 1.251 / 1.251 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MD1P_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MD1P_b | D-S | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_b | D-B | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern |  |
| MD1N_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | D-S | 1.240 / 1.240 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_b | D-B | 1.240 / 1.240 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| MD1N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_b | G-S | 1.255 / 1.255 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_b | G-D | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_b | G-B | 1.255 / 1.255 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_b | D-S | 1.067 / 1.067 | 2.4 V, mos_ss, 27 C, 5.25pF PD>pattern |  |
| MD1R_b | D-B | 1.067 / 1.067 | 2.4 V, mos_ss, 27 C, 5.25pF PD>pattern |  |
| MD1R_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_c | G-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_c | G-D | 1.230 / 1.230 | 1.2 V, mos_ss, -40 C, 5.25pF PU>PU1 |  |
| MP1_c | G-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP1_c | D-S | 1.180 / 1.180 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MP1_c | D-B | 1.180 / 1.180 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MP1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_c | G-S | 1.274 / 1.274 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | G-D | 1.271 / 1.271 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | G-B | 1.274 / 1.274 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MP2_c | D-S | 1.204 / 1.204 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_c | D-B | 1.204 / 1.204 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MP2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_c | G-S | 1.277 / 1.277 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_c | G-D | 1.274 / 1.274 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_c | G-B | 1.277 / 1.277 | 2.4 V, mos_sf, 125 C, PD>PU |  |
| MP3_c | D-S | 1.385 / 1.385 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | **NOT LISTED** |
| MP3_c | D-B | 1.385 / 1.385 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern | **NOT LISTED** |
| MP3_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_c | G-S | 1.405 / 1.405 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_c | G-D | 1.403 / 1.403 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_c | G-B | 1.405 / 1.405 | 2.4 V, mos_fs, 125 C, PU>PD | **oxide FAIL** |
| MN3_c | D-S | 1.350 / 1.350 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern | **NOT LISTED** |
| MN3_c | D-B | 1.350 / 1.350 | 2.4 V, mos_ss, -40 C, 5.25pF PD>pattern | **NOT LISTED** |
| MN3_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_c | G-S | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | G-D | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | G-B | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN2_c | D-S | 1.133 / 1.133 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_c | D-B | 1.133 / 1.133 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_c | G-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_c | G-D | 1.225 / 1.225 | 1.2 V, mos_ss, -40 C, 5.25pF PD>PD1 |  |
| MN1_c | G-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MN1_c | D-S | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_c | D-B | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MN1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | G-D | 1.256 / 1.256 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | D-S | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_c | D-B | 1.063 / 1.063 | 2.4 V, mos_ff, 125 C, PU>PD |  |
| MBN_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MBP_c | G-D | 1.274 / 1.274 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MBP_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MBP_c | D-S | 1.180 / 1.180 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MBP_c | D-B | 1.180 / 1.180 | 2.4 V, mos_ff, 125 C, 5.25pF Z1>pattern |  |
| MBP_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | G-D | 1.253 / 1.253 | 2.4 V, mos_ff, 125 C, PU1>PD1 |  |
| MD4N_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | D-S | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_c | D-B | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, PD1>PD |  |
| MD4P_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | D-S | 1.243 / 1.243 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_c | D-B | 1.243 / 1.243 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| MD4P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_c | G-S | 1.283 / 1.283 | 1.2 V, mos_ss, 125 C, 5.25pF PD>PD1 |  |
| MD4R_c | G-D | 1.225 / 1.225 | 2.4 V, mos_ss, -40 C, PD>PU |  |
| MD4R_c | G-B | 1.283 / 1.283 | 1.2 V, mos_ss, 125 C, 5.25pF PD>PD1 |  |
| MD4R_c | D-S | 1.106 / 1.106 | 1.2 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MD4R_c | D-B | 1.106 / 1.106 | 1.2 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MD4R_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MD1P_c | G-D | 1.249 / 1.249 | 2.4 V, mos_ff, 125 C, PD>PU1 |  |
| MD1P_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| MD1P_c | D-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_c | D-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, 5.25pF Z0>pattern |  |
| MD1N_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | D-S | 1.240 / 1.240 | 1.2 V, mos_ss, 27 C, 5.25pF Z0>PU |  |
| MD1N_c | D-B | 1.240 / 1.240 | 1.2 V, mos_ss, 27 C, 5.25pF Z0>PU |  |
| MD1N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_c | G-S | 1.258 / 1.258 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_c | G-D | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, PU>PD |  |
| MD1R_c | G-B | 1.258 / 1.258 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1R_c | D-S | 1.066 / 1.066 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_c | D-B | 1.066 / 1.066 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1R_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |

### Junction forward bias, largest over every run (limit 0.30 V)

| device or well | junction | worst forward bias, bench / independent (V) | where | |
|---|---|---|---|---|
| MBN_a | DB | 0.056 / 0.056 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_b | DB | 0.056 / 0.056 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBN_c | DB | 0.056 / 0.056 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MBN_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_a | DB | 0.258 / 0.258 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_b | DB | 0.247 / 0.247 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MBP_c | DB | 0.243 / 0.243 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MBP_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_a | DB | 0.052 / 0.052 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_b | DB | 0.055 / 0.055 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1N_c | DB | 0.058 / 0.058 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MD1N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_a | DB | 0.097 / 0.097 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MD1P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_b | DB | 0.098 / 0.098 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1P_c | DB | 0.102 / 0.102 | 2.4 V, mos_ss, -40 C, 5.25pF PU>pattern |  |
| MD1P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_a | DB | 0.034 / 0.034 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MD1R_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_b | DB | 0.060 / 0.060 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MD1R_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD1R_c | DB | 0.066 / 0.066 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MD1R_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_a | DB | 0.068 / 0.068 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MD4N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_b | DB | 0.066 / 0.066 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MD4N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4N_c | DB | 0.066 / 0.066 | 2.4 V, mos_ss, -40 C, 5.25pF Z1>pattern |  |
| MD4N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_a | DB | 0.082 / 0.082 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_b | DB | 0.083 / 0.083 | 1.2 V, mos_ss, 27 C, PD>PU |  |
| MD4P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4P_c | DB | 0.083 / 0.083 | 1.2 V, mos_ss, 125 C, 5.25pF PD>PD1 |  |
| MD4P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_a | DB | 0.022 / 0.022 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>PD |  |
| MD4R_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_b | DB | 0.019 / 0.019 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>PD |  |
| MD4R_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MD4R_c | DB | 0.009 / 0.009 | 2.4 V, mos_ss, 27 C, 5.25pF PD1>PD |  |
| MD4R_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MFN_T | DB | 0.618 / 0.618 | 1.2 V, mos_ss, -40 C, Z1>PD | unmet list |
| MFN_T | SB | 0.080 / 0.080 | 1.2 V, mos_ss, -40 C, 5.25pF PU>PD |  |
| MFP_T | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, Z0>PU |  |
| MFP_T | SB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MHN_T | DB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHN_T | SB | 0.290 / 0.290 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MHP_T | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MHP_T | SB | 0.373 / 0.373 | 1.2 V, mos_ss, -40 C, Z0>PU | unmet list |
| MLN_T | DB | 0.290 / 0.290 | 1.2 V, mos_ss, -40 C, PU>PD |  |
| MLN_T | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MLP_T | DB | 0.373 / 0.373 | 1.2 V, mos_ss, -40 C, Z0>PU | unmet list |
| MLP_T | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_a | DB | 0.056 / 0.056 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_b | DB | 0.056 / 0.056 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN1_c | DB | 0.056 / 0.056 | 2.4 V, mos_fs, -40 C, PD>PU |  |
| MN1_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_a | DB | 0.165 / 0.165 | 1.2 V, mos_tt, 125 C, PU>Z0 |  |
| MN2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_b | DB | 0.173 / 0.173 | 2.4 V, mos_ff, 125 C, Z1>PD1 |  |
| MN2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN2_c | DB | 0.169 / 0.169 | 2.4 V, mos_ff, 125 C, PU>PD1 |  |
| MN2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_a | DB | 0.228 / 0.228 | 2.4 V, mos_tt, 125 C, Z1>Z0 |  |
| MN3_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_b | DB | 0.281 / 0.281 | 2.4 V, mos_ff, 125 C, Z1>PD1 |  |
| MN3_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MN3_c | DB | 0.282 / 0.282 | 2.4 V, mos_sf, 125 C, Z1>PD1 |  |
| MN3_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_a | DB | 0.258 / 0.258 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_b | DB | 0.247 / 0.247 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP1_c | DB | 0.243 / 0.243 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP1_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_a | DB | 0.194 / 0.194 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP2_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_b | DB | 0.196 / 0.196 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP2_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP2_c | DB | 0.194 / 0.194 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MP2_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_a | DB | 0.261 / 0.261 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MP3_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_b | DB | 0.271 / 0.271 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MP3_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MP3_c | DB | 0.275 / 0.275 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MP3_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN2_T | DB | 0.080 / 0.080 | 1.2 V, mos_ss, -40 C, 5.25pF PU>PD |  |
| MRN2_T | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRN_T | DB | 0.618 / 0.618 | 1.2 V, mos_ss, -40 C, Z1>PD | unmet list |
| MRN_T | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP2_T | DB | 0.143 / 0.143 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MRP2_T | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| MRP_T | DB | 0.273 / 0.273 | 1.2 V, mos_ss, 27 C, Z0>PU |  |
| MRP_T | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, PU>PD |  |
| NWell GN3 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_sf, 125 C, power-up VDD first 10000ns |  |
| NWell IOVDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| NWell NP1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_sf, 125 C, power-up VDD first 10000ns |  |
| NWell NP1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 125 C, power-up VDD first 10000ns |  |
| NWell NP1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 125 C, power-up VDD first 10000ns |  |
| NWell NP2_a | SUB-NW | 0.019 / 0.019 | 1.2 V, mos_ff, -40 C, 5.25pF PU>pattern |  |
| NWell NP2_b | SUB-NW | 0.017 / 0.017 | 1.2 V, mos_sf, 27 C, 5.25pF PU>pattern |  |
| NWell NP2_c | SUB-NW | 0.016 / 0.016 | 1.2 V, mos_sf, 27 C, 5.25pF PU>pattern |  |
| NWell NRP_T | SUB-NW | 0.029 / 0.029 | 1.2 V, mos_ff, 27 C, PD>PU |  |
| NWell VDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| NWell X4_a | SUB-NW | 0.056 / 0.056 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| NWell X4_b | SUB-NW | 0.052 / 0.052 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| NWell X4_c | SUB-NW | 0.043 / 0.043 | 2.4 V, mos_ss, 27 C, Z1>PD |  |
| isolbox GP3 | PW-NW | 0.097 / 0.097 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| isolbox GP3 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_a | PW-NW | 0.413 / 0.413 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | **NOT LISTED** |
| isolbox NN1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_b | PW-NW | 0.413 / 0.413 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | **NOT LISTED** |
| isolbox NN1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN1_c | PW-NW | 0.413 / 0.413 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | **NOT LISTED** |
| isolbox NN1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN2_a | PW-NW | 0.413 / 0.413 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | **NOT LISTED** |
| isolbox NN2_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN2_b | PW-NW | 0.413 / 0.413 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | **NOT LISTED** |
| isolbox NN2_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NN2_c | PW-NW | 0.413 / 0.413 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | **NOT LISTED** |
| isolbox NN2_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NR_T | PW-NW | 0.414 / 0.414 | 2.4 V, mos_fs, -40 C, power-up VDD first 10ns | **NOT LISTED** |
| isolbox NR_T | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox VG2 | PW-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox VG2 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_a | PW-NW | 0.041 / 0.041 | 2.4 V, mos_ss, 27 C, 5.25pF Z0>PU |  |
| isolbox X1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_b | PW-NW | 0.040 / 0.040 | 2.4 V, mos_ss, 27 C, Z0>PU |  |
| isolbox X1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox X1_c | PW-NW | 0.040 / 0.040 | 1.2 V, mos_ss, 27 C, 5.25pF Z0>PU |  |
| isolbox X1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |

## The stage at the stated load: codes, reference pad, spread, data rate (post-layout)

PAD load 5.25 pF (load.stated 5 pF and the pad's own 0.25 pF), 27 C. Each corner's code as the detectors give it (Table I, frast/assemblies/pvt/table1.toml; 2×VDD output buffer paper, Section II-C: slow all three paths, typical a and b, fast a alone), the pull-down side by NS/NF, the pull-up side by PS/PF; 'all' is every path on (the uncompensated stage). Delay from the 50 % point of the input that turns the paths on; slew 10-90 %; IOVDD peak current and energy over the edge and its hold (bench / independent .meas deck).

| VDDIO | corner | code N / P | fall delay (ps) | fall slew (ps) | rise delay (ps) | rise slew (ps) | rise IOVDD peak (mA) | rise IOVDD energy (pJ) | all: fall slew (ps) | all: rise slew (ps) |
|---|---|---|---|---|---|---|---|---|---|---|
| 2.4 V | mos_tt | typical / typical | 882.9 / 882.9 | 772.6 / 772.6 | 902.9 / 902.9 | 1196.7 / 1196.7 | 10.367 / 10.367 | 34.8560 / 34.8517 | 701.7 / 701.7 | 1076.0 / 1076.0 |
| 2.4 V | mos_ss | slow / slow | 989.8 / 989.8 | 815.5 / 815.5 | 1044.4 / 1044.4 | 1335.1 / 1335.1 | 9.047 / 9.047 | 34.6179 / 34.6134 | 815.5 / 815.5 | 1335.1 / 1335.1 |
| 2.4 V | mos_ff | fast / fast | 819.5 / 819.5 | 807.6 / 807.6 | 818.1 / 818.1 | 1120.9 / 1120.8 | 11.312 / 11.312 | 35.0451 / 35.0422 | 618.2 / 618.2 | 838.7 / 838.7 |
| 2.4 V | mos_sf | slow / fast | 846.7 / 846.6 | 749.4 / 749.4 | 949.8 / 949.8 | 1264.2 / 1264.2 | 9.893 / 9.893 | 34.7513 / 34.7475 | 748.9 / 748.9 | 946.9 / 946.9 |
| 2.4 V | mos_fs | fast / slow | 953.5 / 953.5 | 862.5 / 862.5 | 904.6 / 904.6 | 1204.6 / 1204.6 | 10.194 / 10.194 | 34.9106 / 34.9062 | 665.3 / 665.3 | 1204.6 / 1204.5 |
| 1.2 V | mos_tt | typical / typical | 753.2 / 753.2 | 687.4 / 687.4 | 764.4 / 764.4 | 1097.3 / 1097.3 | 7.032 / 7.032 | 9.3886 / 9.3864 | 626.7 / 626.7 | 993.7 / 993.7 |
| 1.2 V | mos_ss | slow / slow | 846.1 / 846.1 | 711.1 / 711.1 | 926.2 / 926.2 | 1269.2 / 1269.2 | 5.892 / 5.892 | 9.3048 / 9.3026 | 711.1 / 711.1 | 1269.2 / 1269.2 |
| 1.2 V | mos_ff | fast / fast | 690.7 / 690.7 | 728.0 / 728.0 | 678.1 / 678.1 | 1023.4 / 1023.4 | 7.740 / 7.740 | 9.4451 / 9.4437 | 561.8 / 561.8 | 778.5 / 778.5 |
| 1.2 V | mos_sf | slow / fast | 718.9 / 718.9 | 655.9 / 655.9 | 795.9 / 795.9 | 1160.3 / 1160.3 | 6.752 / 6.752 | 9.3462 / 9.3444 | 655.3 / 655.3 | 883.3 / 883.3 |
| 1.2 V | mos_fs | fast / slow | 810.0 / 810.0 | 774.6 / 774.6 | 765.8 / 765.8 | 1093.4 / 1093.4 | 6.938 / 6.938 | 9.4017 / 9.3996 | 602.3 / 602.3 | 1093.3 / 1093.3 |

The kit's sg13g2_IOPadTriOut16mA (typ_1p2V_3p3V_25C Liberty, its data arc at 5 pF, frast/kitpad.py): rise delay 2087 ps, slew 1367 ps; fall delay 1834 ps, slew 1281 ps (at 3.3 V, 16 mA).

Slew spread over the five corners (slowest less fastest), with each corner's code and with every path on; the gates: the typical corner's slew with its code within half a bit of the spec's data rate and within the reference pad's, the compensated spread no larger than the uncompensated.

| figure | value | limit | |
|---|---|---|---|
| `floorplan under rails` | 1980.26 um2 | 0 um2 | UNMET |
| `slew PDcode>PUcode 1.2V mos_tt 27C 5.25pF` | 1097.3 ps | 1250 ps | met |
| `slew PDcode>PUcode 2.4V mos_tt 27C 5.25pF` | 1196.7 ps | 1250 ps | met |
| `slew PUcode>PDcode 1.2V mos_tt 27C 5.25pF` | 687.4 ps | 1250 ps | met |
| `slew PUcode>PDcode 2.4V mos_tt 27C 5.25pF` | 772.6 ps | 1250 ps | met |
| `spread slew fall 1.2V 5.25pF compensated` | 118.7 ps | 149.3 ps | met |
| `spread slew fall 2.4V 5.25pF compensated` | 113.1 ps | 197.3 ps | met |
| `spread slew rise 1.2V 5.25pF compensated` | 245.7 ps | 490.6 ps | met |
| `spread slew rise 2.4V 5.25pF compensated` | 214.2 ps | 496.4 ps | met |
| `spread slew rise 2.4V 5.25pF uncompensated` | 496.4 ps | - | |
| `spread slew fall 2.4V 5.25pF uncompensated` | 197.3 ps | - | |
| `spread slew rise 1.2V 5.25pF uncompensated` | 490.6 ps | - | |
| `spread slew fall 1.2V 5.25pF uncompensated` | 149.3 ps | - | |

Highest data rate (bit/s at which PAD goes 10 % to 90 % within half a bit: one over twice the slower edge's slew), at the stated load:

| VDDIO | corner | with the code (Mbit/s) | every path on (Mbit/s) |
|---|---|---|---|
| 2.4 V | mos_tt | 418 | 465 |
| 2.4 V | mos_ss | 375 | 375 |
| 1.2 V | mos_tt | 456 | 503 |
| 1.2 V | mos_ss | 394 | 394 |

### Floor plan in the pad slot

Area: 73.92 x 42.40 um = 3134 um2, against the pad slot's 80 x 180 um = 14400 um2 (21.8 %); placed at x 3.04, y 5 um (`slot_place`): inside the slot. The ring's rails (sg13g2_IOPadTriOut16mA's LEF, full-width pins) cross the slot on Metal3 to TopMetal2; a pad's own devices and wiring belong in FEOL, Metal1 and Metal2 under them. The stage's own area on each rail layer under a rail of that layer:

| layer | area under the rails (um2) |
|---|---|
| Metal3 | 271.35 |
| Metal4 | 46.74 |
| Metal5 | 909.10 |
| TopMetal1 | 753.06 |
| TopMetal2 | 0.00 |

## Reported, not gated: the other power-up order, the supply tolerances

The pad requires VDD up first (supply.power_up_first); the runs in that order count with the held-state bench above. Below, per scenario, the largest terminal pair and the largest junction forward bias of any device (bench / independent).

| figure | device, pair | bench / independent (V) | where |
|---|---|---|---|
| `reported VDDIO 2.16 V, VDD 1.08 V: worst forward` | MFN_T DB | 0.579 / 0.579 | mos_ss, -40 C, Z1>PD |
| `reported VDDIO 2.16 V, VDD 1.08 V: worst pair` | MN3_a GS | 1.246 / 1.246 | mos_ff, 125 C, PU>PD |
| `reported VDDIO 2.16 V, VDD 1.32 V: worst forward` | MFN_T DB | 0.637 / 0.637 | mos_ss, -40 C, PU>PD |
| `reported VDDIO 2.16 V, VDD 1.32 V: worst pair` | MBP_c GD | 1.400 / 1.400 | mos_ss, -40 C, PU>PD |
| `reported VDDIO 2.64 V, VDD 1.08 V: worst forward` | MFN_T DB | 0.574 / 0.574 | mos_ss, -40 C, Z1>PD |
| `reported VDDIO 2.64 V, VDD 1.08 V: worst pair` | MHN_T GS | 1.624 / 1.624 | mos_ss, -40 C, PU>PD |
| `reported VDDIO 2.64 V, VDD 1.32 V: worst forward` | MFN_T DB | 0.630 / 0.630 | mos_ss, -40 C, PU1>PD |
| `reported VDDIO 2.64 V, VDD 1.32 V: worst pair` | MN3_a GS | 1.527 / 1.527 | mos_ff, 125 C, PU>PD |
| `reported power-up VDDIO first: worst forward` | MRN2_T DB | 0.875 / 0.875 | mos_ss, -40 C, power-up VDDIO first 10ns |
| `reported power-up VDDIO first: worst pair` | MD1P_b GD | 2.400 / 2.400 | mos_ss, -40 C, power-up VDDIO first 10ns |

## Cost against the stage it replaces

Baseline: `baseline_2high.json`: the first frast_drvslice, one two-high path (8 um of gate), post-layout, 100 fF; its stage would be three of them

| figure | baseline | this stage | ratio |
|---|---|---|---|
| area (um2) | 42.4 | 3134.2 | 73.99 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 326.5 | 0.52 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 184.3 | 0.18 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 4.9758 | 7.93 |
| delay PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 395.5 | 0.51 |
| slew PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 213.5 | 0.16 |
| energy PD1>PU1 (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 4.6666 | 7.46 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 316.3 | 0.86 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 234.1 | 0.34 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 1.8913 | 11.41 |
| delay PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 392.0 | 0.85 |
| slew PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 277.8 | 0.33 |
| energy PD1>PU1 (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 1.7696 | 10.73 |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 467.1 | 1.48 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 179.8 | 0.36 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 1.2648 | - |
| delay PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 543.9 | 1.44 |
| slew PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 197.2 | 0.33 |
| energy PU1>PD1 (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 1.1912 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 438.2 | 2.36 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 191.3 | 0.62 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.5198 | - |
| delay PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 512.6 | 2.33 |
| slew PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 205.0 | 0.58 |
| energy PU1>PD1 (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.4913 | - |
| delay PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 623.3 | 300.6 | 0.48 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_tt (ps) | 1046.4 | 139.4 | 0.13 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_tt (pJ) | 0.6276 | 5.1943 | 8.28 |
| delay PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 777.6 | 364.9 | 0.47 |
| slew PD>PU (baseline PD>PU), 2.4 V mos_ss (ps) | 1300.3 | 161.1 | 0.12 |
| energy PD>PU (baseline PD>PU), 2.4 V mos_ss (pJ) | 0.6258 | 4.8777 | 7.79 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 369.6 | 294.7 | 0.80 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_tt (ps) | 690.3 | 167.0 | 0.24 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_tt (pJ) | 0.1658 | 2.0045 | 12.09 |
| delay PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 460.0 | 364.8 | 0.79 |
| slew PD>PU (baseline PD>PU), 1.2 V mos_ss (ps) | 840.9 | 198.2 | 0.24 |
| energy PD>PU (baseline PD>PU), 1.2 V mos_ss (pJ) | 0.1649 | 1.8788 | 11.39 |
| delay PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 316.3 | 444.0 | 1.40 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_tt (ps) | 499.7 | 146.7 | 0.29 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_tt (pJ) | -0.0031 | 1.3577 | - |
| delay PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 378.1 | 519.0 | 1.37 |
| slew PU>PD (baseline PU>PD), 2.4 V mos_ss (ps) | 593.0 | 161.1 | 0.27 |
| energy PU>PD (baseline PU>PD), 2.4 V mos_ss (pJ) | -0.0028 | 1.2836 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 185.4 | 421.5 | 2.27 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_tt (ps) | 306.8 | 146.2 | 0.48 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_tt (pJ) | -0.0016 | 0.5664 | - |
| delay PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 219.9 | 494.4 | 2.25 |
| slew PU>PD (baseline PU>PD), 1.2 V mos_ss (ps) | 353.6 | 155.8 | 0.44 |
| energy PU>PD (baseline PU>PD), 1.2 V mos_ss (pJ) | -0.0015 | 0.5377 | - |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 616.1 | 322.0 | 0.52 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (ps) | 1046.4 | 185.7 | 0.18 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_tt (pJ) | 0.6237 | 4.9036 | 7.86 |
| delay Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 768.7 | 389.8 | 0.51 |
| slew Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (ps) | 1300.3 | 215.1 | 0.17 |
| energy Z0>PU1 (baseline Z0>PU), 2.4 V mos_ss (pJ) | 0.6219 | 4.5936 | 7.39 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 361.7 | 309.9 | 0.86 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (ps) | 690.3 | 236.3 | 0.34 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_tt (pJ) | 0.1638 | 1.8445 | 11.26 |
| delay Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 450.2 | 383.8 | 0.85 |
| slew Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (ps) | 840.9 | 279.9 | 0.33 |
| energy Z0>PU1 (baseline Z0>PU), 1.2 V mos_ss (pJ) | 0.163 | 1.7229 | 10.57 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 313.2 | 461.9 | 1.47 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (ps) | 499.6 | 184.7 | 0.37 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_tt (pJ) | 0.0026 | 1.0076 | 387.54 |
| delay Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 374.4 | 537.6 | 1.44 |
| slew Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (ps) | 593.1 | 202.8 | 0.34 |
| energy Z1>PD1 (baseline Z1>PD), 2.4 V mos_ss (pJ) | 0.0026 | 0.9386 | 361.00 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 182.0 | 431.3 | 2.37 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (ps) | 306.7 | 198.9 | 0.65 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_tt (pJ) | 0.0012 | 0.3911 | 325.92 |
| delay Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 216.0 | 504.6 | 2.34 |
| slew Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (ps) | 353.7 | 213.5 | 0.60 |
| energy Z1>PD1 (baseline Z1>PD), 1.2 V mos_ss (pJ) | 0.0012 | 0.3648 | 304.00 |
| IOVDD leakage in PU1 (baseline PU), 2.4 V mos_tt (nA) | 0.1139 | 7839.3795 | - |
| IOVDD leakage in PU1 (baseline PU), 2.4 V mos_ss (nA) | 0.0227 | 6354.4299 | - |
| IOVDD leakage in PU1 (baseline PU), 1.2 V mos_tt (nA) | 0.1096 | 6827.9927 | - |
| IOVDD leakage in PU1 (baseline PU), 1.2 V mos_ss (nA) | 0.022 | 5750.1688 | - |
| IOVDD leakage in PD1 (baseline PD), 2.4 V mos_tt (nA) | 0.0908 | 1730.5781 | - |
| IOVDD leakage in PD1 (baseline PD), 2.4 V mos_ss (nA) | 0.0056 | 1451.2287 | - |
| IOVDD leakage in PD1 (baseline PD), 1.2 V mos_tt (nA) | 0.0867 | 1728.6025 | - |
| IOVDD leakage in PD1 (baseline PD), 1.2 V mos_ss (nA) | 0.0052 | 1449.0735 | - |
| IOVDD leakage in Z0 (baseline Z0), 2.4 V mos_tt (nA) | 0.0908 | 1730.5779 | - |
| IOVDD leakage in Z0 (baseline Z0), 2.4 V mos_ss (nA) | 0.0055 | 1451.2286 | - |
| IOVDD leakage in Z0 (baseline Z0), 1.2 V mos_tt (nA) | 0.0867 | 1728.6021 | - |
| IOVDD leakage in Z0 (baseline Z0), 1.2 V mos_ss (nA) | 0.0052 | 1449.0729 | - |
| IOVDD leakage in Z1 (baseline Z1), 2.4 V mos_tt (nA) | -0.0 | 2.6798 | - |
| IOVDD leakage in Z1 (baseline Z1), 2.4 V mos_ss (nA) | -0.0 | 1.7066 | - |
| IOVDD leakage in Z1 (baseline Z1), 1.2 V mos_tt (nA) | -0.0 | 2.3526 | - |
| IOVDD leakage in Z1 (baseline Z1), 1.2 V mos_ss (nA) | -0.0 | 1.4826 | - |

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
| layout | 4.8 |
| signoff_gds | 4.8 |
| unique | 5.0 |
| array | 5.1 |
| flat_schematic | 0.3 |
| lvs | 10.5 |
| lvs_array | 17.6 |
| lef | 1.1 |
| drc | 39.0 |
| drc_array | 53.8 |
| derivation | 29.1 |
| pex | 96.1 |
| sims | 166.7 |
| codes | 476.2 |
| power_up | 535.4 |
| tolerance | 671.7 |
| held | 826.1 |
| stress | 826.6 |
| figures | 0.2 |
| unmet | 828.2 |
| damages | 833.6 |
| order | 867.7 |
| remeasure | 926.0 |
