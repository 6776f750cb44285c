# Driving-stage candidates: schematic-level held-state study

Written by `studies/drvstage/study.py` (2026-12-16 19:01 UTC); run time 10.6 min, 6 ngspice at a time, one thread each.

Bench: held states PU, PD, Z0, Z1; all 12 ordered edges from the operating point of the first state; lead 1 ns, break-before-make 0.5 ns, end hold 10 ns, step 10 ps; input edges 50 ps; outside driver 50 ohm behind a switch, 100 ps edge; PAD load 100 fF. PVT: mos_tt, mos_ss, mos_ff, mos_sf, mos_fs x -40/27/125 C x VDDIO 2.4/1.2 V. Stage = 3 slices in parallel (three subcircuit instances), one tracker pair. Stress: max |V(a)-V(b)| of each terminal pair over the whole run (limit 1.32 V at VDDIO 2.4 V; the 1.2 V mode is measured too). Forward bias: max V(p)-V(n) of every MOS S/D junction into its well, every NWell into the substrate, every isolated p-well into its nBuLay/NWell ring (kit isolbox, dio_tt) and each ring into the substrate (limit 0.3 V). Delay: input event (its edge's 50 %) to PAD 50 %; slew PAD 10-90 %; worst of the driven edges (PD>PU, Z0>PU rise; PU>PD, Z1>PD fall).

## Summary

| cand | what | slice gate W (stack + predriver) / tracker, um | worst pair (V) | where | worst fwd bias (V) | where | tt 2.4 V rise/fall delay, slew (ps) | ss 2.4 V | tt 1.2 V | ss 1.2 V | verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
| a | today's 2-high (baseline) | 8 + 0 / 0 | MN2 DB 2.430 | 2.4 V mos_ff -40 C PU>PD | 0.380 MP2 D->B | 1.2 V mos_ss -40 C PD>Z1 | 237/123, 366/173 | 294/146, 454/205 | 150/78, 247/108 | 186/92, 301/124 | FAILS |
| b1 | 3-high, ideal trackers, 50 ps input edges | 30 + 0 / 0 | MN2 DS 1.925 | 2.4 V mos_ss -40 C PU>PD | 0.996 MN3 B->D | 2.4 V mos_ss -40 C PU>Z0 | 174/142, 251/147 | 212/178, 305/169 | 146/110, 206/107 | 180/129, 243/118 | FAILS |
| b2 | 3-high, ideal trackers, 0.75 ns turn-on ramps | 30 + 0 / 0 | MN2 DS 1.765 | 2.4 V mos_ss -40 C PU>PD | 0.996 MN3 B->D | 2.4 V mos_ss -40 C PU>Z0 | 647/638, 295/185 | 713/699, 334/188 | 598/589, 254/143 | 662/636, 274/143 | FAILS |
| b3 | b2 + bleeders | 30 + 0.3 / 0 | MN3 DS 1.313 | 2.4 V mos_ss -40 C Z0>Z1 | 0.764 MN3 B->D | 2.4 V mos_sf 125 C PU>Z0 | 651/623, 306/207 | 716/667, 347/217 | 601/565, 271/178 | 664/606, 292/178 | FAILS |
| c1 | 3-high, transistor trackers, slew-limited predrivers | 30 + 2.9 / 9.3 | T:MHN DS 1.897 | 2.4 V mos_ss -40 C PD>Z1 | 0.970 MN3 B->D | 2.4 V mos_ss -40 C PU>Z0 | 355/531, 514/416 | 445/615, 771/597 | 731/665, 741/426 | 1118/815, 1145/574 | FAILS |
| c2 | 3-high, transistor trackers, 50 ps input edges (no slew limit) | 30 + 0.3 / 9.3 | T:MHN DS 1.897 | 2.4 V mos_ss -40 C PD>Z1 | 0.970 MN3 B->D | 2.4 V mos_ss -40 C PU>Z0 | 204/142, 479/313 | 263/168, 721/456 | 594/310, 736/396 | 955/408, 1142/546 | FAILS |
| c9 | c8 with MRN/MRN2 6 um, MD1P 1 um | 30 + 3.4 / 36.3 | MD4R GS 1.292 | 1.2 V mos_ss 125 C PD>PU | 0.327 MN3 B->D | 2.4 V mos_sf 125 C Z1>Z0 | 348/516, 240/236 | 420/597, 286/262 | 342/487, 275/245 | 420/564, 332/270 | FAILS |
| c16 | c14 with MFN 3 um | 32 + 3.4 / 35.3 | MD4R GS 1.292 | 1.2 V mos_ss 125 C PD>PU | 0.295 T:MFN B->D | 1.2 V mos_ss -40 C PU>Z0 | 352/517, 244/236 | 425/598, 290/262 | 346/481, 282/236 | 425/556, 339/258 | MET |
| c17 | c16 without predrivers (50 ps input edges on VG1/VG4) | 32 + 0.3 / 35.3 | MP3 DS 1.438 | 2.4 V mos_ss -40 C PD>PU | 0.295 T:MFN B->D | 1.2 V mos_ss -40 C PU>Z0 | 163/113, 220/142 | 199/132, 267/164 | 168/102, 263/148 | 212/117, 322/167 | FAILS |
| c18 | c16 with faster turn-on (weak devices L = 0.3 um) | 32 + 3.4 / 35.3 | MP3 DS 1.304 | 2.4 V mos_ss -40 C PD>PU | 0.295 T:MFN B->D | 1.2 V mos_ss -40 C PU>Z0 | 313/405, 235/203 | 380/473, 281/229 | 310/376, 275/205 | 384/439, 333/227 | MET |

Chosen: **c18** (met everywhere with the best delay among those that met); its netlist is `chosen.cir`.

## a: today's 2-high (baseline)

Parameters: `{"w": 2.0}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MN1 | 1.200 | 1.200 | 1.200 | 1.230 | 1.230 | 0.000 | 2.4 V mos_ss 27 C PU>PD |
| MN2 | 1.238 | 1.233 | 1.200 | **2.181** | **2.430** | 1.230 | 2.4 V mos_ff -40 C PU>PD |
| MP1 | 1.200 | 1.204 | 1.200 | **1.349** | **1.349** | 0.000 | 2.4 V mos_ss 27 C PD>PU |
| MP2 | 1.249 | 1.232 | 1.249 | **2.134** | **2.134** | 0.000 | 2.4 V mos_ss -40 C PD>PU |

Largest forward biases:

- MP2 D->B: 0.380 V (1.2 V mos_ss -40 C PD>Z1)
- MP2 NWell->sub: 0.096 V (1.2 V mos_ss 27 C PD>PU)
- MP1 D->B: 0.049 V (2.4 V mos_ss 125 C PU>PD)
- MN2 B->S: 0.038 V (2.4 V mos_ff 125 C PD>PU)
- MN1 B->D: 0.038 V (2.4 V mos_ff 125 C PD>PU)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -2.600e-10 | 0.000e+00 | 0.000e+00 |
| 1.2 | PU | -3.256e-10 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z0 | -2.600e-10 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z1 | -7.839e-17 | 0.000e+00 | 0.000e+00 |
| 2.4 | PD | -2.725e-10 | 0.000e+00 | 0.000e+00 |
| 2.4 | PU | -3.386e-10 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z0 | -2.725e-10 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z1 | -8.027e-17 | 0.000e+00 | 0.000e+00 |

## b1: 3-high, ideal trackers, 50 ps input edges

Parameters: `{"wn": 4.0, "wp": 6.0, "delta": 0.45, "tau": 0.0}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MN1 | 1.200 | **1.587** | 1.200 | **1.623** | **1.623** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MN2 | 1.238 | 1.233 | 1.238 | **1.925** | **1.925** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MN3 | 1.233 | 1.232 | 1.233 | **1.388** | **1.388** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MP1 | 1.200 | 1.200 | 1.200 | **1.323** | **1.323** | 0.000 | 2.4 V mos_ss 27 C PD>PU |
| MP2 | 1.278 | 1.260 | 1.278 | **1.352** | **1.352** | 0.000 | 2.4 V mos_ss 27 C PD>PU |
| MP3 | 1.260 | 1.253 | 1.260 | **1.389** | **1.389** | 0.000 | 2.4 V mos_ss -40 C PD>PU |

Largest forward biases:

- MN3 B->D: 0.996 V (2.4 V mos_ss -40 C PU>Z0)
- MN2 B->D: 0.924 V (2.4 V mos_ss -40 C Z1>Z0)
- MP3 D->B: 0.603 V (2.4 V mos_ss 27 C PD>Z1)
- MP2 D->B: 0.391 V (1.2 V mos_ss 27 C PD>Z1)
- MP1 D->B: 0.078 V (2.4 V mos_ss 125 C PU>PD)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -8.377e-10 | 0.000e+00 | 0.000e+00 |
| 1.2 | PU | -1.157e-09 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z0 | -8.377e-10 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z1 | -3.125e-11 | 0.000e+00 | 0.000e+00 |
| 2.4 | PD | -9.488e-10 | 0.000e+00 | 0.000e+00 |
| 2.4 | PU | -1.204e-09 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z0 | -9.488e-10 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z1 | -8.688e-11 | 0.000e+00 | 0.000e+00 |

## b2: 3-high, ideal trackers, 0.75 ns turn-on ramps

Parameters: `{"wn": 4.0, "wp": 6.0, "delta": 0.45, "tau": 0.0, "ramp": 7.5e-10}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MN1 | 1.200 | **1.587** | 1.200 | **1.619** | **1.619** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MN2 | 1.238 | 1.233 | 1.238 | **1.765** | **1.765** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MN3 | 1.233 | 1.232 | 1.233 | **1.339** | **1.339** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MP1 | 1.200 | 1.200 | 1.200 | 1.294 | 1.294 | 0.000 | 2.4 V mos_ss 27 C PD>PU |
| MP2 | 1.278 | 1.260 | 1.278 | 1.199 | 1.199 | 0.000 | 2.4 V mos_ss 125 C PU>PD |
| MP3 | 1.260 | 1.253 | 1.260 | 1.313 | 1.313 | 0.000 | 2.4 V mos_ss -40 C PD>PU |

Largest forward biases:

- MN3 B->D: 0.996 V (2.4 V mos_ss -40 C PU>Z0)
- MN2 B->D: 0.924 V (2.4 V mos_ss -40 C Z1>Z0)
- MP3 D->B: 0.603 V (2.4 V mos_ss 27 C PD>Z1)
- MP2 D->B: 0.391 V (1.2 V mos_ss 27 C PD>Z1)
- MP1 D->B: 0.078 V (2.4 V mos_ss 125 C PU>PD)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -8.377e-10 | 0.000e+00 | 0.000e+00 |
| 1.2 | PU | -1.157e-09 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z0 | -8.377e-10 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z1 | -3.125e-11 | 0.000e+00 | 0.000e+00 |
| 2.4 | PD | -9.488e-10 | 0.000e+00 | 0.000e+00 |
| 2.4 | PU | -1.204e-09 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z0 | -9.488e-10 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z1 | -8.688e-11 | 0.000e+00 | 0.000e+00 |

## b3: b2 + bleeders

Parameters: `{"wn": 4.0, "wp": 6.0, "delta": 0.45, "tau": 0.0, "ramp": 7.5e-10, "bleed": {"wn": 0.15, "ln": 10.0, "wp": 0.15, "lp": 10.0}}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MBN | 1.200 | 1.234 | 1.200 | 0.991 | 0.991 | 0.000 | 2.4 V mos_fs 125 C PD>PU |
| MBP | 1.200 | 1.269 | 1.200 | 1.118 | 1.118 | 0.000 | 2.4 V mos_ss 125 C PU>PD |
| MN1 | 1.200 | 1.200 | 1.200 | 0.991 | 0.991 | 0.000 | 2.4 V mos_tt -40 C PU>PD |
| MN2 | 1.234 | 1.230 | 1.234 | 0.923 | 0.923 | 0.000 | 2.4 V mos_fs 125 C PD>PU |
| MN3 | 1.230 | 1.229 | 1.230 | 1.313 | 1.313 | 0.000 | 2.4 V mos_ss -40 C Z0>Z1 |
| MP1 | 1.200 | 1.200 | 1.200 | 1.118 | 1.118 | 0.000 | 2.4 V mos_tt -40 C PU>PD |
| MP2 | 1.269 | 1.252 | 1.269 | 0.926 | 0.926 | 0.000 | 2.4 V mos_ss 125 C PU>PD |
| MP3 | 1.252 | 1.245 | 1.252 | 1.310 | 1.310 | 0.000 | 2.4 V mos_ss -40 C PD>PU |

Largest forward biases:

- MN3 B->D: 0.764 V (2.4 V mos_sf 125 C PU>Z0)
- MP3 D->B: 0.396 V (2.4 V mos_tt 125 C PD>Z1)
- MN2 B->D: 0.357 V (2.4 V mos_ff 125 C Z1>Z0)
- MP2 D->B: 0.220 V (2.4 V mos_tt 125 C Z0>Z1)
- MP1 D->B: 0.069 V (2.4 V mos_ss 125 C PU>PD)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -1.721e-06 | 0.000e+00 | 0.000e+00 |
| 1.2 | PU | -6.731e-06 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z0 | -1.721e-06 | 0.000e+00 | 0.000e+00 |
| 1.2 | Z1 | -1.723e-09 | 0.000e+00 | 0.000e+00 |
| 2.4 | PD | -1.724e-06 | 0.000e+00 | 0.000e+00 |
| 2.4 | PU | -6.810e-06 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z0 | -1.724e-06 | 0.000e+00 | 0.000e+00 |
| 2.4 | Z1 | -1.798e-09 | 0.000e+00 | 0.000e+00 |

## c1: 3-high, transistor trackers, slew-limited predrivers

Parameters: `{"wn": 4.0, "wp": 6.0, "drivers": true, "drv": {"w4p": 0.3, "l4p": 0.5, "w4n": 1.0, "w1p": 1.0, "w1n": 0.3, "l1n": 0.5}, "trk": {"whn": 1.0, "wfn": 2.0, "wrn": 1.0, "whp": 1.0, "wfp": 3.0, "wrp": 1.0, "wln": 0.15, "lln": 2.0, "wlp": 0.15, "llp": 2.0}, "bleed": {"wn": 0.15, "ln": 10.0, "wp": 0.15, "lp": 10.0}}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MBN | 1.200 | 1.240 | 1.200 | 1.003 | 1.003 | 0.000 | 2.4 V mos_fs -40 C PD>PU |
| MBP | 1.200 | 1.252 | 1.200 | 1.155 | 1.155 | 0.000 | 1.2 V mos_ff -40 C PU>PD |
| MD1N | 1.200 | 1.253 | 1.200 | 1.291 | 1.291 | 0.000 | 2.4 V mos_ss 27 C PD>PU |
| MD1P | 1.200 | 1.253 | 1.200 | 1.270 | 1.270 | 0.000 | 1.2 V mos_ss -40 C PU>PD |
| MD4N | 1.200 | 1.218 | 1.200 | 1.292 | 1.292 | 0.000 | 1.2 V mos_ss -40 C PD>PU |
| MD4P | 1.200 | 1.218 | 1.200 | **1.354** | **1.354** | 0.000 | 2.4 V mos_ss 27 C Z1>PD |
| MN1 | 1.292 | 1.291 | 1.292 | 1.003 | 1.003 | 0.000 | 1.2 V mos_ss -40 C PD>PU |
| MN2 | 1.240 | 1.233 | 1.240 | **1.674** | **1.674** | 0.000 | 2.4 V mos_ss -40 C Z0>Z1 |
| MN3 | 1.234 | 1.229 | 1.234 | **1.358** | **1.358** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MP1 | 1.270 | 1.269 | 1.270 | 1.155 | 1.155 | 0.000 | 1.2 V mos_ss -40 C PU>PD |
| MP2 | 1.252 | 1.244 | 1.252 | **1.588** | **1.588** | 0.000 | 2.4 V mos_ss -40 C Z1>Z0 |
| MP3 | 1.240 | 1.239 | 1.240 | **1.535** | **1.535** | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| T:MFN | 1.229 | 0.000 | 0.820 | 1.229 | 0.820 | 1.229 | 1.2 V mos_ff -40 C PD>PU |
| T:MFP | 1.239 | 0.000 | 0.560 | 1.239 | 0.560 | 1.239 | 1.2 V mos_sf -40 C PU>PD |
| T:MHN | 1.240 | 1.229 | 1.229 | **1.897** | 0.000 | **1.897** | 2.4 V mos_ss -40 C PD>Z1 |
| T:MHP | 1.241 | 1.239 | 1.239 | **1.836** | 0.000 | **1.836** | 2.4 V mos_ss -40 C Z1>Z0 |
| T:MLN | **1.897** | 0.000 | **1.897** | **1.897** | **1.897** | 0.000 | 2.4 V mos_ss -40 C PD>Z1 |
| T:MLP | **1.836** | 0.000 | **1.836** | **1.836** | **1.836** | 0.000 | 2.4 V mos_ss -40 C Z1>Z0 |
| T:MRN | 1.229 | 1.229 | 1.229 | 0.820 | 0.820 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRP | 1.239 | 1.239 | 1.239 | 0.560 | 0.560 | 0.000 | 1.2 V mos_sf -40 C PU>PD |

Largest forward biases:

- MN3 B->D: 0.970 V (2.4 V mos_ss -40 C PU>Z0)
- T:MFN B->D: 0.820 V (2.4 V mos_ss -40 C PU>Z0)
- T:MRN B->D: 0.820 V (2.4 V mos_ss -40 C PU>Z0)
- T:MHP B->S: 0.636 V (2.4 V mos_ss -40 C PD>Z1)
- T:MLP B->D: 0.636 V (2.4 V mos_ss -40 C PD>Z1)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -1.721e-06 | -4.595e-10 | 5.248e-12 |
| 1.2 | PU | -6.731e-06 | -5.996e-13 | 4.660e-10 |
| 1.2 | Z0 | -1.721e-06 | -4.599e-10 | 5.078e-12 |
| 1.2 | Z1 | -2.018e-09 | -1.870e-13 | 4.678e-10 |
| 2.4 | PD | -1.725e-06 | -4.581e-10 | -4.037e-06 |
| 2.4 | PU | -7.826e-06 | 1.011e-06 | 4.614e-10 |
| 2.4 | Z0 | -1.725e-06 | -4.594e-10 | -4.045e-06 |
| 2.4 | Z1 | -1.922e-09 | 1.018e-06 | 4.669e-10 |

## c2: 3-high, transistor trackers, 50 ps input edges (no slew limit)

Parameters: `{"wn": 4.0, "wp": 6.0, "drivers": false, "trk": {"whn": 1.0, "wfn": 2.0, "wrn": 1.0, "whp": 1.0, "wfp": 3.0, "wrp": 1.0, "wln": 0.15, "lln": 2.0, "wlp": 0.15, "llp": 2.0}, "bleed": {"wn": 0.15, "ln": 10.0, "wp": 0.15, "lp": 10.0}}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MBN | 1.200 | 1.234 | 1.200 | 1.010 | 1.010 | 0.000 | 2.4 V mos_ss 125 C PD>PU |
| MBP | 1.200 | 1.270 | 1.200 | 1.173 | 1.173 | 0.000 | 1.2 V mos_ss 125 C PU>PD |
| MN1 | 1.200 | 1.200 | 1.200 | 1.010 | 1.010 | 0.000 | 2.4 V mos_tt -40 C PU>PD |
| MN2 | 1.234 | 1.229 | 1.234 | **1.674** | **1.674** | 0.000 | 2.4 V mos_ss -40 C Z0>Z1 |
| MN3 | 1.234 | 1.225 | 1.234 | **1.592** | **1.592** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MP1 | 1.200 | 1.200 | 1.200 | 1.173 | 1.173 | 0.000 | 2.4 V mos_tt -40 C PU>PD |
| MP2 | 1.270 | 1.253 | 1.270 | **1.580** | **1.580** | 0.000 | 2.4 V mos_ss -40 C PU>Z0 |
| MP3 | 1.241 | 1.241 | 1.241 | **1.716** | **1.716** | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| T:MFN | 1.225 | 0.000 | 0.820 | 1.225 | 0.820 | 1.225 | 1.2 V mos_ff -40 C PD>PU |
| T:MFP | 1.241 | 0.000 | 0.627 | 1.241 | 0.627 | 1.241 | 1.2 V mos_ss 125 C PU>PD |
| T:MHN | 1.243 | 1.225 | 1.225 | **1.897** | 0.000 | **1.897** | 2.4 V mos_ss -40 C PD>Z1 |
| T:MHP | 1.244 | 1.241 | 1.241 | **1.836** | 0.000 | **1.836** | 2.4 V mos_ss -40 C Z1>Z0 |
| T:MLN | **1.897** | 0.000 | **1.897** | **1.897** | **1.897** | 0.000 | 2.4 V mos_ss -40 C PD>Z1 |
| T:MLP | **1.836** | 0.000 | **1.836** | **1.836** | **1.836** | 0.000 | 2.4 V mos_ss -40 C Z1>Z0 |
| T:MRN | 1.225 | 1.225 | 1.225 | 0.820 | 0.820 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRP | 1.241 | 1.241 | 1.241 | 0.627 | 0.627 | 0.000 | 1.2 V mos_ss 125 C PU>PD |

Largest forward biases:

- MN3 B->D: 0.970 V (2.4 V mos_ss -40 C PU>Z0)
- T:MFN B->D: 0.820 V (2.4 V mos_ss -40 C PU>Z0)
- T:MRN B->D: 0.820 V (2.4 V mos_ss -40 C PU>Z0)
- T:MHP B->S: 0.636 V (2.4 V mos_ss -40 C PD>Z1)
- T:MLP B->D: 0.636 V (2.4 V mos_ss -40 C PD>Z1)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -1.721e-06 | -4.595e-10 | 5.248e-12 |
| 1.2 | PU | -6.731e-06 | -5.996e-13 | 4.660e-10 |
| 1.2 | Z0 | -1.721e-06 | -4.599e-10 | 5.078e-12 |
| 1.2 | Z1 | -1.740e-09 | -1.870e-13 | 4.678e-10 |
| 2.4 | PD | -1.725e-06 | -4.581e-10 | -4.037e-06 |
| 2.4 | PU | -7.826e-06 | 1.011e-06 | 4.614e-10 |
| 2.4 | Z0 | -1.725e-06 | -4.594e-10 | -4.045e-06 |
| 2.4 | Z1 | -1.630e-09 | 1.018e-06 | 4.669e-10 |

## c9: c8 with MRN/MRN2 6 um, MD1P 1 um

Parameters: `{"wn": 4.0, "wp": 6.0, "drivers": true, "bleed": {"wn": 0.15, "ln": 10.0, "wp": 0.15, "lp": 10.0}, "iso": 4.0, "drv": {"w4p": 0.3, "l4p": 0.5, "w4n": 0.5, "w1p": 1.0, "w1n": 0.3, "l1n": 0.5, "split": true, "w4s": 0.5, "w1s": 0.5}, "trk": {"whn": 4.0, "wfn": 4.0, "wrn": 6.0, "whp": 4.0, "wfp": 6.0, "wrp": 3.0, "wln": 0.15, "lln": 2.0, "wlp": 0.15, "llp": 2.0, "cn": 80, "cp": 100, "sel": true}}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MBN | 1.200 | 1.232 | 1.200 | 1.020 | 1.020 | 0.000 | 1.2 V mos_fs -40 C PD>PU |
| MBP | 1.200 | 1.244 | 1.200 | 1.150 | 1.150 | 0.000 | 1.2 V mos_sf -40 C PU>PD |
| MD1N | 1.200 | 1.200 | 1.200 | 1.269 | 1.269 | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| MD1P | 1.200 | 1.275 | 1.200 | 1.227 | 1.227 | 0.000 | 2.4 V mos_ss 125 C Z0>Z1 |
| MD1R | 1.256 | 1.227 | 1.256 | 1.140 | 1.140 | 0.000 | 1.2 V mos_ss 125 C PU>PD |
| MD4N | 1.200 | 1.265 | 1.200 | 1.223 | 1.223 | 0.000 | 2.4 V mos_ff 125 C Z1>Z0 |
| MD4P | 1.200 | 1.200 | 1.200 | 1.257 | 1.257 | 0.000 | 2.4 V mos_ss 27 C PU>PD |
| MD4R | 1.292 | 1.223 | 1.292 | 1.197 | 1.197 | 0.000 | 1.2 V mos_ss 125 C PD>PU |
| MN1 | 1.223 | 1.223 | 1.223 | 1.020 | 1.020 | 0.000 | 1.2 V mos_ss -40 C PD>PU |
| MN2 | 1.232 | 1.229 | 1.232 | 1.053 | 1.053 | 0.000 | 1.2 V mos_fs -40 C PD>PU |
| MN3 | 1.247 | 1.261 | 1.247 | 1.183 | 1.183 | 0.000 | 2.4 V mos_fs 125 C PU>Z0 |
| MP1 | 1.227 | 1.225 | 1.227 | 1.150 | 1.150 | 0.000 | 1.2 V mos_ss -40 C PU>PD |
| MP2 | 1.244 | 1.237 | 1.244 | 1.112 | 1.112 | 0.000 | 1.2 V mos_sf -40 C PU>PD |
| MP3 | 1.235 | 1.235 | 1.235 | 1.283 | 1.283 | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| T:MFN | 1.261 | 0.000 | 0.623 | 1.261 | 0.623 | 1.261 | 2.4 V mos_fs 125 C PU>Z0 |
| T:MFP | 1.235 | 0.000 | 0.730 | 1.235 | 0.730 | 1.235 | 1.2 V mos_sf -40 C PU>PD |
| T:MHN | 1.234 | 1.261 | 1.261 | 0.963 | 0.000 | 0.963 | 2.4 V mos_fs 125 C PU>Z0 |
| T:MHP | 1.235 | 1.235 | 1.235 | 0.937 | 0.000 | 0.937 | 1.2 V mos_sf -40 C PU>PD |
| T:MLN | 0.963 | 0.000 | 0.963 | 0.963 | 0.963 | 0.000 | 2.4 V mos_ff 125 C PU>PD |
| T:MLP | 0.937 | 0.000 | 0.937 | 0.937 | 0.937 | 0.000 | 2.4 V mos_ff 125 C PD>PU |
| T:MRN | 1.261 | 1.261 | 1.261 | 0.623 | 0.623 | 0.000 | 2.4 V mos_fs 125 C PU>Z0 |
| T:MRN2 | 0.623 | 1.261 | 0.623 | 1.261 | 1.261 | 0.000 | 2.4 V mos_fs 125 C PU>Z0 |
| T:MRP | 1.235 | 1.235 | 1.235 | 0.730 | 0.730 | 0.000 | 1.2 V mos_sf -40 C PU>PD |
| T:MRP2 | 0.730 | 1.235 | 0.730 | 1.235 | 1.235 | 0.000 | 1.2 V mos_sf -40 C PU>PD |

Largest forward biases:

- MN3 B->D: 0.327 V (2.4 V mos_sf 125 C Z1>Z0)
- T:MFN B->D: 0.299 V (1.2 V mos_ss -40 C PU>Z0)
- T:MRN B->D: 0.299 V (1.2 V mos_ss -40 C PU>Z0)
- T:MHP B->S: 0.269 V (1.2 V mos_ss -40 C PD>PU)
- T:MLP B->D: 0.269 V (1.2 V mos_ss -40 C PD>PU)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -1.721e-06 | -1.043e-09 | 4.663e-12 |
| 1.2 | PU | -6.732e-06 | -1.977e-12 | 8.632e-10 |
| 1.2 | Z0 | -1.721e-06 | -1.044e-09 | 4.330e-12 |
| 1.2 | Z1 | -1.870e-09 | -3.791e-13 | 8.667e-10 |
| 2.4 | PD | -1.725e-06 | -1.041e-09 | -4.063e-06 |
| 2.4 | PU | -7.762e-06 | 9.478e-07 | 8.626e-10 |
| 2.4 | Z0 | -1.725e-06 | -1.043e-09 | -4.072e-06 |
| 2.4 | Z1 | -2.201e-09 | 9.549e-07 | 8.666e-10 |

## c16: c14 with MFN 3 um

Parameters: `{"wn": 4.0, "wn3": 6.0, "wp": 6.0, "drivers": true, "bleed": {"wn": 0.15, "ln": 10.0, "wp": 0.15, "lp": 10.0}, "iso": 4.0, "drv": {"w4p": 0.3, "l4p": 0.5, "w4n": 0.5, "w1p": 1.0, "w1n": 0.3, "l1n": 0.5, "split": true, "w4s": 0.5, "w1s": 0.5}, "trk": {"whn": 4.0, "wfn": 3.0, "wrn": 6.0, "whp": 4.0, "wfp": 6.0, "wrp": 3.0, "wln": 0.15, "lln": 2.0, "wlp": 0.15, "llp": 2.0, "cn": 80, "cp": 100, "sel": true}}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MBN | 1.200 | 1.231 | 1.200 | 1.020 | 1.020 | 0.000 | 1.2 V mos_fs -40 C PD>PU |
| MBP | 1.200 | 1.244 | 1.200 | 1.150 | 1.150 | 0.000 | 1.2 V mos_sf -40 C PU>PD |
| MD1N | 1.200 | 1.200 | 1.200 | 1.269 | 1.269 | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| MD1P | 1.200 | 1.275 | 1.200 | 1.227 | 1.227 | 0.000 | 2.4 V mos_ss 125 C Z0>Z1 |
| MD1R | 1.256 | 1.227 | 1.256 | 1.140 | 1.140 | 0.000 | 1.2 V mos_ss 125 C PU>PD |
| MD4N | 1.200 | 1.268 | 1.200 | 1.223 | 1.223 | 0.000 | 2.4 V mos_ff 125 C Z1>Z0 |
| MD4P | 1.200 | 1.200 | 1.200 | 1.257 | 1.257 | 0.000 | 2.4 V mos_ss 27 C PU>PD |
| MD4R | 1.292 | 1.223 | 1.292 | 1.197 | 1.197 | 0.000 | 1.2 V mos_ss 125 C PD>PU |
| MN1 | 1.223 | 1.223 | 1.223 | 1.020 | 1.020 | 0.000 | 1.2 V mos_ss -40 C PD>PU |
| MN2 | 1.231 | 1.228 | 1.231 | 1.067 | 1.067 | 0.000 | 1.2 V mos_fs -40 C PD>PU |
| MN3 | 1.225 | 1.225 | 1.225 | 1.137 | 1.137 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| MP1 | 1.227 | 1.225 | 1.227 | 1.150 | 1.150 | 0.000 | 1.2 V mos_ss -40 C PU>PD |
| MP2 | 1.244 | 1.237 | 1.244 | 1.113 | 1.113 | 0.000 | 1.2 V mos_sf -40 C PU>PD |
| MP3 | 1.235 | 1.235 | 1.235 | 1.286 | 1.286 | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| T:MFN | 1.225 | 0.000 | 0.596 | 1.225 | 0.596 | 1.225 | 1.2 V mos_ff -40 C PD>PU |
| T:MFP | 1.235 | 0.000 | 0.731 | 1.235 | 0.731 | 1.234 | 2.4 V mos_sf 125 C PD>Z1 |
| T:MHN | 1.234 | 1.225 | 1.225 | 0.951 | 0.000 | 0.951 | 2.4 V mos_sf -40 C PU>PD |
| T:MHP | 1.235 | 1.235 | 1.235 | 0.937 | 0.000 | 0.937 | 2.4 V mos_sf 125 C PD>Z1 |
| T:MLN | 0.951 | 0.000 | 0.951 | 0.951 | 0.951 | 0.000 | 2.4 V mos_ff 125 C PU>PD |
| T:MLP | 0.937 | 0.000 | 0.937 | 0.937 | 0.937 | 0.000 | 2.4 V mos_ff 125 C PD>PU |
| T:MRN | 1.225 | 1.225 | 1.225 | 0.596 | 0.596 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRN2 | 0.596 | 1.225 | 0.596 | 1.225 | 1.225 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRP | 1.234 | 1.235 | 1.234 | 0.731 | 0.731 | 0.000 | 2.4 V mos_sf 125 C PD>Z1 |
| T:MRP2 | 0.731 | 1.235 | 0.731 | 1.234 | 1.234 | 0.000 | 2.4 V mos_sf 125 C PD>Z1 |

Largest forward biases:

- T:MFN B->D: 0.295 V (1.2 V mos_ss -40 C PU>Z0)
- T:MRN B->D: 0.295 V (1.2 V mos_ss -40 C PU>Z0)
- MN3 B->D: 0.282 V (2.4 V mos_sf 125 C Z1>Z0)
- T:MHP B->S: 0.269 V (1.2 V mos_ss -40 C PD>PU)
- T:MLP B->D: 0.269 V (1.2 V mos_ss -40 C PD>PU)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -1.721e-06 | -1.199e-09 | 4.611e-12 |
| 1.2 | PU | -6.740e-06 | -1.915e-12 | 8.632e-10 |
| 1.2 | Z0 | -1.721e-06 | -1.199e-09 | 4.331e-12 |
| 1.2 | Z1 | -1.872e-09 | -3.942e-13 | 8.667e-10 |
| 2.4 | PD | -1.725e-06 | -1.196e-09 | -4.065e-06 |
| 2.4 | PU | -7.728e-06 | 9.131e-07 | 8.626e-10 |
| 2.4 | Z0 | -1.725e-06 | -1.198e-09 | -4.072e-06 |
| 2.4 | Z1 | -2.193e-09 | 9.200e-07 | 8.666e-10 |

## c17: c16 without predrivers (50 ps input edges on VG1/VG4)

Parameters: `{"wn": 4.0, "wn3": 6.0, "wp": 6.0, "drivers": false, "bleed": {"wn": 0.15, "ln": 10.0, "wp": 0.15, "lp": 10.0}, "iso": 4.0, "trk": {"whn": 4.0, "wfn": 3.0, "wrn": 6.0, "whp": 4.0, "wfp": 6.0, "wrp": 3.0, "wln": 0.15, "lln": 2.0, "wlp": 0.15, "llp": 2.0, "cn": 80, "cp": 100, "sel": true}}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MBN | 1.200 | 1.236 | 1.200 | 1.035 | 1.035 | 0.000 | 1.2 V mos_ss 125 C PD>PU |
| MBP | 1.200 | 1.265 | 1.200 | 1.173 | 1.173 | 0.000 | 1.2 V mos_ss 125 C PU>PD |
| MN1 | 1.200 | 1.200 | 1.200 | 1.035 | 1.035 | 0.000 | 2.4 V mos_tt -40 C PU>PD |
| MN2 | 1.236 | 1.230 | 1.236 | 1.227 | 1.227 | 0.000 | 1.2 V mos_ss 125 C PD>PU |
| MN3 | 1.226 | 1.226 | 1.226 | **1.345** | **1.345** | 0.000 | 2.4 V mos_ss -40 C PU>PD |
| MP1 | 1.200 | 1.200 | 1.200 | 1.173 | 1.173 | 0.000 | 2.4 V mos_tt -40 C PU>PD |
| MP2 | 1.265 | 1.247 | 1.265 | 1.187 | 1.187 | 0.000 | 1.2 V mos_ss 125 C PU>PD |
| MP3 | 1.242 | 1.237 | 1.242 | **1.438** | **1.438** | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| T:MFN | 1.226 | 0.000 | 0.596 | 1.226 | 0.596 | 1.226 | 1.2 V mos_ff -40 C PD>PU |
| T:MFP | 1.237 | 0.000 | 0.730 | 1.237 | 0.730 | 1.237 | 1.2 V mos_ss 27 C PU>PD |
| T:MHN | 1.237 | 1.226 | 1.226 | 0.952 | 0.000 | 0.952 | 2.4 V mos_ss 27 C PU>PD |
| T:MHP | 1.238 | 1.237 | 1.237 | 0.938 | 0.000 | 0.938 | 1.2 V mos_sf -40 C PU>PD |
| T:MLN | 0.952 | 0.000 | 0.952 | 0.952 | 0.952 | 0.000 | 2.4 V mos_ff 125 C PU>PD |
| T:MLP | 0.938 | 0.000 | 0.938 | 0.938 | 0.938 | 0.000 | 2.4 V mos_ff 125 C PD>PU |
| T:MRN | 1.226 | 1.226 | 1.226 | 0.596 | 0.596 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRN2 | 0.596 | 1.226 | 0.596 | 1.226 | 1.226 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRP | 1.237 | 1.237 | 1.237 | 0.730 | 0.730 | 0.000 | 1.2 V mos_ss 27 C PU>PD |
| T:MRP2 | 0.730 | 1.237 | 0.730 | 1.237 | 1.237 | 0.000 | 1.2 V mos_ss 27 C PU>PD |

Largest forward biases:

- T:MFN B->D: 0.295 V (1.2 V mos_ss -40 C PU>Z0)
- T:MRN B->D: 0.295 V (1.2 V mos_ss -40 C PU>Z0)
- MN3 B->D: 0.282 V (2.4 V mos_sf 125 C Z1>Z0)
- T:MHP B->S: 0.269 V (1.2 V mos_ss -40 C PD>PU)
- T:MLP B->D: 0.269 V (1.2 V mos_ss -40 C PD>PU)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -1.721e-06 | -1.199e-09 | 4.611e-12 |
| 1.2 | PU | -6.740e-06 | -1.915e-12 | 8.632e-10 |
| 1.2 | Z0 | -1.721e-06 | -1.199e-09 | 4.331e-12 |
| 1.2 | Z1 | -1.742e-09 | -3.942e-13 | 8.667e-10 |
| 2.4 | PD | -1.725e-06 | -1.196e-09 | -4.065e-06 |
| 2.4 | PU | -7.727e-06 | 9.131e-07 | 8.626e-10 |
| 2.4 | Z0 | -1.725e-06 | -1.198e-09 | -4.072e-06 |
| 2.4 | Z1 | -2.034e-09 | 9.200e-07 | 8.666e-10 |

## c18: c16 with faster turn-on (weak devices L = 0.3 um)

Parameters: `{"wn": 4.0, "wn3": 6.0, "wp": 6.0, "drivers": true, "bleed": {"wn": 0.15, "ln": 10.0, "wp": 0.15, "lp": 10.0}, "iso": 4.0, "drv": {"w4p": 0.3, "l4p": 0.3, "w4n": 0.5, "w1p": 1.0, "w1n": 0.3, "l1n": 0.3, "split": true, "w4s": 0.5, "w1s": 0.5}, "trk": {"whn": 4.0, "wfn": 3.0, "wrn": 6.0, "whp": 4.0, "wfp": 6.0, "wrp": 3.0, "wln": 0.15, "lln": 2.0, "wlp": 0.15, "llp": 2.0, "cn": 80, "cp": 100, "sel": true}}`

| device | GS | GD | GB | DS | DB | SB | worst where |
|---|---|---|---|---|---|---|---|
| MBN | 1.200 | 1.232 | 1.200 | 1.022 | 1.022 | 0.000 | 1.2 V mos_fs -40 C PD>PU |
| MBP | 1.200 | 1.245 | 1.200 | 1.157 | 1.157 | 0.000 | 1.2 V mos_sf -40 C PU>PD |
| MD1N | 1.200 | 1.200 | 1.200 | 1.272 | 1.272 | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| MD1P | 1.200 | 1.275 | 1.200 | 1.229 | 1.229 | 0.000 | 2.4 V mos_ss 125 C Z0>Z1 |
| MD1R | 1.251 | 1.229 | 1.251 | 1.096 | 1.096 | 0.000 | 1.2 V mos_ss 125 C PU>PD |
| MD4N | 1.200 | 1.268 | 1.200 | 1.227 | 1.227 | 0.000 | 2.4 V mos_ff 125 C Z1>Z0 |
| MD4P | 1.200 | 1.200 | 1.200 | 1.285 | 1.285 | 0.000 | 2.4 V mos_ss 27 C PU>PD |
| MD4R | 1.282 | 1.227 | 1.282 | 1.126 | 1.126 | 0.000 | 1.2 V mos_ss 27 C PD>PU |
| MN1 | 1.227 | 1.226 | 1.227 | 1.022 | 1.022 | 0.000 | 1.2 V mos_ss -40 C PD>PU |
| MN2 | 1.232 | 1.229 | 1.232 | 1.090 | 1.090 | 0.000 | 1.2 V mos_fs -40 C PD>PU |
| MN3 | 1.226 | 1.226 | 1.226 | 1.161 | 1.161 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| MP1 | 1.229 | 1.227 | 1.229 | 1.157 | 1.157 | 0.000 | 1.2 V mos_ss -40 C PU>PD |
| MP2 | 1.245 | 1.237 | 1.245 | 1.126 | 1.126 | 0.000 | 1.2 V mos_sf -40 C PU>PD |
| MP3 | 1.235 | 1.235 | 1.235 | 1.304 | 1.304 | 0.000 | 2.4 V mos_ss -40 C PD>PU |
| T:MFN | 1.226 | 0.000 | 0.596 | 1.226 | 0.596 | 1.226 | 1.2 V mos_ff -40 C PD>PU |
| T:MFP | 1.235 | 0.000 | 0.730 | 1.235 | 0.730 | 1.235 | 2.4 V mos_sf 125 C PD>Z1 |
| T:MHN | 1.234 | 1.226 | 1.226 | 0.951 | 0.000 | 0.951 | 2.4 V mos_sf -40 C PU>PD |
| T:MHP | 1.235 | 1.235 | 1.235 | 0.937 | 0.000 | 0.937 | 1.2 V mos_sf -40 C PU>PD |
| T:MLN | 0.951 | 0.000 | 0.951 | 0.951 | 0.951 | 0.000 | 2.4 V mos_ff 125 C PU>PD |
| T:MLP | 0.937 | 0.000 | 0.937 | 0.937 | 0.937 | 0.000 | 2.4 V mos_ff 125 C PD>PU |
| T:MRN | 1.226 | 1.226 | 1.226 | 0.596 | 0.596 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRN2 | 0.596 | 1.226 | 0.596 | 1.226 | 1.226 | 0.000 | 1.2 V mos_ff -40 C PD>PU |
| T:MRP | 1.235 | 1.235 | 1.235 | 0.730 | 0.730 | 0.000 | 2.4 V mos_sf 125 C PD>Z1 |
| T:MRP2 | 0.730 | 1.235 | 0.730 | 1.235 | 1.235 | 0.000 | 2.4 V mos_sf 125 C PD>Z1 |

Largest forward biases:

- T:MFN B->D: 0.295 V (1.2 V mos_ss -40 C PU>Z0)
- T:MRN B->D: 0.295 V (1.2 V mos_ss -40 C PU>Z0)
- MN3 B->D: 0.282 V (2.4 V mos_sf 125 C Z1>Z0)
- T:MHP B->S: 0.269 V (1.2 V mos_ss -40 C PD>PU)
- T:MLP B->D: 0.269 V (1.2 V mos_ss -40 C PD>PU)

Held-state currents at mos_tt 27 C (mean over the lead hold, A; positive = into the source's + node, so a supply delivering current reads negative):

| VDDIO | state | I(IOVDD) | I(tracker VDD) | I(tracker VG2) |
|---|---|---|---|---|
| 1.2 | PD | -1.721e-06 | -1.199e-09 | 4.611e-12 |
| 1.2 | PU | -6.740e-06 | -1.915e-12 | 8.632e-10 |
| 1.2 | Z0 | -1.721e-06 | -1.199e-09 | 4.331e-12 |
| 1.2 | Z1 | -1.871e-09 | -3.942e-13 | 8.667e-10 |
| 2.4 | PD | -1.725e-06 | -1.196e-09 | -4.065e-06 |
| 2.4 | PU | -7.728e-06 | 9.131e-07 | 8.626e-10 |
| 2.4 | Z0 | -1.725e-06 | -1.198e-09 | -4.072e-06 |
| 2.4 | Z1 | -2.193e-09 | 9.200e-07 | 8.666e-10 |

