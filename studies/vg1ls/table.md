# frast_vg1ls: the Vg1 generator at schematic level (issue 17)

Written by `studies/vg1ls/study.py` from `studies/vg1ls/vg1ls.cir` (the candidate, hand-written); 1140 ngspice runs, 17.9 min on 6 cores, one thread each. Load: the extracted driving stage (kpex, CC), sha256 `fb56c5e687090be2...`, each output on its slice's IN1, PAD on 100 fF; VG2 and V09 ideal sources at their levels (VG2 = VDDIO - VDD in the 2xVDD mode, 0 in the 1xVDD mode, V09 = VDD = 1.2 V). Step control as the project's benches (tran step 10 ps, tmax 1 ns, trtol 1, chgtol 1e-17); input edges 50 ps; lead 1 ns, break before make 0.5 ns, hold 6 ns. Temperatures: -40/27/125 C, corners mos_tt, mos_ss, mos_ff, mos_sf, mos_fs.

## The candidate

Sense: non-inverting. Px = 1 (VDD) gives Vg1x = VDDIO, the stage's IN1_x = 1, path x's pull-up on; Px = 0 gives Vg1x = VG2, pull-up off (the stage's `_code()`: IN1 = 1 with the path on and up; `power_up()`: IN1 at VG2's level while the core holds its outputs at 0).

How it works (vg1ls.cir says why, line by line): each shifter has two branches, one drawing its current while Px = 1, the other while Px = 0, each a stack from VDDIO down to the core's input devices: a pMOS diode, two nMOS diodes (bypassed in the 1xVDD mode by nMOS on V09), an nMOS follower on V09 and the input devices (a keep-alive current always, the selected level's current, and a pulse for each edge from the input and an RC-delayed copy). pMOS mirrors carry each branch's current into the output's domain VG2..VDDIO, where one pushes the output node up and the other, through an nMOS mirror on VG2, pulls it down; the larger current wins, so each input level has one DC state, and an inverter pair restores the levels. A bias with a start-up sets the keep-alive and level currents.

One drawing for the three paths (`vg1ls_shifter`, the bias shared); only the last inverter is sized per path, by the path's strength (paths.toml: 17, 2, 4 units of 0.5 um pMOS / 0.25 um nMOS), because the IN1 loads differ 8.5 times (MD1P + MD1N: 25.5, 3, 6 um of gate).

| device | D G S B | model | W / L (um) | fingers |
|---|---|---|---|---|
| vg1ls_bias/MBR | VB IOVSS VDD VDD | sg13_lv_pmos | 0.15u / 10u | 1 |
| vg1ls_bias/MBD | VB VB IOVSS IOVSS | sg13_lv_nmos | 2u / 1u | 1 |
| vg1ls_bias/MXR | X IOVSS VDD VDD | sg13_lv_pmos | 0.15u / 10u | 1 |
| vg1ls_bias/MXC | IOVSS X IOVSS IOVSS | sg13_lv_nmos | 4u / 4u | 1 |
| vg1ls_bias/MBS | VB X VDD VDD | sg13_lv_pmos | 0.3u / 0.13u | 1 |
| vg1ls_shifter/MI1N | PB P IOVSS IOVSS | sg13_lv_nmos | 0.3u / 0.13u | 1 |
| vg1ls_shifter/MI1P | PB P VDD VDD | sg13_lv_pmos | 0.6u / 0.13u | 1 |
| vg1ls_shifter/MI2N | PP PB IOVSS IOVSS | sg13_lv_nmos | 0.3u / 0.13u | 1 |
| vg1ls_shifter/MI2P | PP PB VDD VDD | sg13_lv_pmos | 0.6u / 0.13u | 1 |
| vg1ls_shifter/MRAN | DA VDD PB IOVSS | sg13_lv_nmos | 0.15u / 1u | 1 |
| vg1ls_shifter/MRAP | DA IOVSS PB VDD | sg13_lv_pmos | 0.15u / 1u | 1 |
| vg1ls_shifter/MCA | IOVSS DA IOVSS IOVSS | sg13_lv_nmos | 1.5u / 1.5u | 1 |
| vg1ls_shifter/MRBN | DB VDD PP IOVSS | sg13_lv_nmos | 0.15u / 1u | 1 |
| vg1ls_shifter/MRBP | DB IOVSS PP VDD | sg13_lv_pmos | 0.15u / 1u | 1 |
| vg1ls_shifter/MCB | IOVSS DB IOVSS IOVSS | sg13_lv_nmos | 1.5u / 1.5u | 1 |
| vg1ls_shifter/MPD1 | MD1 MD1 IOVDD IOVDD | sg13_lv_pmos | 2u / 0.3u | 1 |
| vg1ls_shifter/MND11 | MD1 MD1 E11 E11 | sg13_lv_nmos | 1u / 0.13u | 1 |
| vg1ls_shifter/MNB11 | MD1 V09 E11 E11 | sg13_lv_nmos | 0.5u / 0.13u | 1 |
| vg1ls_shifter/MND21 | E11 E11 E21 E21 | sg13_lv_nmos | 1u / 0.13u | 1 |
| vg1ls_shifter/MNB21 | E11 V09 E21 E21 | sg13_lv_nmos | 0.5u / 0.13u | 1 |
| vg1ls_shifter/MNC1 | E21 V09 A1 A1 | sg13_lv_nmos | 4u / 0.13u | 1 |
| vg1ls_shifter/MNK1 | A1 VB IOVSS IOVSS | sg13_lv_nmos | 0.15u / 1u | 1 |
| vg1ls_shifter/MNW1 | A1 PP W1 IOVSS | sg13_lv_nmos | 0.15u / 0.13u | 1 |
| vg1ls_shifter/MNWB1 | W1 VB IOVSS IOVSS | sg13_lv_nmos | 1.2u / 1u | 1 |
| vg1ls_shifter/MNS1 | A1 PP S1 IOVSS | sg13_lv_nmos | 2u / 0.13u | 1 |
| vg1ls_shifter/MNT1 | S1 DA IOVSS IOVSS | sg13_lv_nmos | 2u / 0.13u | 1 |
| vg1ls_shifter/MPD2 | MD2 MD2 IOVDD IOVDD | sg13_lv_pmos | 2u / 0.3u | 1 |
| vg1ls_shifter/MND12 | MD2 MD2 E12 E12 | sg13_lv_nmos | 1u / 0.13u | 1 |
| vg1ls_shifter/MNB12 | MD2 V09 E12 E12 | sg13_lv_nmos | 0.5u / 0.13u | 1 |
| vg1ls_shifter/MND22 | E12 E12 E22 E22 | sg13_lv_nmos | 1u / 0.13u | 1 |
| vg1ls_shifter/MNB22 | E12 V09 E22 E22 | sg13_lv_nmos | 0.5u / 0.13u | 1 |
| vg1ls_shifter/MNC2 | E22 V09 A2 A2 | sg13_lv_nmos | 4u / 0.13u | 1 |
| vg1ls_shifter/MNK2 | A2 VB IOVSS IOVSS | sg13_lv_nmos | 0.15u / 1u | 1 |
| vg1ls_shifter/MNW2 | A2 PB W2 IOVSS | sg13_lv_nmos | 0.15u / 0.13u | 1 |
| vg1ls_shifter/MNWB2 | W2 VB IOVSS IOVSS | sg13_lv_nmos | 1.2u / 1u | 1 |
| vg1ls_shifter/MNS2 | A2 PB S2 IOVSS | sg13_lv_nmos | 2u / 0.13u | 1 |
| vg1ls_shifter/MNT2 | S2 DB IOVSS IOVSS | sg13_lv_nmos | 2u / 0.13u | 1 |
| vg1ls_shifter/MPM1 | O MD1 IOVDD IOVDD | sg13_lv_pmos | 4u / 0.3u | 1 |
| vg1ls_shifter/MPN2 | N2 MD2 IOVDD IOVDD | sg13_lv_pmos | 2u / 0.3u | 1 |
| vg1ls_shifter/MNN2 | N2 N2 VG2 VG2 | sg13_lv_nmos | 1u / 0.5u | 1 |
| vg1ls_shifter/MNM2 | O N2 VG2 VG2 | sg13_lv_nmos | 2u / 0.5u | 1 |
| vg1ls_shifter/MB1P | Q O IOVDD IOVDD | sg13_lv_pmos | 2u / 0.13u | 1 |
| vg1ls_shifter/MB1N | Q O VG2 VG2 | sg13_lv_nmos | 1u / 0.13u | 1 |
| frast_vg1ls/MB2Pa | Vg1a Qa IOVDD IOVDD | sg13_lv_pmos | 8.5u / 0.13u | 17 |
| frast_vg1ls/MB2Na | Vg1a Qa VG2 VG2 | sg13_lv_nmos | 4.25u / 0.13u | 17 |
| frast_vg1ls/MB2Pb | Vg1b Qb IOVDD IOVDD | sg13_lv_pmos | 1u / 0.13u | 2 |
| frast_vg1ls/MB2Nb | Vg1b Qb VG2 VG2 | sg13_lv_nmos | 0.5u / 0.13u | 2 |
| frast_vg1ls/MB2Pc | Vg1c Qc IOVDD IOVDD | sg13_lv_pmos | 2u / 0.13u | 4 |
| frast_vg1ls/MB2Nc | Vg1c Qc VG2 VG2 | sg13_lv_nmos | 1u / 0.13u | 4 |

## 1. DC levels (operating point)

Every Px at 0 (the stage's PD) and at 1 (PU); each output's level against its target (VG2 or VDDIO); limit +-0.12 V. Worst over 5 corners x 3 temperatures and the three paths.

| VDDIO (V) | VG2 (V) | state | target (V) | worst deviation (V) | worst run (path) | verdict |
|---|---|---|---|---|---|---|
| 1.08 | 0 | PD | 0.000 | +0.0000 | dc_1.08V_mos_ff_125C_PD (a) | met |
| 1.08 | 0 | PU | 1.080 | -0.0000 | dc_1.08V_mos_ff_125C_PU (a) | met |
| 1.2 | 0 | PD | 0.000 | +0.0000 | dc_1.2V_mos_ff_125C_PD (a) | met |
| 1.2 | 0 | PU | 1.200 | -0.0000 | dc_1.2V_mos_ff_125C_PU (a) | met |
| 1.32 | 0 | PD | 0.000 | +0.0000 | dc_1.32V_mos_ff_125C_PD (a) | met |
| 1.32 | 0 | PU | 1.320 | -0.0000 | dc_1.32V_mos_ff_125C_PU (a) | met |
| 2.16 | 0.96 | PD | 0.960 | +0.0000 | dc_2.16V_mos_ff_125C_PD (a) | met |
| 2.16 | 0.96 | PU | 2.160 | -0.0000 | dc_2.16V_mos_ff_125C_PU (a) | met |
| 2.4 | 1.2 | PD | 1.200 | +0.0000 | dc_2.4V_mos_ff_125C_PD (a) | met |
| 2.4 | 1.2 | PU | 2.400 | -0.0000 | dc_2.4V_mos_ff_125C_PU (a) | met |
| 2.64 | 1.44 | PD | 1.440 | +0.0000 | dc_2.64V_mos_ff_125C_PD (a) | met |
| 2.64 | 1.44 | PU | 2.640 | -0.0000 | dc_2.64V_mos_ff_125C_PU (a) | met |

## 2. Delay and slew (the extracted stage's IN1 as the load)

Delay: Px's 50 % to Vg1x at mid-swing ((VG2 + VDDIO) / 2); slew: 10-90 % of its swing VG2..VDDIO. From the held runs PD>PU (every Px rises) and PU>PD (every Px falls), 27 C.

| VDDIO (V) | corner | path | rise delay (ps) | rise slew (ps) | fall delay (ps) | fall slew (ps) |
|---|---|---|---|---|---|---|
| 1.2 | mos_tt | a | 535.1 | 67.3 | 538.1 | 63.3 |
| 1.2 | mos_tt | b | 488.9 | 59.5 | 490.6 | 55.0 |
| 1.2 | mos_tt | c | 494.8 | 55.9 | 496.5 | 51.6 |
| 1.2 | mos_ss | a | 637.9 | 75.1 | 634.9 | 73.4 |
| 1.2 | mos_ss | b | 584.1 | 68.4 | 580.0 | 65.1 |
| 1.2 | mos_ss | c | 590.5 | 63.5 | 586.2 | 60.5 |
| 2.4 | mos_tt | a | 459.0 | 65.2 | 460.6 | 61.7 |
| 2.4 | mos_tt | b | 416.4 | 58.2 | 416.8 | 53.6 |
| 2.4 | mos_tt | c | 421.3 | 54.2 | 421.6 | 50.1 |
| 2.4 | mos_ss | a | 553.7 | 73.2 | 549.7 | 72.2 |
| 2.4 | mos_ss | b | 503.7 | 67.3 | 498.5 | 63.5 |
| 2.4 | mos_ss | c | 509.0 | 62.1 | 503.6 | 58.9 |

## 3. Stress and forward bias

Largest |V| of every terminal pair of every device of the shifters (limit 1.32 V) and largest forward bias of every junction (limit 0.3 V). 'held gated': every ordered pair of PU, PD, PU1, PD1 at VDDIO 1.2, 2.4, 2.64 V (VG2 = VDDIO - VDD in the 2xVDD mode), every corner and temperature; 'held 1.32V' and 'held 2.16V' the same at the other tolerance points (reported); power-up VDD first gated, VDDIO first reported.

### held gated: worst pair 1.283 V (c.MNB12 GD), worst forward 0.080 V (xls.xc.MNC2 DB): met

| device | pair | V | run |
|---|---|---|---|
| c.MNB12 | GD | 1.283 | held_2.64V_mos_sf_125C_PU-PD |
| b.MNB12 | GD | 1.283 | held_2.64V_mos_sf_125C_PU-PD |
| a.MNB12 | GD | 1.283 | held_2.64V_mos_sf_125C_PU-PD |
| a.MNB11 | GD | 1.283 | held_2.64V_mos_sf_125C_PD1-PU1 |
| c.MNB11 | GD | 1.283 | held_2.64V_mos_sf_125C_PD1-PU |
| b.MNB11 | GD | 1.283 | held_2.64V_mos_sf_125C_PD1-PU |
| b.MB1N | DS | 1.270 | held_2.64V_mos_ss_-40C_PD-PU |
| MB2Nb | GS | 1.270 | held_2.64V_mos_ss_-40C_PD-PU |
| MB2Pb | GD | 1.269 | held_2.64V_mos_ss_-40C_PD-PU |
| MB2Nc | DS | 1.267 | held_2.64V_mos_ss_-40C_PU-PU1 |
| c.MB1N | DS | 1.264 | held_2.64V_mos_ss_-40C_PD-PU |
| MB2Pc | GD | 1.263 | held_2.64V_mos_ss_-40C_PD-PU |

| junction | forward (V) | run |
|---|---|---|
| c.MNC2 DB | 0.080 | held_1.2V_mos_ss_-40C_PU-PD |
| b.MNC2 DB | 0.080 | held_1.2V_mos_ss_-40C_PU-PD |
| a.MNC2 DB | 0.080 | held_1.2V_mos_ss_-40C_PU-PD |
| a.MNC1 DB | 0.077 | held_1.2V_mos_ss_-40C_PD-PU1 |
| c.MNC1 DB | 0.077 | held_1.2V_mos_ss_-40C_PD-PU |
| b.MNC1 DB | 0.077 | held_1.2V_mos_ss_-40C_PD-PU |

### held 1.32V: worst pair 1.373 V (MB2Nb DS), worst forward 0.080 V (xls.xc.MNC2 DB): MISSED

| device | pair | V | run |
|---|---|---|---|
| MB2Nb | DS | **1.373** | held_1.32V_mos_ss_-40C_PU-PD |
| MB2Nc | DS | **1.371** | held_1.32V_mos_ss_-40C_PU-PD1 |
| a.MPM1 | DS | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| a.MB1P | GS | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| c.MPM1 | DS | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| c.MB1P | GS | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| b.MPM1 | DS | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| b.MB1P | GS | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| b.MB1N | GD | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| c.MB1N | GD | **1.361** | held_1.32V_mos_ss_125C_PD-PU |
| a.MB1N | GD | **1.360** | held_1.32V_mos_ss_125C_PD-PU |
| MB2Na | DS | **1.358** | held_1.32V_mos_ss_-40C_PU-PD1 |
| MB2Pb | DS | **1.358** | held_1.32V_mos_ss_-40C_PU1-PU |
| MB2Pc | DS | **1.355** | held_1.32V_mos_ss_-40C_PU1-PU |
| MB2Pa | DS | **1.345** | held_1.32V_mos_ss_-40C_PD-PU |
| a.MNM2 | DS | **1.324** | held_1.32V_mos_ss_27C_PU-PD |
| c.MNM2 | DS | **1.324** | held_1.32V_mos_ss_27C_PU-PU1 |
| b.MNM2 | DS | **1.324** | held_1.32V_mos_ss_27C_PU-PU1 |

| junction | forward (V) | run |
|---|---|---|
| c.MNC2 DB | 0.080 | held_1.32V_mos_ss_-40C_PU-PD |
| b.MNC2 DB | 0.080 | held_1.32V_mos_ss_-40C_PU-PD |
| a.MNC2 DB | 0.080 | held_1.32V_mos_ss_-40C_PU-PD |
| a.MNC1 DB | 0.077 | held_1.32V_mos_ss_-40C_PD1-PU1 |
| c.MNC1 DB | 0.077 | held_1.32V_mos_ss_-40C_PD1-PU |
| b.MNC1 DB | 0.077 | held_1.32V_mos_ss_-40C_PD1-PU |

### held 2.16V: worst pair 1.266 V (MB2Nb DS), worst forward 0.066 V (xls.MB2Pb DB): met

| device | pair | V | run |
|---|---|---|---|
| MB2Nb | DS | 1.266 | held_2.16V_mos_ss_-40C_PU-PD |
| MB2Nc | DS | 1.264 | held_2.16V_mos_ss_-40C_PU-PU1 |
| c.MRAP | GS | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| c.MRAN | SB | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| c.MNW2 | GB | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| c.MNS2 | GB | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| c.MI2N | GS | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| c.MI1N | DS | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| b.MRAP | GS | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| b.MRAN | SB | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| b.MNW2 | GB | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |
| b.MNS2 | GB | 1.260 | held_2.16V_mos_ss_-40C_PD1-PU |

| junction | forward (V) | run |
|---|---|---|
| MB2Pb DB | 0.066 | held_2.16V_mos_ss_-40C_PU-PD |
| MB2Pc DB | 0.064 | held_2.16V_mos_ss_-40C_PU-PU1 |
| c.MRAP SB | 0.060 | held_2.16V_mos_ss_-40C_PD1-PU |
| c.MI1P DB | 0.060 | held_2.16V_mos_ss_-40C_PD1-PU |
| b.MRAP SB | 0.060 | held_2.16V_mos_ss_-40C_PD1-PU |
| b.MI1P DB | 0.060 | held_2.16V_mos_ss_-40C_PD1-PU |

### powerup VDD first 10ns: worst pair 1.258 V (bias.MXR DS), worst forward 0.215 V (xls.xb.XISOE22 PW-NW): met

| device | pair | V | run |
|---|---|---|---|
| bias.MXR | DS | 1.258 | powerup_mos_sf_125C_VDD_first_10ns |
| bias.MBS | GS | 1.258 | powerup_mos_sf_125C_VDD_first_10ns |
| c.MRAP | GS | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| c.MRAN | SB | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| c.MNW2 | GB | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| c.MNS2 | GB | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| c.MI2N | GS | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| c.MI1P | GD | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| c.MI1N | GD | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| b.MRAP | GS | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| b.MRAN | SB | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |
| b.MNW2 | GB | 1.202 | powerup_mos_fs_-40C_VDD_first_10ns |

| junction | forward (V) | run |
|---|---|---|
| b.XISOE22 PW-NW | 0.215 | powerup_mos_ss_-40C_VDD_first_10ns |
| c.XISOE22 PW-NW | 0.215 | powerup_mos_ss_-40C_VDD_first_10ns |
| a.XISOE22 PW-NW | 0.215 | powerup_mos_ss_-40C_VDD_first_10ns |
| b.MPD2 DB | 0.211 | powerup_mos_ss_-40C_VDD_first_10ns |
| c.MPD2 DB | 0.211 | powerup_mos_ss_-40C_VDD_first_10ns |
| a.MPD2 DB | 0.211 | powerup_mos_ss_-40C_VDD_first_10ns |

### powerup VDD first 10000ns: worst pair 1.200 V (c.MRAP GS), worst forward 0.132 V (xls.xb.XISOE22 PW-NW): met

| device | pair | V | run |
|---|---|---|---|
| c.MRAP | GS | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| c.MRAN | SB | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| c.MNW2 | GB | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| c.MNS2 | GB | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| c.MI2N | GS | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| c.MI1P | GD | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| c.MI1N | GD | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| b.MRAP | GS | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| b.MRAN | SB | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| b.MNW2 | GB | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| b.MNS2 | GB | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |
| b.MI2N | GS | 1.200 | powerup_mos_ss_-40C_VDD_first_10000ns |

| junction | forward (V) | run |
|---|---|---|
| b.XISOE22 PW-NW | 0.132 | powerup_mos_ss_-40C_VDD_first_10000ns |
| c.XISOE22 PW-NW | 0.132 | powerup_mos_ss_-40C_VDD_first_10000ns |
| a.XISOE22 PW-NW | 0.132 | powerup_mos_ss_-40C_VDD_first_10000ns |
| a.MNC2 DB | 0.114 | powerup_mos_sf_-40C_VDD_first_10000ns |
| c.MNC2 DB | 0.114 | powerup_mos_sf_-40C_VDD_first_10000ns |
| b.MNC2 DB | 0.114 | powerup_mos_sf_-40C_VDD_first_10000ns |

### powerup VDDIO first 10ns: worst pair 2.400 V (MB2Pa DS), worst forward 0.362 V (xls.xa.XISOA1 PW-NW): MISSED

| device | pair | V | run |
|---|---|---|---|
| MB2Pa | DS | **2.400** | powerup_mos_ss_-40C_VDDIO_first_10ns |
| MB2Pc | DS | **2.400** | powerup_mos_ss_-40C_VDDIO_first_10ns |
| MB2Pb | DS | **2.400** | powerup_mos_ss_-40C_VDDIO_first_10ns |
| b.MB1N | DS | **2.386** | powerup_mos_ss_125C_VDDIO_first_10ns |
| MB2Nb | GS | **2.386** | powerup_mos_ss_125C_VDDIO_first_10ns |
| c.MB1N | DS | **2.385** | powerup_mos_ss_125C_VDDIO_first_10ns |
| MB2Nc | GS | **2.385** | powerup_mos_ss_125C_VDDIO_first_10ns |
| MB2Na | GD | **2.385** | powerup_mos_ss_125C_VDDIO_first_10ns |
| a.MB1N | DS | **2.385** | powerup_mos_ss_125C_VDDIO_first_10ns |
| a.MPN2 | DS | **2.315** | powerup_mos_ff_125C_VDDIO_first_10ns |
| c.MPN2 | DS | **2.315** | powerup_mos_ff_125C_VDDIO_first_10ns |
| b.MPN2 | DS | **2.315** | powerup_mos_ff_125C_VDDIO_first_10ns |
| b.MNB12 | GD | **2.260** | powerup_mos_ff_125C_VDDIO_first_10ns |
| c.MNB12 | GD | **2.260** | powerup_mos_ff_125C_VDDIO_first_10ns |
| a.MNB12 | GD | **2.260** | powerup_mos_ff_125C_VDDIO_first_10ns |
| b.MNB11 | GD | **2.242** | powerup_mos_ff_125C_VDDIO_first_10ns |
| c.MNB11 | GD | **2.242** | powerup_mos_ff_125C_VDDIO_first_10ns |
| a.MNB11 | GD | **2.242** | powerup_mos_ff_125C_VDDIO_first_10ns |
| b.MNB22 | GD | **2.189** | powerup_mos_ss_125C_VDDIO_first_10ns |
| c.MNB22 | GD | **2.189** | powerup_mos_ss_125C_VDDIO_first_10ns |
| a.MNB22 | GD | **2.189** | powerup_mos_ss_125C_VDDIO_first_10ns |
| a.MNB21 | GD | **2.188** | powerup_mos_ss_125C_VDDIO_first_10ns |
| c.MNB21 | GD | **2.188** | powerup_mos_ss_125C_VDDIO_first_10ns |
| b.MNB21 | GD | **2.188** | powerup_mos_ss_125C_VDDIO_first_10ns |
| b.MNC2 | GD | **1.948** | powerup_mos_ff_125C_VDDIO_first_10ns |
| c.MNC2 | GD | **1.948** | powerup_mos_ff_125C_VDDIO_first_10ns |
| a.MNC2 | GD | **1.948** | powerup_mos_ff_125C_VDDIO_first_10ns |
| b.MNC1 | GD | **1.946** | powerup_mos_ff_125C_VDDIO_first_10ns |
| c.MNC1 | GD | **1.946** | powerup_mos_ff_125C_VDDIO_first_10ns |
| a.MNC1 | GD | **1.946** | powerup_mos_ff_125C_VDDIO_first_10ns |
| b.MPM1 | DS | **1.926** | powerup_mos_ff_125C_VDDIO_first_10ns |
| b.MB1P | GS | **1.926** | powerup_mos_ff_125C_VDDIO_first_10ns |
| c.MPM1 | DS | **1.926** | powerup_mos_ff_125C_VDDIO_first_10ns |
| c.MB1P | GS | **1.926** | powerup_mos_ff_125C_VDDIO_first_10ns |
| a.MPM1 | DS | **1.926** | powerup_mos_ff_125C_VDDIO_first_10ns |
| a.MB1P | GS | **1.926** | powerup_mos_ff_125C_VDDIO_first_10ns |

| junction | forward (V) | run |
|---|---|---|
| a.XISOA1 PW-NW | **0.362** | powerup_mos_ss_125C_VDDIO_first_10ns |
| c.XISOA1 PW-NW | **0.362** | powerup_mos_ss_125C_VDDIO_first_10ns |
| b.XISOA1 PW-NW | **0.362** | powerup_mos_ss_125C_VDDIO_first_10ns |
| b.XISOA2 PW-NW | **0.358** | powerup_mos_ss_125C_VDDIO_first_10ns |
| c.XISOA2 PW-NW | **0.358** | powerup_mos_ss_125C_VDDIO_first_10ns |
| a.XISOA2 PW-NW | **0.358** | powerup_mos_ss_125C_VDDIO_first_10ns |

### powerup VDDIO first 10000ns: worst pair 2.400 V (MB2Pb DS), worst forward 0.377 V (xls.xc.XISOA1 PW-NW): MISSED

| device | pair | V | run |
|---|---|---|---|
| MB2Pb | DS | **2.400** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| MB2Pc | DS | **2.400** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| MB2Pa | DS | **2.400** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| b.MB1N | DS | **2.400** | powerup_mos_sf_27C_VDDIO_first_10000ns |
| MB2Nb | GS | **2.400** | powerup_mos_sf_27C_VDDIO_first_10000ns |
| c.MB1N | DS | **2.400** | powerup_mos_sf_27C_VDDIO_first_10000ns |
| MB2Nc | GS | **2.400** | powerup_mos_sf_27C_VDDIO_first_10000ns |
| a.MB1N | DS | **2.400** | powerup_mos_sf_27C_VDDIO_first_10000ns |
| MB2Na | GS | **2.400** | powerup_mos_sf_27C_VDDIO_first_10000ns |
| c.MNB12 | GD | **2.379** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| b.MNB12 | GD | **2.379** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| a.MNB12 | GD | **2.379** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| c.MNB11 | GD | **2.378** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| b.MNB11 | GD | **2.378** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| a.MNB11 | GD | **2.378** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| a.MPM1 | DS | **2.367** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| a.MB1P | GS | **2.367** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| c.MPM1 | DS | **2.367** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| c.MB1P | GS | **2.367** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| b.MPM1 | DS | **2.367** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| b.MB1P | GS | **2.367** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| b.MPN2 | DS | **2.364** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| a.MPN2 | DS | **2.364** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| c.MPN2 | DS | **2.364** | powerup_mos_fs_125C_VDDIO_first_10000ns |
| c.MNB22 | GD | **2.279** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| b.MNB22 | GD | **2.279** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| a.MNB22 | GD | **2.279** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| c.MNB21 | GD | **2.279** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| b.MNB21 | GD | **2.279** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| a.MNB21 | GD | **2.279** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| c.MNC2 | GD | **2.186** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| b.MNC2 | GD | **2.186** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| a.MNC2 | GD | **2.186** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| c.MNC1 | GD | **2.185** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| b.MNC1 | GD | **2.185** | powerup_mos_sf_125C_VDDIO_first_10000ns |
| a.MNC1 | GD | **2.185** | powerup_mos_sf_125C_VDDIO_first_10000ns |

| junction | forward (V) | run |
|---|---|---|
| c.XISOA1 PW-NW | **0.377** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| b.XISOA1 PW-NW | **0.377** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| a.XISOA1 PW-NW | **0.377** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| c.XISOA2 PW-NW | **0.372** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| b.XISOA2 PW-NW | **0.372** | powerup_mos_ss_-40C_VDDIO_first_10000ns |
| a.XISOA2 PW-NW | **0.372** | powerup_mos_ss_-40C_VDDIO_first_10000ns |

Power-up: each output where the run ends (every Px at 0: VG2's level, 1.2 V, is the target).

| scenario | Vg1 at the end, worst (V) | run | runs that stopped |
|---|---|---|---|
| powerup VDD first 10000ns | 1.200 | powerup_mos_ff_125C_VDD_first_10000ns | 0 of 15 |
| powerup VDD first 10ns | 1.200 | powerup_mos_ff_125C_VDD_first_10ns | 0 of 15 |
| powerup VDDIO first 10000ns | 0.000 | powerup_mos_ss_27C_VDDIO_first_10000ns | 2 of 15 |
| powerup VDDIO first 10ns | 0.001 | powerup_mos_sf_125C_VDDIO_first_10ns | 2 of 15 |

## 4. Static currents

Drawn by the shifters (all three and the bias) from each supply in each start state (its operating point); positive: out of the source into the cell. The worst (largest magnitude) over every corner and temperature, and mos_tt 27 C.

| VDDIO (V) | state | IOVDD worst (uA) | IOVDD tt (uA) | VDD worst (uA) | VDD tt (uA) | VG2 worst (uA) | VG2 tt (uA) | V09 worst (uA) | V09 tt (uA) |
|---|---|---|---|---|---|---|---|---|---|
| 1.2 | PU | 8.034 | 3.511 | 0.873 | 0.586 | -4.572 | -1.718 | 0.000 | 0.000 |
| 1.2 | PD | 8.197 | 4.038 | 0.873 | 0.586 | -4.736 | -2.246 | 0.000 | 0.000 |
| 1.2 | PU1 | 8.143 | 3.863 | 0.873 | 0.586 | -4.681 | -2.070 | 0.000 | 0.000 |
| 1.2 | PD1 | 8.197 | 4.038 | 0.873 | 0.586 | -4.736 | -2.246 | 0.000 | 0.000 |
| 2.4 | PU | 8.242 | 3.599 | 0.873 | 0.586 | -4.703 | -1.775 | -0.000 | -0.000 |
| 2.4 | PD | 8.387 | 4.113 | 0.873 | 0.586 | -4.849 | -2.290 | -0.000 | -0.000 |
| 2.4 | PU1 | 8.339 | 3.942 | 0.873 | 0.586 | -4.800 | -2.118 | -0.000 | -0.000 |
| 2.4 | PD1 | 8.387 | 4.113 | 0.873 | 0.586 | -4.849 | -2.290 | -0.000 | -0.000 |
| 2.64 | PU | 8.255 | 3.605 | 0.873 | 0.586 | -4.712 | -1.779 | -0.000 | -0.000 |
| 2.64 | PD | 8.399 | 4.118 | 0.873 | 0.586 | -4.856 | -2.293 | -0.000 | -0.000 |
| 2.64 | PU1 | 8.351 | 3.947 | 0.873 | 0.586 | -4.808 | -2.121 | -0.000 | -0.000 |
| 2.64 | PD1 | 8.399 | 4.118 | 0.873 | 0.586 | -4.856 | -2.293 | -0.000 | -0.000 |
| 1.32 | PU | 8.326 | 3.620 | 0.873 | 0.586 | -4.858 | -1.826 | 0.000 | 0.000 |
| 1.32 | PD | 8.310 | 4.080 | 0.873 | 0.586 | -4.844 | -2.287 | 0.000 | 0.000 |
| 1.32 | PU1 | 8.316 | 3.927 | 0.873 | 0.586 | -4.849 | -2.133 | 0.000 | 0.000 |
| 1.32 | PD1 | 8.310 | 4.080 | 0.873 | 0.586 | -4.844 | -2.287 | 0.000 | 0.000 |
| 2.16 | PU | 8.222 | 3.591 | 0.873 | 0.586 | -4.689 | -1.770 | -0.000 | -0.000 |
| 2.16 | PD | 8.370 | 4.107 | 0.873 | 0.586 | -4.839 | -2.286 | -0.000 | -0.000 |
| 2.16 | PU1 | 8.321 | 3.935 | 0.873 | 0.586 | -4.789 | -2.114 | -0.000 | -0.000 |
| 2.16 | PD1 | 8.370 | 4.107 | 0.873 | 0.586 | -4.839 | -2.286 | -0.000 | -0.000 |

## Runs with a problem (4)

- powerup_mos_tt_125C_VDDIO_first_10ns: ngspice stopped at 18.733 ns of 33 ns
- powerup_mos_ss_27C_VDDIO_first_10000ns: ngspice stopped at 10237.082 ns of 26500 ns
- powerup_mos_sf_27C_VDDIO_first_10000ns: ngspice stopped at 12702.817 ns of 26500 ns
- powerup_mos_sf_125C_VDDIO_first_10ns: ngspice stopped at 7.979 ns of 33 ns

## Independent re-measure

320 figures of this table re-measured by plain ngspice decks written anew from each run's case (studies/vg1ls/remeasure.py: vecmax, meas TRIG/TARG, an operating point's print-out), each held to the study's value within the spec's re-measure tolerances: 320 agree, 0 do not.

| measure | largest difference | where | study | re-measure |
|---|---|---|---|---|
| current | 4.67e-12 | held_1.32V_mos_ff_-40C_PU-PD (current:IOVDD) | 8.32636e-06 | 8.32636e-06 |
| delay | 5.21e-16 | held_2.4V_mos_tt_27C_PU-PD (delay:c:fall) | 4.2162e-10 | 4.21619e-10 |
| forward | 0.000205 | held_1.32V_mos_ss_-40C_PD1-PU1 (forward:a.MNC1:DB) | 0.0772387 | 0.0770341 |
| level | 0 | dc_2.16V_mos_ff_125C_PD (level:a) | 0.960026 | 0.960026 |
| slew | 1.04e-15 | held_1.2V_mos_ss_27C_PD-PU (slew:c:rise) | 6.35187e-11 | 6.35177e-11 |
| stress | 4.99e-06 | held_1.32V_mos_ss_27C_PU-PU1 (stress:c.MNM2:DS) | 1.32428 | 1.32428 |

## Notes

- The 2xVDD mode's tolerance points take VG2 = VDDIO - VDD as the stage's `levels()` does (1.44 V at VDDIO 2.64 V, 0.96 V at 2.16 V), with V09 = VDD = 1.2 V: the shifters hold VG2 within the limit of the 0 V input side and VDDIO within it of V09 through currents, not through a fixed cascode.
- 'held 1.32V' is the 1xVDD mode at its top tolerance, where the output's whole swing is the stress limit: any edge's over- or undershoot past a rail (the IN1 load's Miller kick through MD1P and MD1N, the output node O kicked by the mirrors' gates) is past the limit; it is reported, not gated.
- The power-up runs load each output with its slice's VG1 predriver from the slice's CDL (MD1P, MD1N, MD1R, MP1's gate), not the extracted stage: with the stage's own isolated p-wells ngspice 45 stops in the VDD-first 10 ns power-up (UNMET.md, frast_drvstage's `stop power-up VDD first 10ns`), which would end these runs before VDDIO ramps.
- VDDIO first (reported): with VDD at 0, VG2 = clamp(VDDIO - VDD, 0, VDD) is 0 (the stage's power_up()), so the output's domain is 0..VDDIO and the output stage sees all of VDDIO; the pad requires VDD first (supply.power_up_first).
- The A wells' rings are on VDD, not IOVDD (vg1ls.cir says why); the layout must wire those rings to VDD (frast/isolation.py draws a ring for any net).
- Only the stage's drive states PU, PD, PU1, PD1 are run: the tri-stated Z0 and Z1 give every Px the same 0 as PD; the outside driver's PAD edges in those states, which reach the shifters only through the stage, are not run here.

