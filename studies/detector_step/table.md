# Detector bench: largest time step and reltol against the figures

Written by `studies/detector_step/study.py` (the bench's deck, frast.pvt.bench, on canonical extracted netlists; every point of the bench).  Each setting against the reference `1ns` (step 1 ns, reltol 0.0001, the bench's solver line before this study).  Tolerances: codes equal; crossing 5 % or 2 ps; switching point (threshold) 2 mV; clocking and idle current 5 % or 5 pA.  A figure's cell: the worst absolute difference over the points run and the four delay cells, its ratio to the tolerance (<= 1 agrees), where, and on how many points it missed.  Stopped: runs ngspice did not finish.  CPU: ngspice user+system seconds of the transient per run (one thread), mean and max over the finished runs.

| setting | step | reltol | options | points run | stopped | codes | crossing | threshold | i_clocking | i_idle | CPU s mean | CPU s max | all agree |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1ns | 1 ns | 0.0001 | - | 20 of 20 | none | (reference) | (reference) | (reference) | (reference) | (reference) | 209.9 | 243.2 | yes |
| 2ns | 2 ns | 0.0001 | - | 8 of 20 | mos_ff -40 C clock low (ngspice stopped at 14.11 us of 40 us; Timestep too small; time = 1.41137e-05, timestep = 2.5e-21: trouble with node "vdd") | differ on 2: mos_sf -40 C clock low: 1101 1101 1101 against 0101 0101 0101; mos_ff 27 C clock low: 1101 1101 1101 against 0101 0101 0101 | 24.91 ps (0.00; mos_ss -40 C clock low XN2; missed on 0) | 0.073 mV (0.04; mos_sf -40 C clock low XN2; missed on 0) | 2.120 nA (0.02; mos_ss -40 C clock low; missed on 0) | 0.00 pA (0.00; mos_tt -40 C clock low; missed on 0) | 124.1 | 144.8 | no |
| 5ns | 5 ns | 0.0001 | - | 20 of 20 | none | differ on 1: mos_ff 27 C clock low: 0001 0101 0101 against 0101 0101 0101 | 206.36 ps (0.01; mos_sf -40 C clock low XN2; missed on 0) | 0.670 mV (0.34; mos_ff -40 C clock low XN2; missed on 0) | 5.996 nA (0.05; mos_sf 27 C clock low; missed on 0) | 0.00 pA (0.00; mos_tt -40 C clock low; missed on 0) | 56.4 | 79.2 | no |

## Per point: CPU seconds of the transient (time steps taken)

| point | 1ns | 2ns | 5ns |
|---|---|---|---|
| mos_tt -40 C clock low | 241 (41033) | 139 (21183) | 77 (9393) |
| mos_ss -40 C clock low | 241 (40932) | 129 (21069) | 66 (9246) |
| mos_ff -40 C clock low | 241 (41033) | 51 (7392) FAILED | 79 (9398) |
| mos_sf -40 C clock low | 243 (41056) | 145 (21190) | 68 (9347) |
| mos_fs -40 C clock low | 226 (40825) | 133 (20914) | 59 (9072) |
| mos_tt 27 C clock low | 199 (40845) | 113 (20956) | 57 (9100) |
| mos_ss 27 C clock low | 183 (40509) | 95 (20557) | 52 (8628) |
| mos_ff 27 C clock low | 201 (41065) | 116 (21190) | 52 (9362) |
| mos_sf 27 C clock low | 173 (40715) | - | 48 (8981) |
| mos_fs 27 C clock low | 171 (40787) | - | 63 (9056) |
| mos_tt 125 C clock low | 199 (40622) | - | 47 (8785) |
| mos_ss 125 C clock low | 204 (40495) | - | 57 (8592) |
| mos_ff 125 C clock low | 224 (40727) | - | 65 (8883) |
| mos_sf 125 C clock low | 221 (40635) | - | 30 (8778) |
| mos_fs 125 C clock low | 203 (40483) | - | 33 (8605) |
| mos_tt 27 C clock high | 207 (40851) | - | 58 (9124) |
| mos_ss 27 C clock high | 195 (40529) | - | 50 (8632) |
| mos_ff 27 C clock high | 206 (41060) | - | 63 (9369) |
| mos_sf 27 C clock high | 200 (40783) | - | 49 (9038) |
| mos_fs 27 C clock high | 219 (40761) | - | 57 (9005) |

## Reference figures

| point | codes | crossing XN1 XN2 XP1 XP2 (ns) | threshold XN1 XN2 XP1 XP2 (mV) | I clocking (uA) | I idle (nA) |
|---|---|---|---|---|---|
| mos_tt -40 C clock low | 0101 0101 0101 | 3334.91 509.32 3819.21 1063.09 | -11.05 -12.35 -0.03 2.09 | 3.013 | 4854.740 |
| mos_ss -40 C clock low | 0100 0100 0100 | 4041.65 574.19 4691.36 - | -11.09 -14.35 1.45 - | 1.818 | 3007.370 |
| mos_ff -40 C clock low | 0101 0101 0101 | 2806.95 460.59 3202.27 921.24 | -11.65 -11.76 -1.79 -0.23 | 4.714 | 7247.020 |
| mos_sf -40 C clock low | 0101 0101 0101 | 4003.51 585.68 3022.65 837.18 | -11.04 -11.86 0.79 4.25 | 2.689 | 3967.220 |
| mos_fs -40 C clock low | 0110 0110 0110 | 2868.23 456.36 - - | -11.03 -12.55 - - | 3.292 | 5788.210 |
| mos_tt 27 C clock low | 0000 0000 0000 | 4574.61 - 4426.54 - | -11.77 - -1.16 - | 2.765 | 4386.140 |
| mos_ss 27 C clock low | 1010 1010 1010 | - - - - | - - - - | 1.683 | 2880.390 |
| mos_ff 27 C clock low | 0101 0101 0101 | 4001.88 661.11 3448.08 985.41 | -12.60 -11.55 -2.95 -1.12 | 4.471 | 6306.820 |
| mos_sf 27 C clock low | 1001 1001 1001 | - - 3621.70 1006.96 | - - -0.44 2.84 | 2.402 | 3678.040 |
| mos_fs 27 C clock low | 0110 0110 0110 | 3940.13 635.84 - - | -11.84 -12.04 - - | 3.145 | 5136.860 |
| mos_tt 125 C clock low | 1000 1000 1000 | - - 4770.94 - | - - -4.06 - | 2.639 | 3904.740 |
| mos_ss 125 C clock low | 1010 1010 1010 | - - - - | - - - - | 1.616 | 2704.650 |
| mos_ff 125 C clock low | 1001 1001 1001 | - - 3865.01 1079.48 | - - -6.56 -4.72 | 4.734 | 5647.910 |
| mos_sf 125 C clock low | 1000 1000 1000 | - - 4119.59 - | - - -3.27 - | 2.358 | 3435.590 |
| mos_fs 125 C clock low | 1010 1010 1010 | - - - - | - - - - | 2.922 | 4464.430 |
| mos_tt 27 C clock high | 0000 0000 0000 | 4574.62 - 4426.53 - | -11.77 - -1.16 - | 2.765 | 4386.140 |
| mos_ss 27 C clock high | 1010 1010 1010 | - - - - | - - - - | 1.684 | 2880.390 |
| mos_ff 27 C clock high | 0101 0101 0101 | 4001.89 661.11 3448.08 985.41 | -12.60 -11.54 -2.95 -1.12 | 4.470 | 6306.820 |
| mos_sf 27 C clock high | 1001 1001 1001 | - - 3621.70 1006.96 | - - -0.44 2.85 | 2.404 | 3678.040 |
| mos_fs 27 C clock high | 0110 0110 0110 | 3940.12 635.85 - - | -11.84 -12.03 - - | 3.144 | 5136.860 |

Coarsest setting where every figure agrees at every point: 1ns.

## Element order and solver options: which runs reached their end

The bench's deck on shuffled netlists (frast.signoff.pex.shuffled of the netlists as kpex wrote them, seed 0: the canonical order), per point, step and .option line; some runs were cut short on purpose (end).  With --orders the settings given and the reference run on each seed.  `python3 studies/detector_step/study.py --orders 1,2,3 --points mos_ff_-40 --settings ...`.

| point | seed | step | .option | end | result | CPU s | codes |
|---|---|---|---|---|---|---|---|
| mos_ff -40 C clock low | 0 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 klu | 40 us | Timestep too small; time = 1.31867e-05, timestep = 1.25e-21: trouble with node "vn" | 74 | - |
| mos_ff -40 C clock low | 0 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 trtol=1 klu | 14 us | ran to the end | 80 | - |
| mos_ff -40 C clock low | 0 | 2 ns | method=gear reltol=0.0001 rshunt=1e12 klu | 40 us | ran to the end | 136 | 0101 1101 0101 |
| mos_ff -40 C clock low | 0 | 2 ns | method=gear reltol=0.0001 rshunt=1e12 pivrel=0.1 | 16 us | ran to the end | 50 | - |
| mos_ff -40 C clock low | 0 | 2 ns | method=gear reltol=0.0001 rshunt=1e12 trtol=1 | 40 us | ran to the end | 126 | 0101 0101 0101 |
| mos_ff -40 C clock low | 1 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | Timestep too small; time = 1.31867e-05, timestep = 1.25e-21: trouble with node "vn" | 70 | - |
| mos_ff -40 C clock low | 1 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 cshunt=1e-16 | 40 us | ran to the end | 230 | 0101 0101 0101 |
| mos_ff -40 C clock low | 1 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 itl4=100 | 14 us | Timestep too small; time = 1.31867e-05, timestep = 1.25e-21: trouble with node "vn" | 81 | - |
| mos_ff -40 C clock low | 1 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 klu | 40 us | ran to the end | 229 | 0101 0101 0101 |
| mos_ff -40 C clock low | 1 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 pivrel=0.1 | 14 us | Timestep too small; time = 1.31867e-05, timestep = 1.25e-21: trouble with node "vn" | 67 | - |
| mos_ff -40 C clock low | 1 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 trtol=1 | 40 us | Timestep too small; time = 3.00298e-05, timestep = 1.25e-21: trouble with node "vn" | 143 | - |
| mos_ff -40 C clock low | 2 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | ran to the end | 226 | 0101 0101 0101 |
| mos_ff -40 C clock low | 2 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 cshunt=1e-16 | 40 us | ran to the end | 230 | 0101 0101 0101 |
| mos_ff -40 C clock low | 3 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | Timestep too small; time = 3.5006e-05, timestep = 1.25e-21: trouble with node "vn" | 177 | - |
| mos_ff -40 C clock low | 3 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 cshunt=1e-16 | 40 us | ran to the end | 239 | 0101 0101 0101 |
| mos_ff -40 C clock low | 4 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | ran to the end | 200 | 0101 0101 0101 |
| mos_ff -40 C clock low | 4 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 cshunt=1e-16 | 40 us | ran to the end | 236 | 0101 0101 0101 |
| mos_ff -40 C clock low | 5 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | ran to the end | 227 | 0101 0101 0101 |
| mos_ff -40 C clock low | 5 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 cshunt=1e-16 | 40 us | ran to the end | 229 | 0101 0101 0101 |
| mos_ss -40 C clock low | 1 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | ran to the end | 220 | 0100 0100 0100 |
| mos_ss -40 C clock low | 2 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | ran to the end | 236 | 0100 0100 0100 |
| mos_ss -40 C clock low | 3 | 1 ns | method=gear reltol=0.0001 rshunt=1e12 | 40 us | ran to the end | 225 | 0100 0100 0100 |
