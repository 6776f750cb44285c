# Worst stress and forward bias over make's held-state bench, by data pattern

Written by `studies/pattern_order/compare.py` from three figures.json of frast_drvstage, each from `python3 -m frast.flow frast_drvstage` (every run of every sweep): ten bits: the committed figures.json before the pattern changed (c4cfeab), the pattern PD PU PD PD PU PU PD1 PU1 PU1 PD1; pairs: figures_pairs.json here (PATTERN = de_bruijn(DRIVE, 2), 17 bits in one run; its stress and forward figures); parts: the committed figures.json (de_bruijn(DRIVE, 3) in 4 runs of 18 bits).

Every pair or junction whose worst differs by more than the convergence tolerance (10 mV) between the three (20 of 606), and the twelve largest D-S maxima. Each value with its run (VDDIO, corner, temperature, load, start > pattern part).

| figure | ten bits | pairs | parts |
|---|---|---|---|
| stress MP3_a DS | 1.347 (2.4V_mos_ss_-40C_5.25pF_PD1-pattern) | 1.342 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.353 (2.4V_mos_ss_-40C_5.25pF_PU-pattern2) |
| stress MP3_a DB | 1.347 (2.4V_mos_ss_-40C_5.25pF_PD1-pattern) | 1.342 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.353 (2.4V_mos_ss_-40C_5.25pF_PU-pattern2) |
| stress MP3_c DB | 1.334 (2.4V_mos_ss_-40C_5.25pF_PU-pattern) | 1.334 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.344 (2.4V_mos_ss_-40C_5.25pF_PD-pattern1) |
| stress MP3_c DS | 1.334 (2.4V_mos_ss_-40C_5.25pF_PU-pattern) | 1.334 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.344 (2.4V_mos_ss_-40C_5.25pF_PD-pattern1) |
| stress MP3_b DB | 1.321 (2.4V_mos_ss_-40C_5.25pF_PU-pattern) | 1.321 (2.4V_mos_ss_-40C_5.25pF_PU1-pattern) | 1.331 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern1) |
| stress MP3_b DS | 1.321 (2.4V_mos_ss_-40C_5.25pF_PU-pattern) | 1.321 (2.4V_mos_ss_-40C_5.25pF_PU1-pattern) | 1.331 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern1) |
| stress MN3_a DS | 1.309 (2.4V_mos_ss_-40C_5.25pF_Z1-pattern) | 1.294 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.315 (2.4V_mos_ss_-40C_5.25pF_PD1-pattern2) |
| stress MN3_a DB | 1.309 (2.4V_mos_ss_-40C_5.25pF_Z1-pattern) | 1.294 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.315 (2.4V_mos_ss_-40C_5.25pF_PD1-pattern2) |
| stress MN3_c DS | 1.298 (2.4V_mos_ss_-40C_5.25pF_Z1-pattern) | 1.283 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.298 (2.4V_mos_ss_-40C_5.25pF_PD-pattern2) |
| stress MN3_c DB | 1.298 (2.4V_mos_ss_-40C_5.25pF_Z1-pattern) | 1.283 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.298 (2.4V_mos_ss_-40C_5.25pF_PD-pattern2) |
| stress MN3_b DS | 1.280 (2.4V_mos_ss_-40C_5.25pF_Z1-pattern) | 1.266 (2.4V_mos_ss_-40C_5.25pF_PD1-pattern) | 1.281 (2.4V_mos_ss_-40C_5.25pF_PD-pattern1) |
| stress MN3_b DB | 1.280 (2.4V_mos_ss_-40C_5.25pF_Z1-pattern) | 1.266 (2.4V_mos_ss_-40C_5.25pF_PD1-pattern) | 1.281 (2.4V_mos_ss_-40C_5.25pF_PD-pattern1) |
| stress MP2_a DS | 1.277 (2.4V_mos_ff_125C_PD-PU1) | 1.277 (2.4V_mos_ff_125C_PD-PU1) | 1.277 (2.4V_mos_ff_125C_PD-PU1) |
| stress MD4P_a DS | 1.270 (2.4V_mos_ss_27C_PU-PD) | 1.270 (2.4V_mos_ss_27C_5.25pF_Z1-pattern) | 1.270 (2.4V_mos_ss_27C_5.25pF_PU1-pattern1) |
| stress MD4P_c DS | 1.260 (2.4V_mos_ss_27C_PU-PD) | 1.260 (2.4V_mos_ss_27C_5.25pF_Z1-pattern) | 1.268 (2.4V_mos_ss_27C_5.25pF_PU-pattern3) |
| stress MD4P_b DS | 1.253 (1.2V_mos_ss_27C_PU1-PD) | 1.253 (2.4V_mos_ss_27C_5.25pF_Z1-pattern) | 1.265 (2.4V_mos_ss_27C_5.25pF_PU-pattern3) |
| stress MD4P_b DB | 1.253 (1.2V_mos_ss_27C_PU1-PD) | 1.253 (2.4V_mos_ss_27C_5.25pF_Z1-pattern) | 1.265 (2.4V_mos_ss_27C_5.25pF_PU-pattern3) |
| stress MFP_T1 DS | 1.259 (1.2V_mos_ss_-40C_PU-PD) | 1.259 (1.2V_mos_ss_-40C_PU-PD) | 1.259 (1.2V_mos_ss_-40C_PU-PD) |
| stress MFP_T2 DS | 1.259 (1.2V_mos_ss_-40C_PU-PD) | 1.259 (1.2V_mos_ss_-40C_PU-PD) | 1.259 (1.2V_mos_ss_-40C_PU-PD) |
| stress MD1R_c DS | 1.072 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.072 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.083 (2.4V_mos_ss_-40C_5.25pF_PU-pattern1) |
| stress MD1R_c DB | 1.072 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.072 (2.4V_mos_ss_-40C_5.25pF_Z0-pattern) | 1.083 (2.4V_mos_ss_-40C_5.25pF_PU-pattern1) |
| stress MD1R_b DS | 1.063 (1.2V_mos_ss_-40C_5.25pF_PU-pattern) | 1.064 (2.4V_mos_ss_-40C_5.25pF_PD-pattern) | 1.075 (2.4V_mos_ss_-40C_5.25pF_PU1-pattern1) |
| stress MD1R_b DB | 1.063 (1.2V_mos_ss_-40C_5.25pF_PU-pattern) | 1.064 (2.4V_mos_ss_-40C_5.25pF_PD-pattern) | 1.075 (2.4V_mos_ss_-40C_5.25pF_PU1-pattern1) |
| forward NWell X4_b SUB-NW | 0.053 (1.2V_mos_ss_27C_PU1-PD) | 0.053 (2.4V_mos_ss_27C_5.25pF_Z1-pattern) | 0.065 (2.4V_mos_ss_27C_5.25pF_PU-pattern3) |
| forward MD4R_b DB | 0.016 (2.4V_mos_ss_27C_5.25pF_Z0-PD) | 0.016 (2.4V_mos_ss_27C_5.25pF_Z0-PD) | 0.028 (2.4V_mos_ss_27C_5.25pF_PU1-pattern3) |
