# The isolated wells' forward bias in the new driving stage

Written by `python3 studies/wells/study.py` (513 ngspice runs, one thread each, 13 CPU-minutes). Schematic level: frast_drvstage's derivation circuit (paths a, b, c = 14, 4, 1, hold MIMs x 7) with every isolated p-well as the kit's isolbox at its drawn area (the study's docstring says how the slices' wells grow with strength), the kit's models at each MOS corner (cornerMOSlv.lib, cornerDIO.lib, cornerCAP.lib cap_typ). Limit: stress.forward_limit = 0.3 V; no terminal pair above stress.limit = 1.32 V.

## What the drawing must change

Chosen: **fix**, w4 + w6 + w8: NR-PAD 40 fF, NN2-PAD 5 fF x s, GP3 MIMs x 14 (MIM 545 um2): the best found, not a clean pass. At schematic level it meets the limit at every point (worst 0.289 V); with today's schematic-to-layout gap added it does not (NR 0.315 V, NN2 0.329 V, GP3 0.304 V, NRP 0.325 V). It adds stress: a.MP3 GS 1.586 V (base 1.340 V); a.MP3 GB 1.586 V (base 1.340 V); b.MP3 GS 1.586 V (base 1.340 V); b.MP3 GB 1.586 V (base 1.340 V): the doubled GP3 hold (w8) keeps GP3 still while PAD and NP2 swing, so MP3's gate oxide takes the difference; MHP x 4 (w7) lowers GP3's forward bias less but takes stress off MP3 (see the table), and is the next candidate for the GP3 part, not run here in the combination.

The new stage itself (base) already puts a.MN3 GS 1.450 V, b.MN3 GS 1.450 V, c.MN3 GS 1.449 V, T.MFN GS 1.447 V above stress.limit at schematic level (today's stage: none): the derivation did not measure stress, and no well change here removes it.

- frast_casbias: a MIM (cap_cmim, top plate NR, bottom plate PAD) of 40 fF between NR (the isolated p-well of MFN, MRN, MRN2) and PAD, over the devices like CGN3 and CGP3; NR's well stays as drawn (packing it, w1, is not enough: MRN2 | MFN | MRN in one Activ row of five 3 um fingers, 2.85 x 3.74 um with the gate bars, in frast.isolation's ring (nmosi.c 0.39 um, ring 1.05 um, nBuLay 0.2 um inside it) is the smallest the kit's rules draw, and the ring and nBuLay enclosure, not the devices, set its area).
- frast_casbias (or beside it in the stage): GP3's hold capacitance doubled to 14 CGP3 units (CGP3 to VG2); MHP and the GP3 well unchanged.
- frast_drvslice: a MIM of 5 fF per unit of strength between NN2 (MN3's isolated p-well and source) and PAD, over MN3 (m = s: 70, 20, 5 fF in paths a, b, c); MN3's well as drawn, grown along its row with the fingers.

Figures are schematic; in brackets the projection after extraction: the figure plus today's gap (today's drawn stage after extraction less today's stage here, per well, in the calibration below). Bold: the projection above the limit.

## Candidates

base and fix: every point (112 runs each); the others at the runs where the new stage (base) was worst for each well (8 runs).

| cand | what | NR (MFN, MRN, MRN2 into NR) | NN2 (MN3 into its well) | GP3 well (MHP, MLP into GP3) | NRP (MFP, MRP, MRP2 into NRP) | any other junction | worst pair (V) | stress added: pairs above the limit and 0.02 V above the new stage's (V) | cost |
|---|---|---|---|---|---|---|---|---|---|
| today | today's stage (three slices of strength 1, MIMs x 1), drawn wells | **0.636 (0.662)** | **0.218 (0.382)** | **0.303 (0.332)** | **0.197 (0.305)** | 0.139 | c.MD4R GS 1.279 | none | - |
| base | the new stage (a, b, c = 14, 4, 1, MIMs x 7), drawn wells | **0.620 (0.646)** | **0.293 (0.456)** | **0.343 (0.372)** | **0.213 (0.321)** | 0.227 | a.MN3 GS 1.450 | none | - |
| w1 | NR well packed to 37.5 um2 (drawn 55.9) | **0.499 (0.525)** | **0.293 (0.457)** | **0.343 (0.372)** | **0.212 (0.320)** | 0.225 | a.MN3 GS 1.428 | none | well -18.4 um2 |
| w2 | MRN and MRN2 x 4 (an earlier, stronger NR pull-down) | **0.347 (0.374)** | **0.311 (0.474)** | **0.341 (0.370)** | **0.213 (0.321)** | 0.229 | a.MN3 GS 1.365 | none | gates +4.68 um2 (36 um of W), NR well larger (not modelled) |
| w3 | NR coupled to PAD by a 20 fF MIM | 0.267 (0.293) | **0.297 (0.461)** | **0.343 (0.372)** | **0.213 (0.321)** | 0.227 | a.MN3 GS 1.425 | none | MIM 12.9 um2 |
| w4 | NR coupled to PAD by a 40 fF MIM | 0.167 (0.193) | **0.299 (0.463)** | **0.343 (0.372)** | **0.213 (0.321)** | 0.227 | a.MN3 GS 1.425 | none | MIM 26.1 um2 |
| w5 | MN3's well (NN2) at half its area (not drawable: shown for the trend) | **0.619 (0.646)** | **0.227 (0.391)** | **0.345 (0.374)** | **0.216 (0.325)** | 0.229 | a.MN3 GS 1.430 | none | - |
| w6 | NN2 coupled to PAD by a 5 fF MIM per unit of strength (m = s) | **0.620 (0.646)** | **0.156 (0.319)** | **0.342 (0.371)** | **0.213 (0.321)** | 0.227 | a.MN3 GS 1.426 | none | MIM 57.9 um2 over the slices |
| w7 | MHP x 4 (a stronger GP3 clamp) | **0.605 (0.631)** | **0.299 (0.463)** | **0.318 (0.346)** | **0.215 (0.323)** | 0.229 | a.MN3 GS 1.424 | none | gates +1.56 um2, GP3 well larger (not modelled) |
| w8 | GP3's hold MIMs x 14 (CGP3 doubled) | **0.615 (0.641)** | **0.300 (0.464)** | **0.276 (0.305)** | **0.217 (0.325)** | 0.230 | a.MP3 GS 1.555 | a.MP3 GS 1.555 (base 1.340), a.MP3 GB 1.555 (base 1.340), T.MFP SB 1.546 (base 1.333) | MIM 461 um2 |
| fix | w4 + w6 + w8: NR-PAD 40 fF, NN2-PAD 5 fF x s, GP3 MIMs x 14 | **0.289 (0.315)** | **0.166 (0.329)** | **0.275 (0.304)** | **0.217 (0.325)** | 0.230 | a.MP3 GS 1.586 | a.MP3 GS 1.586 (base 1.340), a.MP3 GB 1.586 (base 1.340), b.MP3 GS 1.586 (base 1.340) | MIM 545 um2 |

## Calibration: today's stage here against the drawn stage

| well | today's stage, post-layout | here | gap added to every candidate |
|---|---|---|---|
| NR (MFN, MRN, MRN2 into NR) | 0.662 | 0.636 (T.MRN DB, 2.4 V mos_ss -40 C own abc light) | +0.026 |
| NN2 (MN3 into its well) | 0.382 | 0.218 (c.MN3 DB, 2.4 V mos_tt 125 C ext a dn) | +0.164 |
| GP3 well (MHP, MLP into GP3) | 0.332 | 0.303 (T.MLP DB, 1.2 V mos_ss -40 C own abc light) | +0.029 |
| NRP (MFP, MRP, MRP2 into NRP) | 0.305 | 0.197 (T.MRP DB, 1.2 V mos_tt 27 C own abc light) | +0.108 |

## base: every junction above 0.1 V, and where

| junction | forward bias (V) | where |
|---|---|---|
| T.MFN DB | 0.620 | 2.4 V mos_ss -40 C own abc light |
| T.MRN DB | 0.620 | 2.4 V mos_ss -40 C own abc light |
| T.MHP SB | 0.343 | 1.2 V mos_ss -40 C own abc light |
| T.MLP DB | 0.343 | 1.2 V mos_ss -40 C own abc light |
| b.MN3 DB | 0.293 | 2.4 V mos_ff 125 C own a light |
| c.MN3 DB | 0.279 | 2.4 V mos_tt 125 C own a light |
| a.MN3 DB | 0.239 | 2.4 V mos_tt 125 C ext a up |
| b.MN2 DB | 0.227 | 2.4 V mos_ff 125 C own a light |
| b.MP3 DB | 0.224 | 1.2 V mos_ff 125 C own a light |
| c.MN2 DB | 0.217 | 2.4 V mos_ff 125 C own a light |
| T.MFP DB | 0.213 | 1.2 V mos_tt 27 C own abc light |
| T.MRP DB | 0.213 | 1.2 V mos_tt 27 C own abc light |
| T.MHN SB | 0.210 | 1.2 V mos_ss -40 C ext abc up |
| T.MLN DB | 0.210 | 1.2 V mos_ss -40 C ext abc up |
| c.MP3 DB | 0.197 | 1.2 V mos_ff 125 C own a light |
| a.MN2 DB | 0.190 | 2.4 V mos_ff 125 C ext a dn |
| a.MP3 DB | 0.176 | 1.2 V mos_ss 125 C ext a dn |
| a.MP2 DB | 0.171 | 1.2 V mos_ss 125 C ext abc dn |
| b.MP2 DB | 0.165 | 1.2 V mos_ff 125 C own a light |
| c.MP2 DB | 0.153 | 2.4 V mos_ff 125 C own a light |
| c.MD1P DB | 0.100 | 2.4 V mos_ss -40 C own abc light |

Pairs above the limit:

- a.MN3 GS: 1.450 V (2.4 V mos_ff 125 C own abc light)
- a.MN3 GB: 1.450 V (2.4 V mos_ff 125 C own abc light)
- b.MN3 GS: 1.450 V (2.4 V mos_ff 125 C own abc light)
- b.MN3 GB: 1.450 V (2.4 V mos_ff 125 C own abc light)
- c.MN3 GS: 1.449 V (2.4 V mos_ff 125 C own abc light)
- c.MN3 GB: 1.449 V (2.4 V mos_ff 125 C own abc light)
- c.MN3 GD: 1.447 V (2.4 V mos_tt 125 C own abc light)
- b.MN3 GD: 1.447 V (2.4 V mos_tt 125 C own abc light)
- a.MN3 GD: 1.447 V (2.4 V mos_tt 125 C own abc light)
- T.MRN2 GD: 1.447 V (2.4 V mos_tt 125 C own abc light)
- T.MRN GD: 1.447 V (2.4 V mos_tt 125 C own abc light)
- T.MHN GD: 1.447 V (2.4 V mos_tt 125 C own abc light)
- T.MHN GB: 1.447 V (2.4 V mos_tt 125 C own abc light)
- T.MFN GS: 1.447 V (2.4 V mos_tt 125 C own abc light)
- T.MFN DS: 1.447 V (2.4 V mos_tt 125 C own abc light)
- T.MRN2 DS: 1.444 V (2.4 V mos_tt 125 C own abc light)
- T.MRN2 DB: 1.444 V (2.4 V mos_tt 125 C own abc light)
- T.MRN GS: 1.444 V (2.4 V mos_tt 125 C own abc light)
- T.MRN GB: 1.444 V (2.4 V mos_tt 125 C own abc light)
- T.MFN SB: 1.444 V (2.4 V mos_tt 125 C own abc light)
- a.MP3 GS: 1.340 V (2.4 V mos_ff 125 C own abc light)
- a.MP3 GB: 1.340 V (2.4 V mos_ff 125 C own abc light)
- b.MP3 GS: 1.340 V (2.4 V mos_ff 125 C own abc light)
- b.MP3 GB: 1.340 V (2.4 V mos_ff 125 C own abc light)
- c.MP3 GS: 1.340 V (2.4 V mos_ff 125 C own abc light)
- c.MP3 GB: 1.340 V (2.4 V mos_ff 125 C own abc light)
- c.MP3 GD: 1.333 V (2.4 V mos_ff 125 C own abc light)
- b.MP3 GD: 1.333 V (2.4 V mos_ff 125 C own abc light)
- a.MP3 GD: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MRP2 GD: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MRP GD: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MHP GD: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MHP GB: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MFP GS: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MFP DS: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MRP2 DS: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MRP2 DB: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MRP GS: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MRP GB: 1.333 V (2.4 V mos_ff 125 C own abc light)
- T.MFP SB: 1.333 V (2.4 V mos_ff 125 C own abc light)
- c.MN3 DS: 1.327 V (2.4 V mos_ss -40 C own abc light)
- c.MN3 DB: 1.327 V (2.4 V mos_ss -40 C own abc light)

## fix: every junction above 0.1 V, and where

| junction | forward bias (V) | where |
|---|---|---|
| T.MFN DB | 0.289 | 1.2 V mos_ss -40 C ext abc up |
| T.MRN DB | 0.289 | 1.2 V mos_ss -40 C ext abc up |
| T.MHP SB | 0.275 | 1.2 V mos_ss -40 C own abc light |
| T.MLP DB | 0.275 | 1.2 V mos_ss -40 C own abc light |
| b.MN2 DB | 0.230 | 2.4 V mos_ff 125 C own a light |
| T.MFP DB | 0.217 | 1.2 V mos_tt 27 C own abc light |
| T.MRP DB | 0.217 | 1.2 V mos_tt 27 C own abc light |
| c.MN2 DB | 0.217 | 2.4 V mos_ff 125 C own a light |
| T.MHN SB | 0.207 | 1.2 V mos_ss -40 C ext a up |
| T.MLN DB | 0.207 | 1.2 V mos_ss -40 C ext a up |
| b.MP3 DB | 0.203 | 1.2 V mos_ff 125 C own a light |
| a.MN2 DB | 0.190 | 2.4 V mos_ff 125 C ext a dn |
| b.MP2 DB | 0.180 | 1.2 V mos_ff 125 C own a light |
| a.MP2 DB | 0.177 | 1.2 V mos_ss 125 C ext abc dn |
| c.MP3 DB | 0.174 | 1.2 V mos_ff 125 C own a light |
| a.MP3 DB | 0.170 | 1.2 V mos_tt 125 C ext a dn |
| b.MN3 DB | 0.166 | 1.2 V mos_ss 125 C own a light |
| c.MN3 DB | 0.156 | 2.4 V mos_ff 125 C own a light |
| c.MP2 DB | 0.146 | 1.2 V mos_ff 125 C own a light |
| a.MN3 DB | 0.141 | 1.2 V mos_ff 125 C ext a up |
| c.MD1P DB | 0.100 | 2.4 V mos_ss -40 C own abc light |

Pairs above the limit:

- a.MP3 GS: 1.586 V (2.4 V mos_ff 125 C own abc light)
- a.MP3 GB: 1.586 V (2.4 V mos_ff 125 C own abc light)
- b.MP3 GS: 1.586 V (2.4 V mos_ff 125 C own abc light)
- b.MP3 GB: 1.586 V (2.4 V mos_ff 125 C own abc light)
- c.MP3 GS: 1.586 V (2.4 V mos_ff 125 C own abc light)
- c.MP3 GB: 1.586 V (2.4 V mos_ff 125 C own abc light)
- T.MRP2 DS: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MRP2 DB: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MRP GS: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MRP GB: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MFP SB: 1.581 V (2.4 V mos_ff 125 C own abc light)
- c.MP3 GD: 1.581 V (2.4 V mos_ff 125 C own abc light)
- b.MP3 GD: 1.581 V (2.4 V mos_ff 125 C own abc light)
- a.MP3 GD: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MRP2 GD: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MRP GD: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MHP GD: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MHP GB: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MFP GS: 1.581 V (2.4 V mos_ff 125 C own abc light)
- T.MFP DS: 1.581 V (2.4 V mos_ff 125 C own abc light)
- a.MN3 GS: 1.444 V (2.4 V mos_tt 125 C own abc light)
- a.MN3 GB: 1.444 V (2.4 V mos_tt 125 C own abc light)
- b.MN3 GS: 1.444 V (2.4 V mos_tt 125 C own abc light)
- b.MN3 GB: 1.444 V (2.4 V mos_tt 125 C own abc light)
- c.MN3 GS: 1.444 V (2.4 V mos_tt 125 C own abc light)
- c.MN3 GB: 1.444 V (2.4 V mos_tt 125 C own abc light)
- c.MN3 GD: 1.440 V (2.4 V mos_tt 125 C own abc light)
- b.MN3 GD: 1.440 V (2.4 V mos_tt 125 C own abc light)
- a.MN3 GD: 1.440 V (2.4 V mos_tt 125 C own abc light)
- T.MRN2 GD: 1.440 V (2.4 V mos_tt 125 C own abc light)
- T.MRN GD: 1.440 V (2.4 V mos_tt 125 C own abc light)
- T.MHN GD: 1.440 V (2.4 V mos_tt 125 C own abc light)
- T.MHN GB: 1.440 V (2.4 V mos_tt 125 C own abc light)
- T.MFN GS: 1.440 V (2.4 V mos_tt 125 C own abc light)
- T.MFN DS: 1.440 V (2.4 V mos_tt 125 C own abc light)
- T.MRN2 DS: 1.436 V (2.4 V mos_tt 125 C own abc light)
- T.MRN2 DB: 1.436 V (2.4 V mos_tt 125 C own abc light)
- T.MRN GS: 1.436 V (2.4 V mos_tt 125 C own abc light)
- T.MRN GB: 1.436 V (2.4 V mos_tt 125 C own abc light)
- T.MFN SB: 1.436 V (2.4 V mos_tt 125 C own abc light)
- c.MP3 DS: 1.358 V (2.4 V mos_ss -40 C own abc light)
- c.MP3 DB: 1.358 V (2.4 V mos_ss -40 C own abc light)
- b.MP3 DS: 1.347 V (2.4 V mos_ss -40 C own abc light)
- b.MP3 DB: 1.347 V (2.4 V mos_ss -40 C own abc light)
- a.MP3 DS: 1.345 V (2.4 V mos_ss -40 C own abc light)
- a.MP3 DB: 1.345 V (2.4 V mos_ss -40 C own abc light)
