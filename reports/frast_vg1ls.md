# frast_vg1ls

frast_vg1ls: the Vg1 generator, three level shifters Vg1a, Vg1b, Vg1c from Pa, Pb, Pc.

- Area: 79.00 x 91.00 um = 7189.0 um2 (prBoundary).
- Devices (hand-written schematic): MBR_BI sg13_lv_pmos w=0.15u l=10u ng=1 (D VB, G IOVSS, S VDD, B VDD); MBD_BI sg13_lv_nmos w=2u l=1u ng=1 (D VB, G VB, S IOVSS, B IOVSS); MXR_BI sg13_lv_pmos w=0.15u l=10u ng=1 (D X_BI, G IOVSS, S VDD, B VDD); MXC_BI sg13_lv_nmos w=4u l=4u ng=1 (D IOVSS, G X_BI, S IOVSS, B IOVSS); MBS_BI sg13_lv_pmos w=0.3u l=0.13u ng=1 (D VB, G X_BI, S VDD, B VDD); MI1N_a sg13_lv_nmos w=0.3u l=0.13u ng=1 (D PB_a, G Pa, S IOVSS, B IOVSS); MI1P_a sg13_lv_pmos w=0.6u l=0.13u ng=1 (D PB_a, G Pa, S VDD, B VDD); MI2N_a sg13_lv_nmos w=0.3u l=0.13u ng=1 (D PP_a, G PB_a, S IOVSS, B IOVSS); MI2P_a sg13_lv_pmos w=0.6u l=0.13u ng=1 (D PP_a, G PB_a, S VDD, B VDD); MRAN_a sg13_lv_nmos w=0.15u l=1u ng=1 (D DA_a, G VDD, S PB_a, B IOVSS); MRAP_a sg13_lv_pmos w=0.15u l=1u ng=1 (D DA_a, G IOVSS, S PB_a, B VDD); MCA_a sg13_lv_nmos w=1.5u l=1.5u ng=1 (D IOVSS, G DA_a, S IOVSS, B IOVSS); MRBN_a sg13_lv_nmos w=0.15u l=1u ng=1 (D DB_a, G VDD, S PP_a, B IOVSS); MRBP_a sg13_lv_pmos w=0.15u l=1u ng=1 (D DB_a, G IOVSS, S PP_a, B VDD); MCB_a sg13_lv_nmos w=1.5u l=1.5u ng=1 (D IOVSS, G DB_a, S IOVSS, B IOVSS); MPD1_a sg13_lv_pmos w=2u l=0.3u ng=1 (D MD1_a, G MD1_a, S IOVDD, B IOVDD); MND11_a sg13_lv_nmos w=1u l=0.13u ng=1 (D MD1_a, G MD1_a, S E11_a, B E11_a); MNB11_a sg13_lv_nmos w=0.5u l=0.13u ng=1 (D MD1_a, G V09, S E11_a, B E11_a); MND21_a sg13_lv_nmos w=1u l=0.13u ng=1 (D E11_a, G E11_a, S E21_a, B E21_a); MNB21_a sg13_lv_nmos w=0.5u l=0.13u ng=1 (D E11_a, G V09, S E21_a, B E21_a); MNC1_a sg13_lv_nmos w=4u l=0.13u ng=1 (D E21_a, G V09, S A1_a, B A1_a); MNK1_a sg13_lv_nmos w=0.15u l=1u ng=1 (D A1_a, G VB, S IOVSS, B IOVSS); MNW1_a sg13_lv_nmos w=0.15u l=0.13u ng=1 (D A1_a, G PP_a, S W1_a, B IOVSS); MNWB1_a sg13_lv_nmos w=1.2u l=1u ng=1 (D W1_a, G VB, S IOVSS, B IOVSS); MNS1_a sg13_lv_nmos w=2u l=0.13u ng=1 (D A1_a, G PP_a, S S1_a, B IOVSS); MNT1_a sg13_lv_nmos w=2u l=0.13u ng=1 (D S1_a, G DA_a, S IOVSS, B IOVSS); MPD2_a sg13_lv_pmos w=2u l=0.3u ng=1 (D MD2_a, G MD2_a, S IOVDD, B IOVDD); MND12_a sg13_lv_nmos w=1u l=0.13u ng=1 (D MD2_a, G MD2_a, S E12_a, B E12_a); MNB12_a sg13_lv_nmos w=0.5u l=0.13u ng=1 (D MD2_a, G V09, S E12_a, B E12_a); MND22_a sg13_lv_nmos w=1u l=0.13u ng=1 (D E12_a, G E12_a, S E22_a, B E22_a); MNB22_a sg13_lv_nmos w=0.5u l=0.13u ng=1 (D E12_a, G V09, S E22_a, B E22_a); MNC2_a sg13_lv_nmos w=4u l=0.13u ng=1 (D E22_a, G V09, S A2_a, B A2_a); MNK2_a sg13_lv_nmos w=0.15u l=1u ng=1 (D A2_a, G VB, S IOVSS, B IOVSS); MNW2_a sg13_lv_nmos w=0.15u l=0.13u ng=1 (D A2_a, G PB_a, S W2_a, B IOVSS); MNWB2_a sg13_lv_nmos w=1.2u l=1u ng=1 (D W2_a, G VB, S IOVSS, B IOVSS); MNS2_a sg13_lv_nmos w=2u l=0.13u ng=1 (D A2_a, G PB_a, S S2_a, B IOVSS); MNT2_a sg13_lv_nmos w=2u l=0.13u ng=1 (D S2_a, G DB_a, S IOVSS, B IOVSS); MPM1_a sg13_lv_pmos w=4u l=0.3u ng=1 (D O_a, G MD1_a, S IOVDD, B IOVDD); MPN2_a sg13_lv_pmos w=2u l=0.3u ng=1 (D N2_a, G MD2_a, S IOVDD, B IOVDD); MNN2_a sg13_lv_nmos w=1u l=0.5u ng=1 (D N2_a, G N2_a, S VG2, B VG2); MNM2_a sg13_lv_nmos w=2u l=0.5u ng=1 (D O_a, G N2_a, S VG2, B VG2); MB1P_a sg13_lv_pmos w=2u l=0.13u ng=1 (D Qa, G O_a, S IOVDD, B IOVDD); MB1N_a sg13_lv_nmos w=1u l=0.13u ng=1 (D Qa, G O_a, S VG2, B VG2); MI1N_b sg13_lv_nmos w=0.3u l=0.13u ng=1 (D PB_b, G Pb, S IOVSS, B IOVSS); MI1P_b sg13_lv_pmos w=0.6u l=0.13u ng=1 (D PB_b, G Pb, S VDD, B VDD); MI2N_b sg13_lv_nmos w=0.3u l=0.13u ng=1 (D PP_b, G PB_b, S IOVSS, B IOVSS); MI2P_b sg13_lv_pmos w=0.6u l=0.13u ng=1 (D PP_b, G PB_b, S VDD, B VDD); MRAN_b sg13_lv_nmos w=0.15u l=1u ng=1 (D DA_b, G VDD, S PB_b, B IOVSS); MRAP_b sg13_lv_pmos w=0.15u l=1u ng=1 (D DA_b, G IOVSS, S PB_b, B VDD); MCA_b sg13_lv_nmos w=1.5u l=1.5u ng=1 (D IOVSS, G DA_b, S IOVSS, B IOVSS); MRBN_b sg13_lv_nmos w=0.15u l=1u ng=1 (D DB_b, G VDD, S PP_b, B IOVSS); MRBP_b sg13_lv_pmos w=0.15u l=1u ng=1 (D DB_b, G IOVSS, S PP_b, B VDD); MCB_b sg13_lv_nmos w=1.5u l=1.5u ng=1 (D IOVSS, G DB_b, S IOVSS, B IOVSS); MPD1_b sg13_lv_pmos w=2u l=0.3u ng=1 (D MD1_b, G MD1_b, S IOVDD, B IOVDD); MND11_b sg13_lv_nmos w=1u l=0.13u ng=1 (D MD1_b, G MD1_b, S E11_b, B E11_b); MNB11_b sg13_lv_nmos w=0.5u l=0.13u ng=1 (D MD1_b, G V09, S E11_b, B E11_b); MND21_b sg13_lv_nmos w=1u l=0.13u ng=1 (D E11_b, G E11_b, S E21_b, B E21_b); MNB21_b sg13_lv_nmos w=0.5u l=0.13u ng=1 (D E11_b, G V09, S E21_b, B E21_b); MNC1_b sg13_lv_nmos w=4u l=0.13u ng=1 (D E21_b, G V09, S A1_b, B A1_b); MNK1_b sg13_lv_nmos w=0.15u l=1u ng=1 (D A1_b, G VB, S IOVSS, B IOVSS); MNW1_b sg13_lv_nmos w=0.15u l=0.13u ng=1 (D A1_b, G PP_b, S W1_b, B IOVSS); MNWB1_b sg13_lv_nmos w=1.2u l=1u ng=1 (D W1_b, G VB, S IOVSS, B IOVSS); MNS1_b sg13_lv_nmos w=2u l=0.13u ng=1 (D A1_b, G PP_b, S S1_b, B IOVSS); MNT1_b sg13_lv_nmos w=2u l=0.13u ng=1 (D S1_b, G DA_b, S IOVSS, B IOVSS); MPD2_b sg13_lv_pmos w=2u l=0.3u ng=1 (D MD2_b, G MD2_b, S IOVDD, B IOVDD); MND12_b sg13_lv_nmos w=1u l=0.13u ng=1 (D MD2_b, G MD2_b, S E12_b, B E12_b); MNB12_b sg13_lv_nmos w=0.5u l=0.13u ng=1 (D MD2_b, G V09, S E12_b, B E12_b); MND22_b sg13_lv_nmos w=1u l=0.13u ng=1 (D E12_b, G E12_b, S E22_b, B E22_b); MNB22_b sg13_lv_nmos w=0.5u l=0.13u ng=1 (D E12_b, G V09, S E22_b, B E22_b); MNC2_b sg13_lv_nmos w=4u l=0.13u ng=1 (D E22_b, G V09, S A2_b, B A2_b); MNK2_b sg13_lv_nmos w=0.15u l=1u ng=1 (D A2_b, G VB, S IOVSS, B IOVSS); MNW2_b sg13_lv_nmos w=0.15u l=0.13u ng=1 (D A2_b, G PB_b, S W2_b, B IOVSS); MNWB2_b sg13_lv_nmos w=1.2u l=1u ng=1 (D W2_b, G VB, S IOVSS, B IOVSS); MNS2_b sg13_lv_nmos w=2u l=0.13u ng=1 (D A2_b, G PB_b, S S2_b, B IOVSS); MNT2_b sg13_lv_nmos w=2u l=0.13u ng=1 (D S2_b, G DB_b, S IOVSS, B IOVSS); MPM1_b sg13_lv_pmos w=4u l=0.3u ng=1 (D O_b, G MD1_b, S IOVDD, B IOVDD); MPN2_b sg13_lv_pmos w=2u l=0.3u ng=1 (D N2_b, G MD2_b, S IOVDD, B IOVDD); MNN2_b sg13_lv_nmos w=1u l=0.5u ng=1 (D N2_b, G N2_b, S VG2, B VG2); MNM2_b sg13_lv_nmos w=2u l=0.5u ng=1 (D O_b, G N2_b, S VG2, B VG2); MB1P_b sg13_lv_pmos w=2u l=0.13u ng=1 (D Qb, G O_b, S IOVDD, B IOVDD); MB1N_b sg13_lv_nmos w=1u l=0.13u ng=1 (D Qb, G O_b, S VG2, B VG2); MI1N_c sg13_lv_nmos w=0.3u l=0.13u ng=1 (D PB_c, G Pc, S IOVSS, B IOVSS); MI1P_c sg13_lv_pmos w=0.6u l=0.13u ng=1 (D PB_c, G Pc, S VDD, B VDD); MI2N_c sg13_lv_nmos w=0.3u l=0.13u ng=1 (D PP_c, G PB_c, S IOVSS, B IOVSS); MI2P_c sg13_lv_pmos w=0.6u l=0.13u ng=1 (D PP_c, G PB_c, S VDD, B VDD); MRAN_c sg13_lv_nmos w=0.15u l=1u ng=1 (D DA_c, G VDD, S PB_c, B IOVSS); MRAP_c sg13_lv_pmos w=0.15u l=1u ng=1 (D DA_c, G IOVSS, S PB_c, B VDD); MCA_c sg13_lv_nmos w=1.5u l=1.5u ng=1 (D IOVSS, G DA_c, S IOVSS, B IOVSS); MRBN_c sg13_lv_nmos w=0.15u l=1u ng=1 (D DB_c, G VDD, S PP_c, B IOVSS); MRBP_c sg13_lv_pmos w=0.15u l=1u ng=1 (D DB_c, G IOVSS, S PP_c, B VDD); MCB_c sg13_lv_nmos w=1.5u l=1.5u ng=1 (D IOVSS, G DB_c, S IOVSS, B IOVSS); MPD1_c sg13_lv_pmos w=2u l=0.3u ng=1 (D MD1_c, G MD1_c, S IOVDD, B IOVDD); MND11_c sg13_lv_nmos w=1u l=0.13u ng=1 (D MD1_c, G MD1_c, S E11_c, B E11_c); MNB11_c sg13_lv_nmos w=0.5u l=0.13u ng=1 (D MD1_c, G V09, S E11_c, B E11_c); MND21_c sg13_lv_nmos w=1u l=0.13u ng=1 (D E11_c, G E11_c, S E21_c, B E21_c); MNB21_c sg13_lv_nmos w=0.5u l=0.13u ng=1 (D E11_c, G V09, S E21_c, B E21_c); MNC1_c sg13_lv_nmos w=4u l=0.13u ng=1 (D E21_c, G V09, S A1_c, B A1_c); MNK1_c sg13_lv_nmos w=0.15u l=1u ng=1 (D A1_c, G VB, S IOVSS, B IOVSS); MNW1_c sg13_lv_nmos w=0.15u l=0.13u ng=1 (D A1_c, G PP_c, S W1_c, B IOVSS); MNWB1_c sg13_lv_nmos w=1.2u l=1u ng=1 (D W1_c, G VB, S IOVSS, B IOVSS); MNS1_c sg13_lv_nmos w=2u l=0.13u ng=1 (D A1_c, G PP_c, S S1_c, B IOVSS); MNT1_c sg13_lv_nmos w=2u l=0.13u ng=1 (D S1_c, G DA_c, S IOVSS, B IOVSS); MPD2_c sg13_lv_pmos w=2u l=0.3u ng=1 (D MD2_c, G MD2_c, S IOVDD, B IOVDD); MND12_c sg13_lv_nmos w=1u l=0.13u ng=1 (D MD2_c, G MD2_c, S E12_c, B E12_c); MNB12_c sg13_lv_nmos w=0.5u l=0.13u ng=1 (D MD2_c, G V09, S E12_c, B E12_c); MND22_c sg13_lv_nmos w=1u l=0.13u ng=1 (D E12_c, G E12_c, S E22_c, B E22_c); MNB22_c sg13_lv_nmos w=0.5u l=0.13u ng=1 (D E12_c, G V09, S E22_c, B E22_c); MNC2_c sg13_lv_nmos w=4u l=0.13u ng=1 (D E22_c, G V09, S A2_c, B A2_c); MNK2_c sg13_lv_nmos w=0.15u l=1u ng=1 (D A2_c, G VB, S IOVSS, B IOVSS); MNW2_c sg13_lv_nmos w=0.15u l=0.13u ng=1 (D A2_c, G PB_c, S W2_c, B IOVSS); MNWB2_c sg13_lv_nmos w=1.2u l=1u ng=1 (D W2_c, G VB, S IOVSS, B IOVSS); MNS2_c sg13_lv_nmos w=2u l=0.13u ng=1 (D A2_c, G PB_c, S S2_c, B IOVSS); MNT2_c sg13_lv_nmos w=2u l=0.13u ng=1 (D S2_c, G DB_c, S IOVSS, B IOVSS); MPM1_c sg13_lv_pmos w=4u l=0.3u ng=1 (D O_c, G MD1_c, S IOVDD, B IOVDD); MPN2_c sg13_lv_pmos w=2u l=0.3u ng=1 (D N2_c, G MD2_c, S IOVDD, B IOVDD); MNN2_c sg13_lv_nmos w=1u l=0.5u ng=1 (D N2_c, G N2_c, S VG2, B VG2); MNM2_c sg13_lv_nmos w=2u l=0.5u ng=1 (D O_c, G N2_c, S VG2, B VG2); MB1P_c sg13_lv_pmos w=2u l=0.13u ng=1 (D Qc, G O_c, S IOVDD, B IOVDD); MB1N_c sg13_lv_nmos w=1u l=0.13u ng=1 (D Qc, G O_c, S VG2, B VG2); MB2Pa sg13_lv_pmos w=8.5u l=0.13u ng=5 (D Vg1a, G Qa, S IOVDD, B IOVDD); MB2Na sg13_lv_nmos w=4.25u l=0.13u ng=5 (D Vg1a, G Qa, S VG2, B VG2); MB2Pb sg13_lv_pmos w=1u l=0.13u ng=2 (D Vg1b, G Qb, S IOVDD, B IOVDD); MB2Nb sg13_lv_nmos w=0.5u l=0.13u ng=1 (D Vg1b, G Qb, S VG2, B VG2); MB2Pc sg13_lv_pmos w=2u l=0.13u ng=4 (D Vg1c, G Qc, S IOVDD, B IOVDD); MB2Nc sg13_lv_nmos w=1u l=0.13u ng=2 (D Vg1c, G Qc, S VG2, B VG2)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells
- Committed figures (figures.json): equal the regenerated ones.

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. Loads: Vg1a 43.25 fF, Vg1b 9.5 fF, Vg1c 14 fF.

| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |
|---|---|---|---|---|
| 2.4 V | mos_tt | 11 (4) | follows the model | 33 levels, largest difference 0.001 mV, agrees |
| 2.4 V | mos_ss | 11 (4) | follows the model | 33 levels, largest difference 0.001 mV, agrees |
| 1.2 V | mos_tt | 11 (4) | follows the model | 33 levels, largest difference 0.001 mV, agrees |
| 1.2 V | mos_ss | 11 (4) | follows the model | 33 levels, largest difference 0.001 mV, agrees |

Vectors not simulated (the vector source's SKIP lines), with why:

| supply | inputs (Pa Pb Pc VG2 V09) | model (Vg1a Vg1b Vg1c) | why |
|---|---|---|---|
| 2.4 V | 0 0 0 1 1 | x x x | VG2 leaves its bias: the generator's bias never moves; at 2 x VDD VG2 is VDDIO - VDD and V09 VDD, set by the pad's generators |
| 2.4 V | 0 0 0 0 1 | 0 0 0 | VG2 returns to its bias: the generator's bias never moves; at 2 x VDD VG2 is VDDIO - VDD and V09 VDD, set by the pad's generators |
| 2.4 V | 0 0 0 0 0 | x x x | V09 leaves its bias: the generator's bias never moves; at 2 x VDD VG2 is VDDIO - VDD and V09 VDD, set by the pad's generators |
| 2.4 V | 0 0 0 0 1 | 0 0 0 | V09 returns to its bias: the generator's bias never moves; at 2 x VDD VG2 is VDDIO - VDD and V09 VDD, set by the pad's generators |
| 1.2 V | 0 0 0 1 1 | x x x | VG2 leaves its bias: the generator's bias never moves; at 1 x VDD VG2 is 0 and V09 VDD, set by the pad's generators |
| 1.2 V | 0 0 0 0 1 | 0 0 0 | VG2 returns to its bias: the generator's bias never moves; at 1 x VDD VG2 is 0 and V09 VDD, set by the pad's generators |
| 1.2 V | 0 0 0 0 0 | x x x | V09 leaves its bias: the generator's bias never moves; at 1 x VDD VG2 is 0 and V09 VDD, set by the pad's generators |
| 1.2 V | 0 0 0 0 1 | 0 0 0 | V09 returns to its bias: the generator's bias never moves; at 1 x VDD VG2 is 0 and V09 VDD, set by the pad's generators |

## Held-state bench (post-layout)

360 runs: 12 edges (every ordered pair of the held states L, H, A, BC) at 30 points (2 VDDIO modes x 5 corners x 3 temperatures), each at a PAD load of 0.04325 pF. Each starts from the operating point of its held state, holds it 100 steps, changes inputs break-before-make 50 steps apart and holds the new state 600 steps (step 10 ps). In a Z state an outside driver (50 ohm) holds PAD.

### Edges the stage drives, at 27 C (bench / independent .meas deck)

Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from IOVDD from the edge's first input change to the end of its hold.

| edge | PAD load (pF) | VDDIO | corner | delay (ps) | slew 10-90 % (ps) | IOVDD energy per edge (pJ) |
|---|---|---|---|---|---|---|
| A>BC (fall) | 0.04325 | 2.4 V | mos_ss | 836.1 / 836.1 | 93.1 / 93.1 | 1.8223 / 1.8223 |
| A>L (fall) | 0.04325 | 2.4 V | mos_ss | 836.9 / 836.9 | 92.2 / 92.2 | 0.8845 / 0.8845 |
| BC>A (rise) | 0.04325 | 2.4 V | mos_ss | 932.8 / 932.8 | 92.3 / 92.3 | 2.2552 / 2.2552 |
| BC>H (rise) | 0.04325 | 2.4 V | mos_ss | 933.5 / 933.5 | 93.0 / 93.0 | 0.6445 / 0.6445 |
| H>BC (fall) | 0.04325 | 2.4 V | mos_ss | 836.8 / 836.8 | 92.4 / 92.4 | 0.8846 / 0.8846 |
| H>L (fall) | 0.04325 | 2.4 V | mos_ss | 834.9 / 834.9 | 91.3 / 91.3 | 2.4785 / 2.4785 |
| L>A (rise) | 0.04325 | 2.4 V | mos_ss | 933.6 / 933.6 | 92.7 / 92.7 | 0.6580 / 0.6580 |
| L>H (rise) | 0.04325 | 2.4 V | mos_ss | 932.0 / 932.0 | 92.0 / 92.0 | 1.5776 / 1.5776 |
| A>BC (fall) | 0.04325 | 2.4 V | mos_tt | 693.6 / 693.6 | 79.5 / 79.5 | 2.0049 / 2.0049 |
| A>L (fall) | 0.04325 | 2.4 V | mos_tt | 694.0 / 694.0 | 77.9 / 77.9 | 0.9791 / 0.9791 |
| BC>A (rise) | 0.04325 | 2.4 V | mos_tt | 758.7 / 758.7 | 79.3 / 79.3 | 2.4655 / 2.4655 |
| BC>H (rise) | 0.04325 | 2.4 V | mos_tt | 759.1 / 759.1 | 79.8 / 79.8 | 0.7156 / 0.7156 |
| H>BC (fall) | 0.04325 | 2.4 V | mos_tt | 694.0 / 694.0 | 78.0 / 78.0 | 0.9807 / 0.9807 |
| H>L (fall) | 0.04325 | 2.4 V | mos_tt | 692.5 / 692.5 | 77.4 / 77.4 | 2.7140 / 2.7140 |
| L>A (rise) | 0.04325 | 2.4 V | mos_tt | 759.1 / 759.1 | 80.3 / 80.3 | 0.7271 / 0.7271 |
| L>H (rise) | 0.04325 | 2.4 V | mos_tt | 757.9 / 757.9 | 78.8 / 78.8 | 1.7352 / 1.7352 |
| A>BC (fall) | 0.04325 | 1.2 V | mos_ss | 932.7 / 932.7 | 94.4 / 94.4 | 0.6788 / 0.6788 |
| A>L (fall) | 0.04325 | 1.2 V | mos_ss | 933.7 / 933.7 | 93.8 / 93.8 | 0.3231 / 0.3231 |
| BC>A (rise) | 0.04325 | 1.2 V | mos_ss | 1034.6 / 1034.6 | 93.4 / 93.4 | 0.8343 / 0.8343 |
| BC>H (rise) | 0.04325 | 1.2 V | mos_ss | 1035.5 / 1035.5 | 94.9 / 94.9 | 0.2653 / 0.2653 |
| H>BC (fall) | 0.04325 | 1.2 V | mos_ss | 933.7 / 933.7 | 94.1 / 94.1 | 0.3231 / 0.3231 |
| H>L (fall) | 0.04325 | 1.2 V | mos_ss | 931.7 / 931.7 | 92.7 / 92.7 | 0.8834 / 0.8834 |
| L>A (rise) | 0.04325 | 1.2 V | mos_ss | 1035.6 / 1035.6 | 95.0 / 95.0 | 0.2720 / 0.2720 |
| L>H (rise) | 0.04325 | 1.2 V | mos_ss | 1033.9 / 1033.9 | 94.6 / 94.6 | 0.6184 / 0.6184 |
| A>BC (fall) | 0.04325 | 1.2 V | mos_tt | 782.0 / 782.0 | 80.8 / 80.8 | 0.7328 / 0.7328 |
| A>L (fall) | 0.04325 | 1.2 V | mos_tt | 782.4 / 782.5 | 79.7 / 79.7 | 0.3534 / 0.3534 |
| BC>A (rise) | 0.04325 | 1.2 V | mos_tt | 850.9 / 850.9 | 81.0 / 81.0 | 0.8960 / 0.8960 |
| BC>H (rise) | 0.04325 | 1.2 V | mos_tt | 851.4 / 851.4 | 82.3 / 82.3 | 0.2906 / 0.2906 |
| H>BC (fall) | 0.04325 | 1.2 V | mos_tt | 782.6 / 782.6 | 80.1 / 80.1 | 0.3541 / 0.3541 |
| H>L (fall) | 0.04325 | 1.2 V | mos_tt | 780.9 / 780.9 | 79.0 / 79.0 | 0.9509 / 0.9509 |
| L>A (rise) | 0.04325 | 1.2 V | mos_tt | 851.3 / 851.3 | 81.7 / 81.7 | 0.2962 / 0.2962 |
| L>H (rise) | 0.04325 | 1.2 V | mos_tt | 850.1 / 850.1 | 81.5 / 81.5 | 0.6667 / 0.6667 |
| Vg1b: A>BC (rise) | 0.04325 | 2.4 V | mos_ss | 920.8 / 920.8 | 151.0 / 151.0 | - |
| Vg1c: A>BC (rise) | 0.04325 | 2.4 V | mos_ss | 887.7 / 887.7 | 87.7 / 87.7 | - |
| Vg1b: A>H (rise) | 0.04325 | 2.4 V | mos_ss | 904.0 / 904.0 | 145.1 / 145.1 | - |
| Vg1c: A>H (rise) | 0.04325 | 2.4 V | mos_ss | 886.9 / 886.9 | 88.1 / 88.1 | - |
| Vg1b: BC>A (fall) | 0.04325 | 2.4 V | mos_ss | 811.9 / 811.9 | 158.3 / 158.3 | - |
| Vg1c: BC>A (fall) | 0.04325 | 2.4 V | mos_ss | 788.7 / 788.7 | 90.4 / 90.4 | - |
| Vg1b: BC>L (fall) | 0.04325 | 2.4 V | mos_ss | 811.6 / 811.6 | 146.6 / 146.6 | - |
| Vg1c: BC>L (fall) | 0.04325 | 2.4 V | mos_ss | 788.1 / 788.1 | 90.5 / 90.5 | - |
| Vg1b: H>A (fall) | 0.04325 | 2.4 V | mos_ss | 811.6 / 811.6 | 146.6 / 146.6 | - |
| Vg1c: H>A (fall) | 0.04325 | 2.4 V | mos_ss | 788.1 / 788.1 | 90.8 / 90.8 | - |
| Vg1b: H>L (fall) | 0.04325 | 2.4 V | mos_ss | 805.8 / 805.8 | 121.0 / 121.0 | - |
| Vg1c: H>L (fall) | 0.04325 | 2.4 V | mos_ss | 787.4 / 787.4 | 90.3 / 90.3 | - |
| Vg1b: L>BC (rise) | 0.04325 | 2.4 V | mos_ss | 904.0 / 904.0 | 145.1 / 145.1 | - |
| Vg1c: L>BC (rise) | 0.04325 | 2.4 V | mos_ss | 886.9 / 886.9 | 88.4 / 88.4 | - |
| Vg1b: L>H (rise) | 0.04325 | 2.4 V | mos_ss | 899.4 / 899.4 | 117.9 / 117.9 | - |
| Vg1c: L>H (rise) | 0.04325 | 2.4 V | mos_ss | 886.0 / 886.0 | 88.0 / 88.0 | - |
| Vg1b: A>BC (rise) | 0.04325 | 2.4 V | mos_tt | 747.7 / 747.7 | 127.3 / 127.3 | - |
| Vg1c: A>BC (rise) | 0.04325 | 2.4 V | mos_tt | 721.1 / 721.1 | 73.0 / 73.0 | - |
| Vg1b: A>H (rise) | 0.04325 | 2.4 V | mos_tt | 733.7 / 733.7 | 119.2 / 119.2 | - |
| Vg1c: A>H (rise) | 0.04325 | 2.4 V | mos_tt | 720.5 / 720.5 | 73.8 / 73.8 | - |
| Vg1b: BC>A (fall) | 0.04325 | 2.4 V | mos_tt | 670.6 / 670.6 | 141.6 / 141.6 | - |
| Vg1c: BC>A (fall) | 0.04325 | 2.4 V | mos_tt | 652.6 / 652.6 | 74.9 / 74.9 | - |
| Vg1b: BC>L (fall) | 0.04325 | 2.4 V | mos_tt | 670.5 / 670.5 | 120.9 / 120.9 | - |
| Vg1c: BC>L (fall) | 0.04325 | 2.4 V | mos_tt | 652.2 / 652.2 | 75.5 / 75.5 | - |
| Vg1b: H>A (fall) | 0.04325 | 2.4 V | mos_tt | 670.4 / 670.4 | 120.9 / 120.9 | - |
| Vg1c: H>A (fall) | 0.04325 | 2.4 V | mos_tt | 652.2 / 652.2 | 75.2 / 75.2 | - |
| Vg1b: H>L (fall) | 0.04325 | 2.4 V | mos_tt | 666.3 / 666.3 | 99.8 / 99.8 | - |
| Vg1c: H>L (fall) | 0.04325 | 2.4 V | mos_tt | 651.7 / 651.7 | 75.2 / 75.2 | - |
| Vg1b: L>BC (rise) | 0.04325 | 2.4 V | mos_tt | 733.7 / 733.7 | 119.4 / 119.4 | - |
| Vg1c: L>BC (rise) | 0.04325 | 2.4 V | mos_tt | 720.4 / 720.5 | 73.3 / 73.3 | - |
| Vg1b: L>H (rise) | 0.04325 | 2.4 V | mos_tt | 730.1 / 730.1 | 97.2 / 97.2 | - |
| Vg1c: L>H (rise) | 0.04325 | 2.4 V | mos_tt | 719.8 / 719.8 | 73.2 / 73.2 | - |
| Vg1b: A>BC (rise) | 0.04325 | 1.2 V | mos_ss | 1018.0 / 1018.0 | 151.3 / 151.3 | - |
| Vg1c: A>BC (rise) | 0.04325 | 1.2 V | mos_ss | 986.6 / 986.6 | 89.0 / 89.0 | - |
| Vg1b: A>H (rise) | 0.04325 | 1.2 V | mos_ss | 1001.7 / 1001.7 | 145.6 / 145.6 | - |
| Vg1c: A>H (rise) | 0.04325 | 1.2 V | mos_ss | 986.0 / 986.0 | 89.5 / 89.5 | - |
| Vg1b: BC>A (fall) | 0.04325 | 1.2 V | mos_ss | 905.1 / 905.1 | 154.0 / 154.0 | - |
| Vg1c: BC>A (fall) | 0.04325 | 1.2 V | mos_ss | 884.0 / 884.0 | 91.9 / 91.9 | - |
| Vg1b: BC>L (fall) | 0.04325 | 1.2 V | mos_ss | 904.7 / 904.7 | 147.1 / 147.1 | - |
| Vg1c: BC>L (fall) | 0.04325 | 1.2 V | mos_ss | 883.5 / 883.5 | 91.9 / 91.9 | - |
| Vg1b: H>A (fall) | 0.04325 | 1.2 V | mos_ss | 904.7 / 904.7 | 147.1 / 147.1 | - |
| Vg1c: H>A (fall) | 0.04325 | 1.2 V | mos_ss | 883.5 / 883.5 | 92.3 / 92.3 | - |
| Vg1b: H>L (fall) | 0.04325 | 1.2 V | mos_ss | 899.5 / 899.5 | 122.3 / 122.3 | - |
| Vg1c: H>L (fall) | 0.04325 | 1.2 V | mos_ss | 882.8 / 882.8 | 91.7 / 91.7 | - |
| Vg1b: L>BC (rise) | 0.04325 | 1.2 V | mos_ss | 1001.7 / 1001.7 | 145.6 / 145.6 | - |
| Vg1c: L>BC (rise) | 0.04325 | 1.2 V | mos_ss | 986.0 / 986.0 | 90.1 / 90.1 | - |
| Vg1b: L>H (rise) | 0.04325 | 1.2 V | mos_ss | 997.5 / 997.5 | 119.1 / 119.1 | - |
| Vg1c: L>H (rise) | 0.04325 | 1.2 V | mos_ss | 985.1 / 985.1 | 88.9 / 88.9 | - |
| Vg1b: A>BC (rise) | 0.04325 | 1.2 V | mos_tt | 835.4 / 835.4 | 127.9 / 127.9 | - |
| Vg1c: A>BC (rise) | 0.04325 | 1.2 V | mos_tt | 810.3 / 810.3 | 74.8 / 74.8 | - |
| Vg1b: A>H (rise) | 0.04325 | 1.2 V | mos_tt | 821.9 / 821.9 | 120.1 / 120.1 | - |
| Vg1c: A>H (rise) | 0.04325 | 1.2 V | mos_tt | 809.8 / 809.8 | 74.7 / 74.7 | - |
| Vg1b: BC>A (fall) | 0.04325 | 1.2 V | mos_tt | 755.3 / 755.3 | 136.7 / 136.7 | - |
| Vg1c: BC>A (fall) | 0.04325 | 1.2 V | mos_tt | 739.2 / 739.2 | 76.4 / 76.4 | - |
| Vg1b: BC>L (fall) | 0.04325 | 1.2 V | mos_tt | 755.1 / 755.1 | 121.6 / 121.6 | - |
| Vg1c: BC>L (fall) | 0.04325 | 1.2 V | mos_tt | 738.8 / 738.8 | 76.8 / 76.8 | - |
| Vg1b: H>A (fall) | 0.04325 | 1.2 V | mos_tt | 755.1 / 755.1 | 121.6 / 121.6 | - |
| Vg1c: H>A (fall) | 0.04325 | 1.2 V | mos_tt | 738.8 / 738.8 | 76.8 / 76.8 | - |
| Vg1b: H>L (fall) | 0.04325 | 1.2 V | mos_tt | 751.4 / 751.4 | 101.3 / 101.3 | - |
| Vg1c: H>L (fall) | 0.04325 | 1.2 V | mos_tt | 738.3 / 738.3 | 76.6 / 76.6 | - |
| Vg1b: L>BC (rise) | 0.04325 | 1.2 V | mos_tt | 821.9 / 821.9 | 120.1 / 120.1 | - |
| Vg1c: L>BC (rise) | 0.04325 | 1.2 V | mos_tt | 809.8 / 809.8 | 74.7 / 74.7 | - |
| Vg1b: L>H (rise) | 0.04325 | 1.2 V | mos_tt | 818.6 / 818.6 | 98.6 / 98.6 | - |
| Vg1c: L>H (rise) | 0.04325 | 1.2 V | mos_tt | 809.1 / 809.1 | 75.3 / 75.3 | - |

### Static currents in each held state (its operating point; bench / independent)

| held state | VDDIO | corner | IOVDD leakage (nA) | from VDD (nA) | from VG2 (nA) | from V09 (nA) |
|---|---|---|---|---|---|---|

### Stress: largest |V| per terminal pair over every run (limit 1.32 V)

D and S are the schematic's; the independent value comes from a plain deck of vecmax statements on the same run.

| device | pair | worst, bench / independent (V) | where: VDDIO, corner, temperature, held state > edge | |
|---|---|---|---|---|
| MBR_BI | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBR_BI | G-D | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MBR_BI | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBR_BI | D-S | 1.164 / 1.164 | 2.4 V, mos_fs, 125 C, 0.04325pF L>H |  |
| MBR_BI | D-B | 1.164 / 1.164 | 2.4 V, mos_fs, 125 C, 0.04325pF L>H |  |
| MBR_BI | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBD_BI | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MBD_BI | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBD_BI | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MBD_BI | D-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MBD_BI | D-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MBD_BI | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXR_BI | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXR_BI | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MXR_BI | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXR_BI | D-S | 1.233 / 1.233 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MXR_BI | D-B | 1.233 / 1.233 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MXR_BI | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXC_BI | G-S | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MXC_BI | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MXC_BI | G-B | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MXC_BI | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXC_BI | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXC_BI | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBS_BI | G-S | 1.233 / 1.233 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MBS_BI | G-D | 1.143 / 1.143 | 2.4 V, mos_fs, 125 C, 0.04325pF L>H |  |
| MBS_BI | G-B | 1.233 / 1.233 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MBS_BI | D-S | 1.164 / 1.164 | 2.4 V, mos_fs, 125 C, 0.04325pF L>H |  |
| MBS_BI | D-B | 1.164 / 1.164 | 2.4 V, mos_fs, 125 C, 0.04325pF L>H |  |
| MBS_BI | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_a | G-D | 1.208 / 1.208 | 2.4 V, mos_ss, 125 C, 0.04325pF L>BC |  |
| MI1N_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_a | D-S | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI1N_a | D-B | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI1N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_a | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_a | G-D | 1.208 / 1.208 | 2.4 V, mos_ss, 125 C, 0.04325pF L>BC |  |
| MI1P_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_a | D-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI1P_a | D-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI1P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2N_a | G-S | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_a | G-D | 1.245 / 1.245 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_a | G-B | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_a | D-S | 1.255 / 1.255 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2N_a | D-B | 1.255 / 1.255 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2P_a | G-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2P_a | G-D | 1.245 / 1.245 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_a | G-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2P_a | D-S | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_a | D-B | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAN_a | G-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRAN_a | G-D | 1.204 / 1.204 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRAN_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAN_a | D-S | 1.078 / 1.078 | 2.4 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MRAN_a | D-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAN_a | S-B | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRAP_a | G-S | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRAP_a | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAP_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAP_a | D-S | 1.078 / 1.078 | 2.4 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MRAP_a | D-B | 1.204 / 1.204 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRAP_a | S-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCA_a | G-S | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_a | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_a | G-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_a | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_a | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBN_a | G-S | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_a | G-D | 1.241 / 1.241 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBN_a | D-S | 1.048 / 1.048 | 1.2 V, mos_ss, 125 C, 0.04325pF H>L |  |
| MRBN_a | D-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBN_a | S-B | 1.255 / 1.255 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_a | G-S | 1.255 / 1.255 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_a | G-D | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_a | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBP_a | D-S | 1.048 / 1.048 | 1.2 V, mos_ss, 125 C, 0.04325pF H>L |  |
| MRBP_a | D-B | 1.241 / 1.241 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBP_a | S-B | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MCB_a | G-S | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_a | G-D | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_a | G-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_a | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_a | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_a | G-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPD1_a | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_a | G-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPD1_a | D-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPD1_a | D-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPD1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_a | G-S | 0.869 / 0.869 | 2.4 V, mos_ss, -40 C, 0.04325pF L>A |  |
| MND11_a | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_a | G-B | 0.869 / 0.869 | 2.4 V, mos_ss, -40 C, 0.04325pF L>A |  |
| MND11_a | D-S | 0.869 / 0.869 | 2.4 V, mos_ss, -40 C, 0.04325pF L>A |  |
| MND11_a | D-B | 0.869 / 0.869 | 2.4 V, mos_ss, -40 C, 0.04325pF L>A |  |
| MND11_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB11_a | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_a | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_a | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_a | D-S | 0.869 / 0.869 | 2.4 V, mos_ss, -40 C, 0.04325pF L>A |  |
| MNB11_a | D-B | 0.869 / 0.869 | 2.4 V, mos_ss, -40 C, 0.04325pF L>A |  |
| MNB11_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_a | G-S | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MND21_a | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_a | G-B | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MND21_a | D-S | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MND21_a | D-B | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MND21_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB21_a | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_a | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_a | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_a | D-S | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MNB21_a | D-B | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MNB21_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC1_a | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_a | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_a | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_a | D-S | 1.022 / 1.022 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MNC1_a | D-B | 1.022 / 1.022 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MNC1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK1_a | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK1_a | G-D | 1.044 / 1.044 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNK1_a | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK1_a | D-S | 1.105 / 1.105 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNK1_a | D-B | 1.105 / 1.105 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNK1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNW1_a | G-S | 1.109 / 1.109 | 1.2 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MNW1_a | G-D | 1.111 / 1.111 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNW1_a | G-B | 1.255 / 1.255 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNW1_a | D-S | 1.137 / 1.137 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNW1_a | D-B | 1.105 / 1.105 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNW1_a | S-B | 0.834 / 0.834 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_a | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_a | G-D | 0.742 / 0.742 | 2.4 V, mos_ff, 125 C, 0.04325pF A>H |  |
| MNWB1_a | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_a | D-S | 0.834 / 0.834 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_a | D-B | 0.834 / 0.834 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNS1_a | G-S | 1.132 / 1.132 | 1.2 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MNS1_a | G-D | 1.111 / 1.111 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNS1_a | G-B | 1.255 / 1.255 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNS1_a | D-S | 1.105 / 1.105 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNS1_a | D-B | 1.105 / 1.105 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNS1_a | S-B | 1.011 / 1.011 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_a | G-S | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_a | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_a | G-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_a | D-S | 1.011 / 1.011 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_a | D-B | 1.011 / 1.011 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_a | G-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_a | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_a | G-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_a | D-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_a | D-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_a | G-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_a | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_a | G-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_a | D-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_a | D-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB12_a | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_a | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_a | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_a | D-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNB12_a | D-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNB12_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_a | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_a | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_a | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_a | D-S | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_a | D-B | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB22_a | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_a | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_a | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_a | D-S | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MNB22_a | D-B | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MNB22_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC2_a | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_a | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_a | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_a | D-S | 1.032 / 1.032 | 2.4 V, mos_sf, 125 C, 0.04325pF A>L |  |
| MNC2_a | D-B | 1.032 / 1.032 | 2.4 V, mos_sf, 125 C, 0.04325pF A>L |  |
| MNC2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK2_a | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_a | G-D | 1.026 / 1.026 | 2.4 V, mos_ff, 125 C, 0.04325pF A>H |  |
| MNK2_a | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_a | D-S | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNK2_a | D-B | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNK2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNW2_a | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW2_a | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW2_a | G-B | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MNW2_a | D-S | 1.132 / 1.133 | 2.4 V, mos_ff, 125 C, 0.04325pF A>H |  |
| MNW2_a | D-B | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNW2_a | S-B | 0.822 / 0.822 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNWB2_a | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_a | G-D | 0.742 / 0.742 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNWB2_a | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_a | D-S | 0.822 / 0.822 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNWB2_a | D-B | 0.822 / 0.822 | 2.4 V, mos_ff, 125 C, 0.04325pF L>BC |  |
| MNWB2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNS2_a | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS2_a | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS2_a | G-B | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MNS2_a | D-S | 1.113 / 1.113 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNS2_a | D-B | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNS2_a | S-B | 0.999 / 0.999 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_a | G-S | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_a | G-D | 1.205 / 1.205 | 1.2 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_a | G-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_a | D-S | 0.999 / 0.999 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_a | D-B | 0.999 / 0.999 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPM1_a | G-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPM1_a | G-D | 1.064 / 1.064 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPM1_a | G-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPM1_a | D-S | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MPM1_a | D-B | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MPM1_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPN2_a | G-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPN2_a | G-D | 0.914 / 0.914 | 1.2 V, mos_ff, 125 C, 0.04325pF A>H |  |
| MPN2_a | G-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPN2_a | D-S | 1.116 / 1.116 | 2.4 V, mos_fs, 125 C, 0.04325pF A>BC |  |
| MPN2_a | D-B | 1.116 / 1.116 | 2.4 V, mos_fs, 125 C, 0.04325pF A>BC |  |
| MPN2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_a | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_a | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_a | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_a | D-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_a | D-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNM2_a | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNM2_a | G-D | 1.067 / 1.067 | 1.2 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MNM2_a | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNM2_a | D-S | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MNM2_a | D-B | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MNM2_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1P_a | G-S | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MB1P_a | G-D | 1.232 / 1.232 | 2.4 V, mos_ss, 125 C, 0.04325pF L>A |  |
| MB1P_a | G-B | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MB1P_a | D-S | 1.221 / 1.221 | 2.4 V, mos_ss, -40 C, 0.04325pF A>L |  |
| MB1P_a | D-B | 1.221 / 1.221 | 2.4 V, mos_ss, -40 C, 0.04325pF A>L |  |
| MB1P_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1N_a | G-S | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB1N_a | G-D | 1.232 / 1.232 | 2.4 V, mos_ss, 125 C, 0.04325pF L>A |  |
| MB1N_a | G-B | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB1N_a | D-S | 1.227 / 1.227 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1N_a | D-B | 1.227 / 1.227 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1N_a | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_b | G-D | 1.202 / 1.202 | 2.4 V, mos_fs, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MI1N_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_b | D-S | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MI1N_b | D-B | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MI1N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_b | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_b | G-D | 1.202 / 1.202 | 2.4 V, mos_fs, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MI1P_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_b | D-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI1P_b | D-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI1P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2N_b | G-S | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MI2N_b | G-D | 1.236 / 1.236 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_b | G-B | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MI2N_b | D-S | 1.259 / 1.259 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2N_b | D-B | 1.259 / 1.259 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2P_b | G-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI2P_b | G-D | 1.236 / 1.236 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_b | G-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI2P_b | D-S | 1.250 / 1.250 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_b | D-B | 1.250 / 1.250 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAN_b | G-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAN_b | G-D | 1.203 / 1.203 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAN_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAN_b | D-S | 1.075 / 1.075 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MRAN_b | D-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAN_b | S-B | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MRAP_b | G-S | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MRAP_b | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAP_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAP_b | D-S | 1.075 / 1.075 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MRAP_b | D-B | 1.203 / 1.203 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAP_b | S-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MCA_b | G-S | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_b | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_b | G-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_b | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_b | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBN_b | G-S | 1.250 / 1.250 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_b | G-D | 1.242 / 1.242 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBN_b | D-S | 1.047 / 1.047 | 1.2 V, mos_ss, 125 C, 0.04325pF H>L |  |
| MRBN_b | D-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBN_b | S-B | 1.259 / 1.259 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_b | G-S | 1.259 / 1.259 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_b | G-D | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_b | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBP_b | D-S | 1.047 / 1.047 | 1.2 V, mos_ss, 125 C, 0.04325pF H>L |  |
| MRBP_b | D-B | 1.242 / 1.242 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBP_b | S-B | 1.250 / 1.250 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MCB_b | G-S | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_b | G-D | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_b | G-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_b | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_b | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_b | G-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_b | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_b | G-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_b | D-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_b | D-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_b | G-S | 0.868 / 0.868 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MND11_b | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_b | G-B | 0.868 / 0.868 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MND11_b | D-S | 0.868 / 0.868 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MND11_b | D-B | 0.868 / 0.868 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MND11_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB11_b | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_b | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_b | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_b | D-S | 0.868 / 0.868 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MNB11_b | D-B | 0.868 / 0.868 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MNB11_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_b | G-S | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF L>BC |  |
| MND21_b | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_b | G-B | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF L>BC |  |
| MND21_b | D-S | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF L>BC |  |
| MND21_b | D-B | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF L>BC |  |
| MND21_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB21_b | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_b | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_b | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_b | D-S | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF L>BC |  |
| MNB21_b | D-B | 0.881 / 0.881 | 2.4 V, mos_sf, 125 C, 0.04325pF L>BC |  |
| MNB21_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC1_b | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_b | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_b | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_b | D-S | 1.022 / 1.022 | 2.4 V, mos_sf, 125 C, 0.04325pF A>H |  |
| MNC1_b | D-B | 1.022 / 1.022 | 2.4 V, mos_sf, 125 C, 0.04325pF A>H |  |
| MNC1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK1_b | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK1_b | G-D | 1.044 / 1.044 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNK1_b | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK1_b | D-S | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNK1_b | D-B | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNK1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNW1_b | G-S | 1.108 / 1.108 | 1.2 V, mos_ss, 27 C, 0.04325pF A>BC |  |
| MNW1_b | G-D | 1.113 / 1.113 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNW1_b | G-B | 1.259 / 1.259 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNW1_b | D-S | 1.136 / 1.136 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNW1_b | D-B | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNW1_b | S-B | 0.834 / 0.834 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_b | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_b | G-D | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_b | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_b | D-S | 0.834 / 0.834 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_b | D-B | 0.834 / 0.834 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNS1_b | G-S | 1.132 / 1.132 | 1.2 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MNS1_b | G-D | 1.113 / 1.113 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNS1_b | G-B | 1.259 / 1.259 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNS1_b | D-S | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNS1_b | D-B | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNS1_b | S-B | 1.012 / 1.012 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_b | G-S | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_b | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_b | G-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_b | D-S | 1.012 / 1.012 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_b | D-B | 1.012 / 1.012 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_b | G-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_b | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_b | G-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_b | D-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_b | D-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_b | G-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_b | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_b | G-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_b | D-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_b | D-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB12_b | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_b | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_b | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_b | D-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNB12_b | D-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNB12_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_b | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_b | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_b | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_b | D-S | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_b | D-B | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB22_b | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_b | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_b | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_b | D-S | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MNB22_b | D-B | 0.870 / 0.870 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MNB22_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC2_b | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_b | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_b | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_b | D-S | 1.031 / 1.031 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MNC2_b | D-B | 1.031 / 1.031 | 2.4 V, mos_sf, 125 C, 0.04325pF BC>A |  |
| MNC2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK2_b | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_b | G-D | 0.997 / 0.997 | 2.4 V, mos_ff, 125 C, 0.04325pF BC>H |  |
| MNK2_b | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_b | D-S | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNK2_b | D-B | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNK2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNW2_b | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW2_b | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW2_b | G-B | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MNW2_b | D-S | 1.113 / 1.113 | 2.4 V, mos_ff, 125 C, 0.04325pF BC>H |  |
| MNW2_b | D-B | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNW2_b | S-B | 0.796 / 0.796 | 2.4 V, mos_ff, 125 C, 0.04325pF A>L |  |
| MNWB2_b | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_b | G-D | 0.728 / 0.728 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_b | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_b | D-S | 0.796 / 0.796 | 2.4 V, mos_ff, 125 C, 0.04325pF A>L |  |
| MNWB2_b | D-B | 0.796 / 0.796 | 2.4 V, mos_ff, 125 C, 0.04325pF A>L |  |
| MNWB2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNS2_b | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS2_b | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS2_b | G-B | 1.239 / 1.239 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MNS2_b | D-S | 1.114 / 1.114 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNS2_b | D-B | 1.123 / 1.123 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNS2_b | S-B | 0.997 / 0.997 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_b | G-S | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_b | G-D | 1.205 / 1.205 | 1.2 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_b | G-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_b | D-S | 0.997 / 0.997 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_b | D-B | 0.997 / 0.997 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPM1_b | G-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPM1_b | G-D | 1.064 / 1.064 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPM1_b | G-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPM1_b | D-S | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>H |  |
| MPM1_b | D-B | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>H |  |
| MPM1_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPN2_b | G-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPN2_b | G-D | 0.911 / 0.911 | 1.2 V, mos_ff, 125 C, 0.04325pF BC>H |  |
| MPN2_b | G-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPN2_b | D-S | 1.116 / 1.116 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPN2_b | D-B | 1.116 / 1.116 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPN2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_b | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_b | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_b | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_b | D-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_b | D-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNM2_b | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNM2_b | G-D | 1.067 / 1.067 | 1.2 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MNM2_b | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNM2_b | D-S | 1.199 / 1.199 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MNM2_b | D-B | 1.199 / 1.199 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MNM2_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1P_b | G-S | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>H |  |
| MB1P_b | G-D | 1.232 / 1.232 | 2.4 V, mos_ss, 125 C, 0.04325pF L>BC |  |
| MB1P_b | G-B | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>H |  |
| MB1P_b | D-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB1P_b | D-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB1P_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1N_b | G-S | 1.199 / 1.199 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB1N_b | G-D | 1.232 / 1.232 | 2.4 V, mos_ss, 125 C, 0.04325pF L>BC |  |
| MB1N_b | G-B | 1.199 / 1.199 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB1N_b | D-S | 1.241 / 1.241 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1N_b | D-B | 1.241 / 1.241 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1N_b | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_c | G-D | 1.202 / 1.202 | 2.4 V, mos_fs, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MI1N_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_c | D-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI1N_c | D-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI1N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_c | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_c | G-D | 1.202 / 1.202 | 2.4 V, mos_fs, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MI1P_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_c | D-S | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI1P_c | D-B | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI1P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2N_c | G-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_c | G-D | 1.236 / 1.236 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_c | G-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_c | D-S | 1.258 / 1.258 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2N_c | D-B | 1.258 / 1.258 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2P_c | G-S | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI2P_c | G-D | 1.236 / 1.236 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_c | G-B | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI2P_c | D-S | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_c | D-B | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAN_c | G-S | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAN_c | G-D | 1.203 / 1.203 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAN_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAN_c | D-S | 1.071 / 1.071 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MRAN_c | D-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAN_c | S-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRAP_c | G-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRAP_c | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAP_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAP_c | D-S | 1.071 / 1.071 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MRAP_c | D-B | 1.203 / 1.203 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAP_c | S-B | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MCA_c | G-S | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_c | G-D | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_c | G-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MCA_c | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_c | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBN_c | G-S | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_c | G-D | 1.239 / 1.239 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBN_c | D-S | 1.047 / 1.047 | 1.2 V, mos_ss, 125 C, 0.04325pF BC>L |  |
| MRBN_c | D-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBN_c | S-B | 1.258 / 1.258 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_c | G-S | 1.258 / 1.258 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_c | G-D | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_c | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRBP_c | D-S | 1.047 / 1.047 | 1.2 V, mos_ss, 125 C, 0.04325pF BC>L |  |
| MRBP_c | D-B | 1.239 / 1.239 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBP_c | S-B | 1.247 / 1.247 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MCB_c | G-S | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_c | G-D | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_c | G-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MCB_c | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_c | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_c | G-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_c | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_c | G-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_c | D-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_c | D-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPD1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_c | G-S | 0.867 / 0.867 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MND11_c | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_c | G-B | 0.867 / 0.867 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MND11_c | D-S | 0.867 / 0.867 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MND11_c | D-B | 0.867 / 0.867 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MND11_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB11_c | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_c | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_c | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB11_c | D-S | 0.867 / 0.867 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MNB11_c | D-B | 0.867 / 0.867 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MNB11_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_c | G-S | 0.882 / 0.882 | 2.4 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MND21_c | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_c | G-B | 0.882 / 0.882 | 2.4 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MND21_c | D-S | 0.882 / 0.882 | 2.4 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MND21_c | D-B | 0.882 / 0.882 | 2.4 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MND21_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB21_c | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_c | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_c | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNB21_c | D-S | 0.882 / 0.882 | 2.4 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MNB21_c | D-B | 0.882 / 0.882 | 2.4 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MNB21_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC1_c | G-S | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_c | G-D | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_c | G-B | 1.200 / 1.200 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNC1_c | D-S | 1.024 / 1.024 | 2.4 V, mos_sf, 125 C, 0.04325pF A>H |  |
| MNC1_c | D-B | 1.024 / 1.024 | 2.4 V, mos_sf, 125 C, 0.04325pF A>H |  |
| MNC1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK1_c | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK1_c | G-D | 1.056 / 1.056 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNK1_c | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK1_c | D-S | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNK1_c | D-B | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNK1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNW1_c | G-S | 1.108 / 1.108 | 1.2 V, mos_ss, 27 C, 0.04325pF A>BC |  |
| MNW1_c | G-D | 1.116 / 1.116 | 2.4 V, mos_ff, 125 C, 0.04325pF A>H |  |
| MNW1_c | G-B | 1.258 / 1.258 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNW1_c | D-S | 1.152 / 1.152 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNW1_c | D-B | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNW1_c | S-B | 0.847 / 0.847 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_c | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_c | G-D | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_c | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB1_c | D-S | 0.847 / 0.847 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_c | D-B | 0.847 / 0.847 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNWB1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNS1_c | G-S | 1.132 / 1.132 | 1.2 V, mos_sf, 125 C, 0.04325pF A>BC |  |
| MNS1_c | G-D | 1.116 / 1.116 | 2.4 V, mos_ff, 125 C, 0.04325pF A>H |  |
| MNS1_c | G-B | 1.258 / 1.258 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNS1_c | D-S | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNS1_c | D-B | 1.099 / 1.099 | 2.4 V, mos_ff, 125 C, 0.04325pF L>A |  |
| MNS1_c | S-B | 1.037 / 1.037 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_c | G-S | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_c | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF L>H |  |
| MNT1_c | G-B | 1.201 / 1.201 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_c | D-S | 1.037 / 1.037 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_c | D-B | 1.037 / 1.037 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNT1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_c | G-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_c | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_c | G-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_c | D-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_c | D-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPD2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_c | G-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_c | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_c | G-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_c | D-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_c | D-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MND12_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB12_c | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_c | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_c | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_c | D-S | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNB12_c | D-B | 0.871 / 0.871 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNB12_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_c | G-S | 0.872 / 0.872 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_c | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_c | G-B | 0.872 / 0.872 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_c | D-S | 0.872 / 0.872 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_c | D-B | 0.872 / 0.872 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MND22_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB22_c | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_c | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_c | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_c | D-S | 0.872 / 0.872 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MNB22_c | D-B | 0.872 / 0.872 | 2.4 V, mos_sf, -40 C, 0.04325pF H>L |  |
| MNB22_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC2_c | G-S | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_c | G-D | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_c | G-B | 1.201 / 1.201 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_c | D-S | 1.020 / 1.020 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNC2_c | D-B | 1.020 / 1.020 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNC2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK2_c | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_c | G-D | 1.001 / 1.001 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNK2_c | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_c | D-S | 1.121 / 1.121 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNK2_c | D-B | 1.121 / 1.121 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNK2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNW2_c | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW2_c | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW2_c | G-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MNW2_c | D-S | 1.113 / 1.113 | 2.4 V, mos_ff, 125 C, 0.04325pF BC>H |  |
| MNW2_c | D-B | 1.121 / 1.121 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNW2_c | S-B | 0.796 / 0.796 | 2.4 V, mos_ff, 125 C, 0.04325pF A>L |  |
| MNWB2_c | G-S | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_c | G-D | 0.728 / 0.728 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_c | G-B | 0.731 / 0.731 | 2.4 V, mos_sf, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNWB2_c | D-S | 0.796 / 0.796 | 2.4 V, mos_ff, 125 C, 0.04325pF A>L |  |
| MNWB2_c | D-B | 0.796 / 0.796 | 2.4 V, mos_ff, 125 C, 0.04325pF A>L |  |
| MNWB2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNS2_c | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS2_c | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS2_c | G-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MNS2_c | D-S | 1.112 / 1.112 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNS2_c | D-B | 1.121 / 1.121 | 2.4 V, mos_ff, 125 C, 0.04325pF H>L |  |
| MNS2_c | S-B | 0.997 / 0.997 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_c | G-S | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_c | G-D | 1.205 / 1.205 | 1.2 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_c | G-B | 1.215 / 1.215 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MNT2_c | D-S | 0.997 / 0.997 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_c | D-B | 0.997 / 0.997 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPM1_c | G-S | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPM1_c | G-D | 1.064 / 1.064 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPM1_c | G-B | 1.076 / 1.076 | 2.4 V, mos_fs, 125 C, 0.04325pF L>BC |  |
| MPM1_c | D-S | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MPM1_c | D-B | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MPM1_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPN2_c | G-S | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPN2_c | G-D | 0.911 / 0.911 | 1.2 V, mos_ff, 125 C, 0.04325pF BC>H |  |
| MPN2_c | G-B | 1.091 / 1.091 | 2.4 V, mos_fs, 125 C, 0.04325pF H>L |  |
| MPN2_c | D-S | 1.116 / 1.116 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPN2_c | D-B | 1.116 / 1.116 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>A |  |
| MPN2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_c | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_c | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_c | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_c | D-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_c | D-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNN2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNM2_c | G-S | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNM2_c | G-D | 1.067 / 1.067 | 1.2 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MNM2_c | G-B | 0.870 / 0.870 | 2.4 V, mos_sf, 125 C, 0.04325pF H>L |  |
| MNM2_c | D-S | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MNM2_c | D-B | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MNM2_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1P_c | G-S | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MB1P_c | G-D | 1.232 / 1.232 | 2.4 V, mos_ss, 125 C, 0.04325pF L>H |  |
| MB1P_c | G-B | 1.233 / 1.233 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MB1P_c | D-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB1P_c | D-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB1P_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1N_c | G-S | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB1N_c | G-D | 1.232 / 1.232 | 2.4 V, mos_ss, 125 C, 0.04325pF L>H |  |
| MB1N_c | G-B | 1.198 / 1.198 | 1.2 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB1N_c | D-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1N_c | D-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1N_c | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Pa | G-S | 1.221 / 1.221 | 2.4 V, mos_ss, -40 C, 0.04325pF A>L |  |
| MB2Pa | G-D | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB2Pa | G-B | 1.221 / 1.221 | 2.4 V, mos_ss, -40 C, 0.04325pF A>L |  |
| MB2Pa | D-S | 1.243 / 1.243 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB2Pa | D-B | 1.243 / 1.243 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB2Pa | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Na | G-S | 1.227 / 1.227 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB2Na | G-D | 1.230 / 1.230 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB2Na | G-B | 1.227 / 1.227 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB2Na | D-S | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Na | D-B | 1.248 / 1.248 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Na | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Pb | G-S | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB2Pb | G-D | 1.257 / 1.257 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>H |  |
| MB2Pb | G-B | 1.234 / 1.234 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB2Pb | D-S | 1.319 / 1.319 | 1.2 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Pb | D-B | 1.319 / 1.319 | 1.2 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Pb | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Nb | G-S | 1.241 / 1.241 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB2Nb | G-D | 1.257 / 1.257 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>H |  |
| MB2Nb | G-B | 1.241 / 1.241 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB2Nb | D-S | 1.261 / 1.261 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>H |  |
| MB2Nb | D-B | 1.261 / 1.261 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>H |  |
| MB2Nb | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Pc | G-S | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB2Pc | G-D | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Pc | G-B | 1.231 / 1.231 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB2Pc | D-S | 1.251 / 1.251 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Pc | D-B | 1.251 / 1.251 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Pc | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Nc | G-S | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB2Nc | G-D | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Nc | G-B | 1.238 / 1.238 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB2Nc | D-S | 1.261 / 1.261 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MB2Nc | D-B | 1.261 / 1.261 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MB2Nc | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |

### Junction forward bias, largest over every run (limit 0.30 V)

| device or well | junction | worst forward bias, bench / independent (V) | where | |
|---|---|---|---|---|
| MB1N_a | DB | 0.021 / 0.021 | 2.4 V, mos_ss, -40 C, 0.04325pF A>L |  |
| MB1N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1N_b | DB | 0.034 / 0.034 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB1N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1N_c | DB | 0.031 / 0.031 | 2.4 V, mos_ss, -40 C, 0.04325pF H>A |  |
| MB1N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1P_a | DB | 0.027 / 0.027 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1P_b | DB | 0.041 / 0.041 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB1P_c | DB | 0.038 / 0.038 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MB1P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Na | DB | 0.043 / 0.043 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>A |  |
| MB2Na | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Nb | DB | 0.119 / 0.119 | 1.2 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Nb | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Nc | DB | 0.051 / 0.051 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Nc | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Pa | DB | 0.048 / 0.048 | 2.4 V, mos_ss, -40 C, 0.04325pF A>BC |  |
| MB2Pa | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Pb | DB | 0.061 / 0.061 | 2.4 V, mos_fs, 125 C, 0.04325pF BC>H |  |
| MB2Pb | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MB2Pc | DB | 0.061 / 0.061 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MB2Pc | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBD_BI | DB | 0.000 / 0.000 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10000ns |  |
| MBD_BI | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBR_BI | DB | 0.000 / 0.000 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10000ns |  |
| MBR_BI | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MBS_BI | DB | 0.000 / 0.000 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10000ns |  |
| MBS_BI | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_a | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_b | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_c | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCA_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_a | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_b | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_c | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MCB_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_a | DB | 0.038 / 0.038 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI1N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_b | DB | 0.031 / 0.031 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI1N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1N_c | DB | 0.030 / 0.030 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MI1N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_a | DB | 0.048 / 0.048 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI1P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_b | DB | 0.039 / 0.039 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MI1P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI1P_c | DB | 0.038 / 0.038 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI1P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2N_a | DB | 0.047 / 0.047 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2N_b | DB | 0.050 / 0.050 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2N_c | DB | 0.047 / 0.047 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MI2N_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2P_a | DB | 0.055 / 0.055 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2P_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2P_b | DB | 0.059 / 0.059 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2P_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MI2P_c | DB | 0.058 / 0.058 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MI2P_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB11_a | DB | 0.021 / 0.021 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNB11_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB11_b | DB | 0.020 / 0.020 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNB11_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB11_c | DB | 0.020 / 0.020 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNB11_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB12_a | DB | 0.016 / 0.016 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB12_b | DB | 0.016 / 0.016 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB12_c | DB | 0.016 / 0.016 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNB12_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB21_a | DB | 0.108 / 0.108 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MNB21_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB21_b | DB | 0.107 / 0.107 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MNB21_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB21_c | DB | 0.106 / 0.106 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MNB21_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB22_a | DB | 0.103 / 0.103 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB22_b | DB | 0.102 / 0.102 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNB22_c | DB | 0.103 / 0.103 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MNB22_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC1_a | DB | 0.284 / 0.284 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC1_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC1_b | DB | 0.282 / 0.282 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC1_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC1_c | DB | 0.280 / 0.280 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC1_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC2_a | DB | 0.271 / 0.271 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC2_b | DB | 0.271 / 0.271 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNC2_c | DB | 0.260 / 0.260 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNC2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_a | DB | 0.021 / 0.021 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MND11_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_b | DB | 0.020 / 0.020 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MND11_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND11_c | DB | 0.020 / 0.020 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MND11_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_a | DB | 0.016 / 0.016 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MND12_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_b | DB | 0.016 / 0.016 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MND12_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND12_c | DB | 0.016 / 0.016 | 2.4 V, mos_ss, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MND12_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_a | DB | 0.108 / 0.108 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MND21_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_b | DB | 0.107 / 0.107 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MND21_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND21_c | DB | 0.106 / 0.106 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MND21_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_a | DB | 0.103 / 0.103 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MND22_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_b | DB | 0.102 / 0.102 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MND22_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MND22_c | DB | 0.103 / 0.103 | 2.4 V, mos_ss, 27 C, 0.04325pF power-up VDD first 10ns |  |
| MND22_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK1_a | DB | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNK1_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK1_b | DB | 0.000 / 0.000 | 2.4 V, mos_ff, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNK1_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK1_c | DB | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNK1_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK2_a | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK2_b | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNK2_c | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNK2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNM2_a | DB | 0.033 / 0.033 | 2.4 V, mos_ss, 125 C, 0.04325pF BC>A |  |
| MNM2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNM2_b | DB | 0.033 / 0.033 | 2.4 V, mos_ss, 125 C, 0.04325pF A>H |  |
| MNM2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNM2_c | DB | 0.033 / 0.033 | 2.4 V, mos_ss, 125 C, 0.04325pF A>BC |  |
| MNM2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_a | DB | 0.006 / 0.006 | 2.4 V, mos_ff, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNN2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_b | DB | 0.006 / 0.006 | 2.4 V, mos_ff, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNN2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNN2_c | DB | 0.006 / 0.006 | 2.4 V, mos_ff, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNN2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNS1_a | DB | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS1_a | SB | 0.001 / 0.001 | 2.4 V, mos_fs, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS1_b | DB | 0.000 / 0.000 | 2.4 V, mos_ff, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNS1_b | SB | 0.001 / 0.001 | 2.4 V, mos_fs, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS1_c | DB | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNS1_c | SB | 0.001 / 0.001 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNS2_a | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNS2_a | SB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNS2_b | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNS2_b | SB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNS2_c | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNS2_c | SB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT1_a | DB | 0.001 / 0.001 | 2.4 V, mos_fs, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNT1_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNT1_b | DB | 0.001 / 0.001 | 2.4 V, mos_fs, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNT1_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNT1_c | DB | 0.001 / 0.001 | 2.4 V, mos_ff, 125 C, 0.04325pF L>H |  |
| MNT1_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNT2_a | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNT2_b | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNT2_c | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNT2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNW1_a | DB | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW1_a | SB | 0.071 / 0.071 | 2.4 V, mos_fs, -40 C, 0.04325pF L>H |  |
| MNW1_b | DB | 0.000 / 0.000 | 2.4 V, mos_ff, 125 C, 0.04325pF power-up VDD first 10ns |  |
| MNW1_b | SB | 0.071 / 0.071 | 2.4 V, mos_fs, -40 C, 0.04325pF L>H |  |
| MNW1_c | DB | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MNW1_c | SB | 0.076 / 0.076 | 2.4 V, mos_fs, -40 C, 0.04325pF L>H |  |
| MNW2_a | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNW2_a | SB | 0.044 / 0.044 | 2.4 V, mos_fs, -40 C, 0.04325pF A>H |  |
| MNW2_b | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNW2_b | SB | 0.020 / 0.020 | 2.4 V, mos_fs, 27 C, 0.04325pF BC>H |  |
| MNW2_c | DB | 0.001 / 0.001 | 2.4 V, mos_sf, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MNW2_c | SB | 0.020 / 0.020 | 2.4 V, mos_fs, 27 C, 0.04325pF BC>H |  |
| MNWB1_a | DB | 0.071 / 0.071 | 2.4 V, mos_fs, -40 C, 0.04325pF L>H |  |
| MNWB1_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNWB1_b | DB | 0.071 / 0.071 | 2.4 V, mos_fs, -40 C, 0.04325pF L>H |  |
| MNWB1_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNWB1_c | DB | 0.076 / 0.076 | 2.4 V, mos_fs, -40 C, 0.04325pF L>H |  |
| MNWB1_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNWB2_a | DB | 0.044 / 0.044 | 2.4 V, mos_fs, -40 C, 0.04325pF A>H |  |
| MNWB2_a | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNWB2_b | DB | 0.020 / 0.020 | 2.4 V, mos_fs, 27 C, 0.04325pF BC>H |  |
| MNWB2_b | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MNWB2_c | DB | 0.020 / 0.020 | 2.4 V, mos_fs, 27 C, 0.04325pF BC>H |  |
| MNWB2_c | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_a | DB | 0.291 / 0.291 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPD1_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_b | DB | 0.293 / 0.293 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPD1_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD1_c | DB | 0.293 / 0.293 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPD1_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_a | DB | 0.272 / 0.272 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPD2_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_b | DB | 0.277 / 0.277 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPD2_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPD2_c | DB | 0.272 / 0.272 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPD2_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPM1_a | DB | 0.055 / 0.055 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPM1_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPM1_b | DB | 0.056 / 0.056 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPM1_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPM1_c | DB | 0.056 / 0.056 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPM1_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPN2_a | DB | 0.039 / 0.039 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPN2_a | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPN2_b | DB | 0.040 / 0.040 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPN2_b | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MPN2_c | DB | 0.039 / 0.039 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MPN2_c | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MRAN_a | DB | 0.004 / 0.004 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRAN_a | SB | 0.038 / 0.038 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRAN_b | DB | 0.003 / 0.003 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAN_b | SB | 0.031 / 0.031 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAN_c | DB | 0.003 / 0.003 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAN_c | SB | 0.030 / 0.030 | 2.4 V, mos_ss, -40 C, 0.04325pF BC>L |  |
| MRAP_a | DB | 0.001 / 0.001 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAP_a | SB | 0.048 / 0.048 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRAP_b | DB | 0.001 / 0.001 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAP_b | SB | 0.039 / 0.039 | 2.4 V, mos_ss, -40 C, 0.04325pF L>BC |  |
| MRAP_c | DB | 0.001 / 0.001 | 2.4 V, mos_ff, -40 C, 0.04325pF power-up VDD first 10ns |  |
| MRAP_c | SB | 0.038 / 0.038 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_a | DB | 0.041 / 0.041 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_a | SB | 0.047 / 0.047 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_b | DB | 0.042 / 0.042 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_b | SB | 0.050 / 0.050 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_c | DB | 0.039 / 0.039 | 1.2 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBN_c | SB | 0.047 / 0.047 | 2.4 V, mos_ss, -40 C, 0.04325pF L>H |  |
| MRBP_a | DB | 0.015 / 0.015 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_a | SB | 0.055 / 0.055 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_b | DB | 0.015 / 0.015 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_b | SB | 0.059 / 0.059 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_c | DB | 0.015 / 0.015 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MRBP_c | SB | 0.058 / 0.058 | 2.4 V, mos_ss, -40 C, 0.04325pF H>L |  |
| MXC_BI | DB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXC_BI | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| MXR_BI | DB | 0.000 / 0.000 | 2.4 V, mos_fs, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| MXR_BI | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF L>H |  |
| NWell IOVDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| NWell VDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A1_a | PW-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| isolbox A1_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A1_b | PW-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| isolbox A1_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A1_c | PW-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| isolbox A1_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A2_a | PW-NW | 0.000 / 0.000 | 2.4 V, mos_ff, 27 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A2_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A2_b | PW-NW | 0.000 / 0.000 | 2.4 V, mos_ff, 125 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A2_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox A2_c | PW-NW | 0.000 / 0.000 | 2.4 V, mos_tt, 27 C, 0.04325pF power-up VDD first 10000ns |  |
| isolbox A2_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E11_a | PW-NW | 0.291 / 0.291 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E11_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E11_b | PW-NW | 0.293 / 0.293 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E11_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E11_c | PW-NW | 0.293 / 0.293 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E11_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E12_a | PW-NW | 0.272 / 0.272 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E12_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E12_b | PW-NW | 0.277 / 0.277 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E12_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E12_c | PW-NW | 0.273 / 0.273 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E12_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E21_a | PW-NW | 0.291 / 0.291 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E21_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E21_b | PW-NW | 0.293 / 0.293 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E21_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E21_c | PW-NW | 0.293 / 0.293 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E21_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E22_a | PW-NW | 0.285 / 0.285 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E22_a | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E22_b | PW-NW | 0.291 / 0.291 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E22_b | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E22_c | PW-NW | 0.285 / 0.285 | 2.4 V, mos_ss, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox E22_c | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox VG2 | PW-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |
| isolbox VG2 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, 0.04325pF power-up VDD first 10ns |  |

## Reported, not gated: the other power-up order, the supply tolerances

The pad requires VDD up first (supply.power_up_first); the runs in that order count with the held-state bench above. Below, per scenario, the largest terminal pair and the largest junction forward bias of any device (bench / independent).

| figure | device, pair | bench / independent (V) | where |
|---|---|---|---|
| `reported VDDIO 1.08 V, held: worst forward` | MNC1_a SB | 0.000 / 0.000 | mos_tt, -40 C, L>L |
| `reported VDDIO 1.08 V, held: worst pair` | MRAP_a GB | 1.200 / 1.200 | mos_tt, -40 C, L>L |
| `reported VDDIO 1.32 V, held: worst forward` | MNC1_a SB | 0.000 / 0.000 | mos_tt, -40 C, L>L |
| `reported VDDIO 1.32 V, held: worst pair` | MB2Na DS | 1.200 / 1.200 | mos_ss, -40 C, H>H |
| `reported VDDIO 2.16 V, held: worst forward` | MNC1_a SB | 0.000 / 0.000 | mos_tt, -40 C, L>L |
| `reported VDDIO 2.16 V, held: worst pair` | MB2Na DS | 1.200 / 1.200 | mos_ss, -40 C, H>H |
| `reported VDDIO 2.64 V, held: worst forward` | MNC1_a SB | 0.000 / 0.000 | mos_tt, -40 C, L>L |
| `reported VDDIO 2.64 V, held: worst pair` | MNB12_a GD | 1.283 / 1.283 | mos_sf, 125 C, H>H |
| `reported power-up VDDIO first: worst forward` | MNM2_b DB | 0.321 / 0.321 | mos_ss, 125 C, power-up VDDIO first 10ns |
| `reported power-up VDDIO first: worst pair` | MB2Pb DS | 2.400 / 2.400 | mos_ss, -40 C, power-up VDDIO first 10000ns |

## Damaged copies (each must be caught; a control must pass)

- UNMET.md row for a met figure, a DRC rule (unmet check): caught
- control: cell file copied, widths unchanged, agrees with the committed figures: passes
- a worst case re-measured at another corner (re-measure): caught
- the stack's devices outside isolated wells 20 % narrower in layout and schematic (committed figures): caught
- stress limit raised in the cell file, a stress miss left unlisted (unmet check): caught
- UNMET.md row's measured value edited (unmet check): caught
- UNMET.md row naming another run than its figure's (unmet check): caught
- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- the longest gate one drawing-grid step shorter in the layout (LVS): caught
- the schematic's longest l times (1 - 2e-6), just past KLayout's 1e-6 (LVS): caught
- control: the schematic's longest l times (1 + 0.5e-6), within KLayout's 1e-6, passes LVS: passes
- ports Pa and IOVSS swapped in the schematic's .SUBCKT line (array LVS): caught
- only contact of a V09 gate finger removed (LVS): caught
- Pa and Pb swapped (LVS): caught
- inner-node labels E11_a and E21_a swapped (LVS names): caught
- inner node MD1_a cut (LVS): caught
- isolated p-well E11_a: its only tap removed (LVS): caught
- LEF pin Vg1a moved off its shape (LEF check): caught
- Vg1a given DIRECTION INPUT, LEF re-committed (LEF attributes): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 60.7 |
| signoff_gds | 60.8 |
| unique | 61.3 |
| array | 61.4 |
| flat_schematic | 0.7 |
| lvs | 70.3 |
| lvs_array | 83.4 |
| lef | 85.1 |
| drc | 103.3 |
| drc_array | 113.7 |
| pex | 177.2 |
| plans | 181.6 |
| sims | 194.3 |
| sims_remeasure | 219.6 |
| held | 447.2 |
| order_plan | 0.1 |
| order | 457.4 |
| power_up | 534.2 |
| stress | 534.4 |
| levels | 593.6 |
| figures | 593.9 |
| unmet | 594.4 |
| remeasure | 814.8 |
| damages | 1022.6 |
| record | 5.7 |
