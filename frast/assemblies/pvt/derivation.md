# The PVT detectors' capacitors

Written by `python3 -m frast.assemblies.pvt.derive` (its docstring gives the derivation).
T_Clk = 10 us; currents are harmonic means over each cell's swing; C_par is the cell's own capacitance on VX.

## The paper's (4) and (8), as written

| capacitor | lower end | upper end | |
|---|---|---|---|
| C_N1 | 963.0 fF | 568.4 fF | empty |
| C_N2 | 299.5 fF | 98.0 fF | empty |
| C_P1 | 615.2 fF | 400.4 fF | empty |
| C_P2 | 309.5 fF | 121.8 fF | empty |

C_N1: (4) is empty. It needs I_NS(T) >= 2 I_NS(S); measured 1.18. No skew ratio or device length gives this kit's corners a factor 2, so the cells are sized by the criterion the comparator applies, (4') and (8') below, with the skew ratio (the fight stack) and long stacks (small currents, small MIMs).

C_P1: (4) is empty. It needs I_PS(T) >= 2 I_PS(S); measured 1.30. No skew ratio or device length gives this kit's corners a factor 2, so the cells are sized by the criterion the comparator applies, (4') and (8') below, with the skew ratio (the fight stack) and long stacks (small currents, small MIMs).

## Chosen (crossing criterion (4') and (8'))

| capacitor | MIM w x l | C (MIM) | range at cap_typ | range at cap_bcs | range at cap_wcs | margin at cap_typ (low, high) |
|---|---|---|---|---|---|---|
| C_N1 | 25.34 x 25.34 um | 967.2 fF | [889.9, 1051.4) fF | [988.2, 1167.5) fF | [809.4, 956.2) fF | +8.0 %, +8.7 % |
| C_N2 | 7.00 x 7.00 um | 74.6 fF | [-1.4, 149.4) fF | [105.3, 272.8) fF | [-88.8, 48.4) fF | +101.8 %, +100.3 % |
| C_P1 | 19.98 x 19.98 um | 602.0 fF | [519.7, 697.2) fF | [577.1, 774.2) fF | [472.7, 634.1) fF | +13.7 %, +15.8 % |
| C_P2 | 7.66 x 7.66 um | 89.2 fF | [-8.4, 178.4) fF | [57.2, 264.6) fF | [-62.1, 107.8) fF | +109.4 %, +99.9 % |

Total MIM area: 1149 um2 (the four capacitors).

cap_cmim corners scale every MIM by cap_typ 1.000, cap_bcs 0.901, cap_wcs 1.099.

## Currents

| current | corner | -40 C | 27 C | 125 C | relative to the typical corner at 27 C |
|---|---|---|---|---|---|
| I_NS | mos_tt | 187.1 nA | 136.4 nA | 82.3 nA | 1.37, 1.00, 0.60 |
| I_NS | mos_ss | 152.5 nA | 115.6 nA | 73.5 nA | 1.12, 0.85, 0.54 |
| I_NS | mos_ff | 225.2 nA | 157.6 nA | 86.6 nA | 1.65, 1.16, 0.63 |
| I_NS | mos_sf | 154.1 nA | 112.0 nA | 64.8 nA | 1.13, 0.82, 0.47 |
| I_NS | mos_fs | 219.6 nA | 160.0 nA | 97.6 nA | 1.61, 1.17, 0.72 |
| I_NF | mos_tt | 187.1 nA | 136.4 nA | 82.3 nA | 1.37, 1.00, 0.60 |
| I_NF | mos_ss | 152.5 nA | 115.6 nA | 73.5 nA | 1.12, 0.85, 0.54 |
| I_NF | mos_ff | 225.2 nA | 157.6 nA | 86.6 nA | 1.65, 1.16, 0.63 |
| I_NF | mos_sf | 154.1 nA | 112.0 nA | 64.8 nA | 1.13, 0.82, 0.47 |
| I_NF | mos_fs | 219.6 nA | 160.0 nA | 97.6 nA | 1.61, 1.17, 0.72 |
| I_PS | mos_tt | 111.0 nA | 96.1 nA | 89.3 nA | 1.16, 1.00, 0.93 |
| I_PS | mos_ss | 89.3 nA | 73.8 nA | 69.0 nA | 0.93, 0.77, 0.72 |
| I_PS | mos_ff | 133.8 nA | 124.2 nA | 109.8 nA | 1.39, 1.29, 1.14 |
| I_PS | mos_sf | 140.7 nA | 117.8 nA | 103.8 nA | 1.46, 1.23, 1.08 |
| I_PS | mos_fs | 76.7 nA | 73.5 nA | 74.2 nA | 0.80, 0.76, 0.77 |
| I_PF | mos_tt | 111.0 nA | 96.1 nA | 89.3 nA | 1.16, 1.00, 0.93 |
| I_PF | mos_ss | 89.3 nA | 73.8 nA | 69.0 nA | 0.93, 0.77, 0.72 |
| I_PF | mos_ff | 133.8 nA | 124.2 nA | 109.8 nA | 1.39, 1.29, 1.14 |
| I_PF | mos_sf | 140.7 nA | 117.8 nA | 103.8 nA | 1.46, 1.23, 1.08 |
| I_PF | mos_fs | 76.7 nA | 73.5 nA | 74.2 nA | 0.80, 0.76, 0.77 |
