# The data pattern's order: ten bits, every pair, every triple

Written by `studies/pattern_order/study.py`: frast_drvstage's extracted netlist, the stated load, one state a bit at the spec's rate, each pattern from every held state at 2.4 V mos_ss -40 C, 2.4 V mos_ff 125 C.

* ten bits: PD PU PD PD PU PU PD1 PU1 PU1 PD1
* pairs: PU PU PD PU PU1 PU PD1 PD PD PU1 PD PD1 PU1 PU1 PD1 PD1 PU
* triples: PU PU PU PD PU PU PU1 PU PU PD1 PU PD PD PU PD PU1 PU PD PD1 PU PU1 PD PU PU1 PU1 PU PU1 PD1 PU PD1 PD PU PD1 PU1 PU PD1 PD1 PD PD PD PU1 PD PD PD1 PD PU1 PU1 PD PU1 PD1 PD PD1 PU1 PD PD1 PD1 PU1 PU1 PU1 PD1 PU1 PD1 PD1 PD1 PU PU
* parts: PU PU PU PD PU PU PU1 PU PU PD1 PU PD PD PU PD PU1 PU PD | PU PD PD1 PU PU1 PD PU PU1 PU1 PU PU1 PD1 PU PD1 PD PU PD1 PU1 | PD1 PU1 PU PD1 PD1 PD PD PD PU1 PD PD PD1 PD PU1 PU1 PD PU1 PD1 | PU1 PD1 PD PD1 PU1 PD PD1 PD1 PU1 PU1 PU1 PD1 PU1 PD1 PD1 PD1 PU PU

## CPU

| pattern | runs | bits a run | ngspice CPU (s) | CPU a run (s) | runs stopped short |
|---|---|---|---|---|---|
| ten bits | 12 | 10 | 88 (with the operating points) | 7.3 | 0 |
| pairs | 12 | 17 | 121 | 10.1 | 0 |
| triples | 12 | 66 | 445 | 37.1 | 0 |
| parts | 48 | 18 | 545 | 11.3 | 0 |

## Worst over the points (V), and where

The ten largest D-S maxima, and every pair or junction whose worst differs by more than the convergence tolerance (10 mV) between the patterns (49 of 606).

| figure | ten bits | pairs | triples | parts |
|---|---|---|---|---|
| stress MP3_a DS | 1.347 (2.4 V mos_ss -40 C PD1>pattern) | 1.342 (2.4 V mos_ss -40 C Z0>pattern) | 1.353 (2.4 V mos_ss -40 C PD1>pattern) | 1.353 (2.4 V mos_ss -40 C PU>pattern2) |
| stress MP3_c DS | 1.334 (2.4 V mos_ss -40 C PU>pattern) | 1.334 (2.4 V mos_ss -40 C Z0>pattern) | 1.344 (2.4 V mos_ss -40 C PD>pattern) | 1.344 (2.4 V mos_ss -40 C PD>pattern1) |
| stress MP3_b DS | 1.321 (2.4 V mos_ss -40 C PU>pattern) | 1.321 (2.4 V mos_ss -40 C PU1>pattern) | 1.331 (2.4 V mos_ss -40 C Z0>pattern) | 1.331 (2.4 V mos_ss -40 C Z0>pattern1) |
| stress MN3_a DS | 1.309 (2.4 V mos_ss -40 C Z1>pattern) | 1.294 (2.4 V mos_ss -40 C Z0>pattern) | 1.315 (2.4 V mos_ss -40 C Z1>pattern) | 1.315 (2.4 V mos_ss -40 C PD1>pattern2) |
| stress MN3_c DS | 1.298 (2.4 V mos_ss -40 C Z1>pattern) | 1.283 (2.4 V mos_ss -40 C Z0>pattern) | 1.298 (2.4 V mos_ss -40 C Z1>pattern) | 1.298 (2.4 V mos_ss -40 C PD>pattern2) |
| stress MN3_b DS | 1.280 (2.4 V mos_ss -40 C Z1>pattern) | 1.266 (2.4 V mos_ss -40 C PD1>pattern) | 1.281 (2.4 V mos_ss -40 C PD>pattern) | 1.281 (2.4 V mos_ss -40 C PD>pattern1) |
| stress MP2_a DS | 1.271 (2.4 V mos_ff 125 C PD1>pattern) | 1.270 (2.4 V mos_ff 125 C PD>pattern) | 1.270 (2.4 V mos_ff 125 C PD>pattern) | 1.272 (2.4 V mos_ff 125 C PD>pattern4) |
| stress MBP_a DS | 1.240 (2.4 V mos_ff 125 C Z0>pattern) | 1.248 (2.4 V mos_ff 125 C PD1>pattern) | 1.248 (2.4 V mos_ff 125 C PU1>pattern) | 1.248 (2.4 V mos_ff 125 C PD>pattern4) |
| stress MP1_a DS | 1.240 (2.4 V mos_ff 125 C Z0>pattern) | 1.248 (2.4 V mos_ff 125 C PD1>pattern) | 1.248 (2.4 V mos_ff 125 C PU1>pattern) | 1.248 (2.4 V mos_ff 125 C PD>pattern4) |
| stress MD1N_b DS | 1.241 (2.4 V mos_ss -40 C PD>pattern) | 1.241 (2.4 V mos_ss -40 C Z0>pattern) | 1.241 (2.4 V mos_ss -40 C Z0>pattern) | 1.244 (2.4 V mos_ss -40 C PD>pattern3) |
| stress MP3_a DB | 1.347 (2.4 V mos_ss -40 C PD1>pattern) | 1.342 (2.4 V mos_ss -40 C Z0>pattern) | 1.353 (2.4 V mos_ss -40 C PD1>pattern) | 1.353 (2.4 V mos_ss -40 C PU>pattern2) |
| stress MP3_c DB | 1.334 (2.4 V mos_ss -40 C PU>pattern) | 1.334 (2.4 V mos_ss -40 C Z0>pattern) | 1.344 (2.4 V mos_ss -40 C PD>pattern) | 1.344 (2.4 V mos_ss -40 C PD>pattern1) |
| stress MP3_b DB | 1.321 (2.4 V mos_ss -40 C PU>pattern) | 1.321 (2.4 V mos_ss -40 C PU1>pattern) | 1.331 (2.4 V mos_ss -40 C Z0>pattern) | 1.331 (2.4 V mos_ss -40 C Z0>pattern1) |
| stress MN3_a DB | 1.309 (2.4 V mos_ss -40 C Z1>pattern) | 1.294 (2.4 V mos_ss -40 C Z0>pattern) | 1.315 (2.4 V mos_ss -40 C Z1>pattern) | 1.315 (2.4 V mos_ss -40 C PD1>pattern2) |
| stress MN3_c DB | 1.298 (2.4 V mos_ss -40 C Z1>pattern) | 1.283 (2.4 V mos_ss -40 C Z0>pattern) | 1.298 (2.4 V mos_ss -40 C Z1>pattern) | 1.298 (2.4 V mos_ss -40 C PD>pattern2) |
| stress MN3_b DB | 1.280 (2.4 V mos_ss -40 C Z1>pattern) | 1.266 (2.4 V mos_ss -40 C PD1>pattern) | 1.281 (2.4 V mos_ss -40 C PD>pattern) | 1.281 (2.4 V mos_ss -40 C PD>pattern1) |
| stress MD4P_b DB | 1.221 (2.4 V mos_ss -40 C Z1>pattern) | 1.221 (2.4 V mos_ss -40 C Z1>pattern) | 1.221 (2.4 V mos_ss -40 C PU>pattern) | 1.232 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MD4P_b DS | 1.221 (2.4 V mos_ss -40 C Z1>pattern) | 1.221 (2.4 V mos_ss -40 C Z1>pattern) | 1.221 (2.4 V mos_ss -40 C PU>pattern) | 1.232 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MD1R_c DB | 1.072 (2.4 V mos_ss -40 C Z0>pattern) | 1.072 (2.4 V mos_ss -40 C Z0>pattern) | 1.083 (2.4 V mos_ss -40 C PU>pattern) | 1.083 (2.4 V mos_ss -40 C PU>pattern1) |
| stress MD1R_c DS | 1.072 (2.4 V mos_ss -40 C Z0>pattern) | 1.072 (2.4 V mos_ss -40 C Z0>pattern) | 1.083 (2.4 V mos_ss -40 C PU>pattern) | 1.083 (2.4 V mos_ss -40 C PU>pattern1) |
| stress MD1R_b DB | 1.063 (2.4 V mos_ss -40 C PD1>pattern) | 1.064 (2.4 V mos_ss -40 C PD>pattern) | 1.075 (2.4 V mos_ss -40 C PU1>pattern) | 1.075 (2.4 V mos_ss -40 C PU1>pattern1) |
| stress MD1R_b DS | 1.063 (2.4 V mos_ss -40 C PD1>pattern) | 1.064 (2.4 V mos_ss -40 C PD>pattern) | 1.075 (2.4 V mos_ss -40 C PU1>pattern) | 1.075 (2.4 V mos_ss -40 C PU1>pattern1) |
| stress MFP_T4 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C PU>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MFP_T4 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C PU>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T4 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C PU>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T4 GS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C PU>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T4 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C PU>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T4 DS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C PU>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MFP_T1 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MFP_T1 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T1 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T1 GS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T1 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T1 DS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MFP_T2 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MFP_T2 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T2 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T2 GS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T2 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T2 DS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MFP_T3 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MFP_T3 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T3 GB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP2_T3 GS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T3 DB | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| stress MRP_T3 DS | 0.637 (2.4 V mos_ss -40 C PD1>pattern) | 0.648 (2.4 V mos_ss -40 C Z1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern) | 0.648 (2.4 V mos_ss -40 C PU1>pattern3) |
| forward MN3_c DB | 0.203 (2.4 V mos_ff 125 C Z1>pattern) | 0.210 (2.4 V mos_ff 125 C Z0>pattern) | 0.214 (2.4 V mos_ff 125 C PD1>pattern) | 0.216 (2.4 V mos_ff 125 C PU1>pattern3) |
| forward MP3_c DB | 0.077 (2.4 V mos_ff 125 C Z1>pattern) | 0.118 (2.4 V mos_ff 125 C PU1>pattern) | 0.129 (2.4 V mos_ff 125 C PU>pattern) | 0.131 (2.4 V mos_ff 125 C Z0>pattern4) |
| forward MP3_b DB | 0.080 (2.4 V mos_ff 125 C Z1>pattern) | 0.114 (2.4 V mos_ff 125 C Z0>pattern) | 0.118 (2.4 V mos_ff 125 C PD1>pattern) | 0.120 (2.4 V mos_ff 125 C Z0>pattern4) |
| forward MHN_T1 SB | 0.034 (2.4 V mos_ss -40 C Z1>pattern) | 0.060 (2.4 V mos_ss -40 C Z1>pattern) | 0.060 (2.4 V mos_ss -40 C Z1>pattern) | 0.060 (2.4 V mos_ss -40 C PD1>pattern3) |
| forward MLN_T1 DB | 0.034 (2.4 V mos_ss -40 C Z1>pattern) | 0.060 (2.4 V mos_ss -40 C Z1>pattern) | 0.060 (2.4 V mos_ss -40 C Z1>pattern) | 0.060 (2.4 V mos_ss -40 C PD1>pattern3) |
| forward NWell X4_b SUB-NW | 0.021 (2.4 V mos_ss -40 C Z1>pattern) | 0.021 (2.4 V mos_ss -40 C Z1>pattern) | 0.021 (2.4 V mos_ss -40 C PU>pattern) | 0.032 (2.4 V mos_ss -40 C PU1>pattern3) |
| forward NWell GN3 SUB-NW | -1.166 (2.4 V mos_ss -40 C Z1>pattern) | -1.140 (2.4 V mos_ss -40 C Z1>pattern) | -1.140 (2.4 V mos_ss -40 C Z1>pattern) | -1.140 (2.4 V mos_ss -40 C PD1>pattern3) |
