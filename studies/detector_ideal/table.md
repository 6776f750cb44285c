# Detector bench with ideal flip-flops: the time step against the figures

Written by `python3 studies/detector_ideal/study.py` (the bench's deck and reader, frast/assemblies/pvt/bench.py, on the canonical extracted netlists; every point of the bench). Each setting against the reference `ideal 0.25ns` (ideal flip-flops, every step 0.25 ns at the most). `kit 1ns` is the bench as it was (the kit's sg13g2_dfrbp_1 behind its inverter, every step 1 ns at the most); `kit 1ns vff` the same with the kit's flip-flops and inverter on a supply of their own (VFF), so that VDD's current is the same circuit's as the ideal bench's; `tc` adds the held-state benches' step control (trtol, chgtol: frast.signoff.sim.step_control) to the largest step.

Tolerance a candidate must meet at every point: codes and verdicts equal; crossings within 500 ps (half the clock's edge, detector.clock_edge, on which the flip-flops sample; a tenth of it, first set, is finer than the reference resolves: see the convergence rows); switching points within 0.5 mV (a quarter of tolerance.resim_abs_switch); clocking and idle currents within 1 % (tolerance.committed_rel). A cell: the worst difference over the points and the four delay cells, and where.

CPU: ngspice's user + system seconds of a run's transient and idle operating point; the ratio of the setting's sum over the points to the `kit 1ns` bench's on the same points (per-point smallest and largest in brackets). The machine is shared: ratios, not seconds.

The column 'crossing against kit 1ns': the same difference against the bench as it was, not counted in the verdict.

| setting | points | stopped | codes and verdicts | crossing | switching point | clocking current | idle current | crossing against kit 1ns | CPU / kit 1ns | meets |
|---|---|---|---|---|---|---|---|---|---|---|
| kit 1ns | 20 of 20 | none | equal | 264.7 ps (mos_ff 27 C clock high XN1) | 0.051 mV (mos_ss -40 C clock low XN2) | 8.116 % (mos_ff 125 C clock low) | 4.994 % (mos_ff 125 C clock low) | - | 1.000 (1.00-1.00) | no |
| kit 1ns vff | 20 of 20 | mos_fs 27 C clock high (Timestep too small; time = 2.50316e-05, timestep = 1.25e-21: trouble with node "vn") | differ on 1: mos_fs 27 C clock high: - (ngspice stopped at 25.03 us of 40 us) | differs (mos_fs 27 C clock high XN1) | differs (mos_fs 27 C clock high XN1) | 100.000 % (mos_fs 27 C clock high) | 0.000 % (mos_tt -40 C clock low) | differs (mos_fs 27 C clock high XN1) | 1.032 (0.82-1.21) | no |
| ideal 0.125ns | 5 of 5 | none | equal | 82.4 ps (mos_sf -40 C clock low XN1) | 0.006 mV (mos_fs -40 C clock low XN2) | 0.001 % (mos_ff -40 C clock low) | 0.000 % (mos_tt -40 C clock low) | 217.4 ps (mos_sf -40 C clock low XN2) | 3.059 (2.94-3.50) | yes |
| ideal 0.25ns | 20 of 20 | none | (reference) | (reference) | (reference) | (reference) | (reference) | 264.7 ps (mos_ff 27 C clock high XN1) | 1.800 (1.29-2.12) | reference |
| ideal 0.5ns | 5 of 5 | none | equal | 170.7 ps (mos_fs -40 C clock low XN1) | 0.004 mV (mos_tt -40 C clock low XN2) | 0.002 % (mos_ff -40 C clock low) | 0.000 % (mos_tt -40 C clock low) | 250.3 ps (mos_ss -40 C clock low XN1) | 0.711 (0.62-0.84) | yes |
| ideal 1ns | 20 of 20 | none | equal | 258.0 ps (mos_ff 27 C clock high XN1) | 0.022 mV (mos_fs -40 C clock low XN2) | 0.005 % (mos_ff 27 C clock low) | 0.000 % (mos_tt -40 C clock low) | 53.0 ps (mos_ff 125 C clock low XP2) | 0.430 (0.32-0.55) | yes |
| ideal 2ns | 20 of 20 | none | equal | 301.7 ps (mos_ff 27 C clock high XN1) | 0.048 mV (mos_fs -40 C clock low XN2) | 0.011 % (mos_ff 27 C clock high) | 0.000 % (mos_tt -40 C clock low) | 80.9 ps (mos_tt 27 C clock high XN1) | 0.249 (0.21-0.30) | yes |
| ideal 5ns | 20 of 20 | none | equal | 319.2 ps (mos_fs 27 C clock high XN2) | 0.107 mV (mos_sf -40 C clock low XP2) | 0.022 % (mos_ff 27 C clock high) | 0.000 % (mos_tt -40 C clock low) | 93.0 ps (mos_tt 27 C clock high XN1) | 0.149 (0.13-0.19) | yes |
| ideal 10ns | 20 of 20 | none | equal | 316.3 ps (mos_fs 27 C clock low XN2) | 0.084 mV (mos_sf 27 C clock high XP2) | 0.046 % (mos_ff 27 C clock high) | 0.000 % (mos_tt -40 C clock low) | 104.6 ps (mos_tt 27 C clock low XN1) | 0.086 (0.07-0.11) | yes |
| ideal 20ns | 20 of 20 | none | equal | 388.8 ps (mos_ff -40 C clock low XP2) | 0.078 mV (mos_ff -40 C clock low XN2) | 0.085 % (mos_ff 27 C clock low) | 0.000 % (mos_tt -40 C clock low) | 590.8 ps (mos_sf -40 C clock low XN2) | 0.083 (0.06-0.11) | yes |
| ideal 5ns tc | 20 of 20 | none | equal | 174.4 ps (mos_tt -40 C clock low XN1) | 0.016 mV (mos_ss -40 C clock low XN2) | 0.002 % (mos_ss -40 C clock low) | 0.000 % (mos_tt -40 C clock low) | 254.0 ps (mos_fs 27 C clock high XN2) | 0.248 (0.17-0.39) | yes |
| ideal 10ns tc | 20 of 20 | none | equal | 192.7 ps (mos_fs 27 C clock low XN1) | 0.015 mV (mos_ss -40 C clock low XN2) | 0.002 % (mos_ff 125 C clock low) | 0.000 % (mos_tt -40 C clock low) | 265.0 ps (mos_ff -40 C clock low XN2) | 0.196 (0.13-0.26) | yes |

Chosen: ideal 10ns, the finest candidate that meets the tolerance at every point with a CPU within 5 % of the cheapest one that meets it (a coarser step that costs the same buys nothing and moves the figures farther).

## Per point: crossing difference to the reference (worst cell, ps) and CPU / kit 1ns

| point | kit 1ns | kit 1ns vff | ideal 0.125ns | ideal 0.25ns | ideal 0.5ns | ideal 1ns | ideal 2ns | ideal 5ns | ideal 10ns | ideal 20ns | ideal 5ns tc | ideal 10ns tc |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt -40 C clock low | 214.2 / 1.00 | 222.6 / 0.82 | 46.9 / 2.94 | - / 1.29 | 155.3 / 0.62 | 220.5 / 0.34 | 222.5 / 0.21 | 245.4 / 0.14 | 239.2 / 0.08 | 348.7 / 0.09 | 174.4 / 0.28 | 92.2 / 0.22 |
| mos_ss -40 C clock low | 261.2 / 1.00 | 255.7 / 0.88 | 45.6 / 2.98 | - / 1.36 | 169.5 / 0.69 | 236.5 / 0.32 | 238.3 / 0.21 | 308.6 / 0.15 | 268.9 / 0.08 | 251.6 / 0.08 | 149.0 / 0.29 | 166.4 / 0.21 |
| mos_ff -40 C clock low | 157.5 / 1.00 | 156.1 / 0.97 | 80.9 / 2.95 | - / 1.34 | 118.3 / 0.73 | 158.8 / 0.34 | 180.4 / 0.23 | 191.1 / 0.14 | 173.7 / 0.09 | 388.8 / 0.09 | 87.0 / 0.29 | 149.6 / 0.23 |
| mos_sf -40 C clock low | 237.7 / 1.00 | 239.4 / 0.95 | 82.4 / 3.03 | - / 1.65 | 163.1 / 0.69 | 239.0 / 0.35 | 248.7 / 0.21 | 272.2 / 0.13 | 262.7 / 0.08 | 362.9 / 0.08 | 153.1 / 0.29 | 132.6 / 0.22 |
| mos_fs -40 C clock low | 222.3 / 1.00 | 218.7 / 1.13 | 55.8 / 3.50 | - / 1.82 | 170.7 / 0.84 | 223.4 / 0.46 | 237.1 / 0.27 | 258.5 / 0.15 | 248.2 / 0.10 | 210.6 / 0.09 | 94.0 / 0.39 | 78.4 / 0.24 |
| mos_tt 27 C clock low | 178.2 / 1.00 | 179.2 / 1.11 | - | - / 1.68 | - | 194.5 / 0.45 | 258.1 / 0.25 | 266.2 / 0.15 | 282.8 / 0.09 | 255.2 / 0.09 | 156.7 / 0.28 | 173.1 / 0.22 |
| mos_ss 27 C clock low | 0.0 / 1.00 | 0.0 / 1.07 | - | - / 1.93 | - | 0.0 / 0.44 | 0.0 / 0.24 | 0.0 / 0.19 | 0.0 / 0.07 | 0.0 / 0.06 | 0.0 / 0.20 | 0.0 / 0.14 |
| mos_ff 27 C clock low | 255.8 / 1.00 | 256.6 / 1.09 | - | - / 1.92 | - | 248.5 / 0.44 | 285.2 / 0.25 | 304.6 / 0.16 | 296.7 / 0.11 | 295.6 / 0.11 | 88.5 / 0.32 | 37.0 / 0.26 |
| mos_sf 27 C clock low | 54.8 / 1.00 | 55.1 / 1.21 | - | - / 2.00 | - | 27.1 / 0.49 | 54.9 / 0.26 | 55.4 / 0.17 | 46.9 / 0.09 | 184.8 / 0.09 | 61.2 / 0.25 | 42.2 / 0.20 |
| mos_fs 27 C clock low | 247.3 / 1.00 | 255.5 / 1.15 | - | - / 1.96 | - | 245.9 / 0.43 | 272.8 / 0.30 | 310.6 / 0.15 | 316.3 / 0.10 | 278.2 / 0.10 | 128.6 / 0.26 | 192.7 / 0.23 |
| mos_tt 125 C clock low | 16.6 / 1.00 | 18.8 / 1.15 | - | - / 1.81 | - | 34.8 / 0.45 | 61.7 / 0.29 | 85.4 / 0.14 | 69.8 / 0.08 | 7.8 / 0.08 | 90.5 / 0.19 | 74.3 / 0.16 |
| mos_ss 125 C clock low | 0.0 / 1.00 | 0.0 / 1.16 | - | - / 1.90 | - | 0.0 / 0.46 | 0.0 / 0.25 | 0.0 / 0.13 | 0.0 / 0.07 | 0.0 / 0.06 | 0.0 / 0.17 | 0.0 / 0.14 |
| mos_ff 125 C clock low | 33.4 / 1.00 | 33.3 / 1.09 | - | - / 1.88 | - | 25.1 / 0.47 | 31.3 / 0.26 | 52.3 / 0.15 | 83.6 / 0.08 | 305.5 / 0.08 | 63.0 / 0.20 | 27.6 / 0.16 |
| mos_sf 125 C clock low | 0.6 / 1.00 | 1.1 / 1.02 | - | - / 1.65 | - | 32.3 / 0.55 | 55.0 / 0.28 | 79.2 / 0.13 | 62.3 / 0.08 | 18.8 / 0.07 | 93.3 / 0.19 | 77.6 / 0.15 |
| mos_fs 125 C clock low | 0.0 / 1.00 | 0.0 / 1.13 | - | - / 2.09 | - | 0.0 / 0.48 | 0.0 / 0.24 | 0.0 / 0.14 | 0.0 / 0.07 | 0.0 / 0.06 | 0.0 / 0.17 | 0.0 / 0.13 |
| mos_tt 27 C clock high | 180.3 / 1.00 | 168.7 / 1.02 | - | - / 2.06 | - | 199.6 / 0.44 | 261.2 / 0.27 | 273.3 / 0.15 | 277.7 / 0.09 | 250.3 / 0.09 | 101.7 / 0.24 | 160.4 / 0.21 |
| mos_ss 27 C clock high | 0.0 / 1.00 | 0.0 / 0.94 | - | - / 2.11 | - | 0.0 / 0.49 | 0.0 / 0.24 | 0.0 / 0.13 | 0.0 / 0.07 | 0.0 / 0.06 | 0.0 / 0.17 | 0.0 / 0.14 |
| mos_ff 27 C clock high | 264.7 / 1.00 | 275.3 / 0.97 | - | - / 2.04 | - | 258.0 / 0.45 | 301.7 / 0.27 | 311.9 / 0.15 | 304.0 / 0.10 | 295.6 / 0.10 | 118.5 / 0.27 | 136.7 / 0.24 |
| mos_sf 27 C clock high | 54.6 / 1.00 | 34.3 / 0.94 | - | - / 2.12 | - | 27.1 / 0.45 | 55.0 / 0.25 | 55.5 / 0.15 | 36.5 / 0.09 | 184.8 / 0.08 | 64.9 / 0.22 | 43.2 / 0.20 |
| mos_fs 27 C clock high | 258.1 / 1.00 | codes differ / 0.56 | - | - / 1.86 | - | 247.2 / 0.42 | 268.7 / 0.24 | 319.2 / 0.17 | 313.1 / 0.09 | 274.3 / 0.07 | 164.9 / 0.22 | 145.0 / 0.19 |

## Reference figures (ideal 0.25ns)

| point | codes | verdict | crossing XN1 XN2 XP1 XP2 (ns) | switching point XN1 XN2 XP1 XP2 (mV) | clocking (uA) | idle (uA) |
|---|---|---|---|---|---|---|
| mos_tt -40 C clock low | 0101 0101 0101 | ok | 3334.694 509.128 3819.197 1063.093 | -11.07 -12.37 -0.02 2.10 | 2.996 | 4.854 |
| mos_ss -40 C clock low | 0100 0100 0100 | ok | 4041.438 573.925 4691.346 - | -11.12 -14.40 1.46 - | 1.804 | 3.007 |
| mos_ff -40 C clock low | 0101 0101 0101 | ok | 2806.793 460.472 3202.260 921.251 | -11.67 -11.81 -1.78 -0.23 | 4.694 | 7.245 |
| mos_sf -40 C clock low | 0101 0101 0101 | ok | 4003.271 585.449 3022.649 837.193 | -11.05 -11.87 0.80 4.26 | 2.673 | 3.966 |
| mos_fs -40 C clock low | 0110 0110 0110 | ok | 2868.009 456.209 - - | -11.05 -12.57 - - | 3.277 | 5.787 |
| mos_tt 27 C clock low | 0000 0000 0000 | ok | 4574.435 - 4426.511 - | -11.78 - -1.15 - | 2.750 | 4.384 |
| mos_ss 27 C clock low | 1010 1010 1010 | ok | - - - - | - - - - | 1.674 | 2.880 |
| mos_ff 27 C clock low | 0101 0101 0101 | ok | 4001.629 660.868 3448.086 985.425 | -12.62 -11.55 -2.95 -1.12 | 4.436 | 6.296 |
| mos_sf 27 C clock low | 1001 1001 1001 | ok | - - 3621.682 1007.019 | - - -0.42 2.86 | 2.387 | 3.675 |
| mos_fs 27 C clock low | 0110 0110 0110 | ok | 3939.909 635.590 - - | -11.85 -12.04 - - | 3.129 | 5.135 |
| mos_tt 125 C clock low | 1000 1000 1000 | ok | - - 4770.920 - | - - -4.05 - | 2.558 | 3.850 |
| mos_ss 125 C clock low | 1010 1010 1010 | ok | - - - - | - - - - | 1.596 | 2.695 |
| mos_ff 125 C clock low | 1001 1001 1001 | ok | - - 3865.011 1079.517 | - - -6.55 -4.73 | 4.379 | 5.379 |
| mos_sf 125 C clock low | 1000 1000 1000 | ok | - - 4119.587 - | - - -3.26 - | 2.226 | 3.343 |
| mos_fs 125 C clock low | 1010 1010 1010 | ok | - - - - | - - - - | 2.851 | 4.414 |
| mos_tt 27 C clock high | 0000 0000 0000 | ok | 4574.440 - 4426.511 - | -11.78 - -1.15 - | 2.750 | 4.384 |
| mos_ss 27 C clock high | 1010 1010 1010 | ok | - - - - | - - - - | 1.674 | 2.880 |
| mos_ff 27 C clock high | 0101 0101 0101 | ok | 4001.621 660.867 3448.086 985.425 | -12.62 -11.55 -2.95 -1.12 | 4.436 | 6.296 |
| mos_sf 27 C clock high | 1001 1001 1001 | ok | - - 3621.682 1007.019 | - - -0.42 2.86 | 2.387 | 3.675 |
| mos_fs 27 C clock high | 0110 0110 0110 | ok | 3939.913 635.587 - - | -11.85 -12.04 - - | 3.129 | 5.135 |

## The currents before and after, and the kit flip-flops' share

`kit 1ns`: the bench as it was, its VDD feeding the kit's flip-flops and inverter too (the clocking and idle currents the report gave). `kit 1ns vff`: the same circuit, the flip-flops and inverter on VFF: VDD's current is the detector without its flip-flops (the bias, the delay cells, the clock's two delay gates), VFF's their share. `ideal 0.25ns`: the ideal bench's VDD. uA; '-': the run stopped.

| point | clocking, kit 1ns | clocking, kit 1ns vff VDD | its VFF | clocking, ideal 0.25ns | idle, kit 1ns | idle, kit 1ns vff VDD | its VFF | idle, ideal 0.25ns |
|---|---|---|---|---|---|---|---|---|
| mos_tt -40 C clock low | 3.0126 | 2.9970 | 0.0156 | 2.9963 | 4.8547 | 4.8541 | 0.0006 | 4.8541 |
| mos_ss -40 C clock low | 1.8179 | 1.8043 | 0.0137 | 1.8038 | 3.0074 | 3.0071 | 0.0002 | 3.0071 |
| mos_ff -40 C clock low | 4.7141 | 4.6954 | 0.0188 | 4.6941 | 7.2470 | 7.2449 | 0.0021 | 7.2449 |
| mos_sf -40 C clock low | 2.6893 | 2.6736 | 0.0157 | 2.6727 | 3.9672 | 3.9665 | 0.0007 | 3.9665 |
| mos_fs -40 C clock low | 3.2917 | 3.2776 | 0.0141 | 3.2772 | 5.7882 | 5.7875 | 0.0007 | 5.7875 |
| mos_tt 27 C clock low | 2.7648 | 2.7499 | 0.0148 | 2.7496 | 4.3861 | 4.3844 | 0.0017 | 4.3844 |
| mos_ss 27 C clock low | 1.6832 | 1.6740 | 0.0092 | 1.6741 | 2.8804 | 2.8800 | 0.0004 | 2.8800 |
| mos_ff 27 C clock low | 4.4707 | 4.4375 | 0.0331 | 4.4363 | 6.3068 | 6.2961 | 0.0107 | 6.2961 |
| mos_sf 27 C clock low | 2.4022 | 2.3872 | 0.0151 | 2.3866 | 3.6780 | 3.6749 | 0.0031 | 3.6749 |
| mos_fs 27 C clock low | 3.1453 | 3.1294 | 0.0160 | 3.1289 | 5.1369 | 5.1350 | 0.0019 | 5.1350 |
| mos_tt 125 C clock low | 2.6389 | 2.5582 | 0.0808 | 2.5579 | 3.9047 | 3.8502 | 0.0545 | 3.8502 |
| mos_ss 125 C clock low | 1.6165 | 1.5957 | 0.0208 | 1.5958 | 2.7046 | 2.6953 | 0.0093 | 2.6953 |
| mos_ff 125 C clock low | 4.7340 | 4.3795 | 0.3546 | 4.3786 | 5.6479 | 5.3793 | 0.2686 | 5.3793 |
| mos_sf 125 C clock low | 2.3578 | 2.2264 | 0.1315 | 2.2262 | 3.4356 | 3.3427 | 0.0929 | 3.3427 |
| mos_fs 125 C clock low | 2.9216 | 2.8511 | 0.0705 | 2.8511 | 4.4644 | 4.4143 | 0.0502 | 4.4143 |
| mos_tt 27 C clock high | 2.7648 | 2.7500 | 0.0149 | 2.7496 | 4.3861 | 4.3844 | 0.0017 | 4.3844 |
| mos_ss 27 C clock high | 1.6843 | 1.6741 | 0.0103 | 1.6741 | 2.8804 | 2.8800 | 0.0004 | 2.8800 |
| mos_ff 27 C clock high | 4.4696 | 4.4376 | 0.0321 | 4.4364 | 6.3068 | 6.2961 | 0.0107 | 6.2961 |
| mos_sf 27 C clock high | 2.4038 | 2.3872 | 0.0167 | 2.3867 | 3.6780 | 3.6749 | 0.0031 | 3.6749 |
| mos_fs 27 C clock high | 3.1440 | - | - | 3.1289 | 5.1369 | 5.1350 | 0.0019 | 5.1350 |

## The order step's point on shuffled netlists

mos_ff, -40 C, from the clock low: the canonical netlists shuffled (frast.signoff.pex.shuffled, seed 1 is the assembly's order step), against the canonical order's run of the same setting under the bench's own comparison (bench.disagreements: codes exactly, crossings and currents within the re-measure tolerances, switching points within resim_abs_switch). `python3 studies/detector_ideal/study.py --orders 1,2,3,4,5 --settings ...`.

| setting | seed | end | codes | against the canonical order | largest crossing difference |
|---|---|---|---|---|---|
| ideal 10ns | 1 | ran to the end | 0101 0101 0101 | the same figures | 15.4 ps |
| ideal 10ns | 2 | ran to the end | 0101 0101 0101 | the same figures | 6.3 ps |
| ideal 10ns | 3 | ran to the end | 0101 0101 0101 | the same figures | 1.0 ps |
| ideal 10ns | 4 | ran to the end | 0101 0101 0101 | the same figures | 3.5 ps |
| ideal 10ns | 5 | ran to the end | 0101 0101 0101 | the same figures | 3.2 ps |
| ideal 1ns | 1 | ran to the end | 0101 0101 0101 | the same figures | 3.3 ps |
| ideal 1ns | 2 | ran to the end | 0101 0101 0101 | the same figures | 3.6 ps |
| ideal 1ns | 3 | ran to the end | 0101 0101 0101 | the same figures | 5.7 ps |
| ideal 1ns | 4 | ran to the end | 0101 0101 0101 | the same figures | 3.4 ps |
| ideal 1ns | 5 | ran to the end | 0101 0101 0101 | the same figures | 2.1 ps |
| ideal 5ns | 1 | ran to the end | 0101 0101 0101 | the same figures | 7.9 ps |
| ideal 5ns | 2 | ran to the end | 0101 0101 0101 | the same figures | 12.6 ps |
| ideal 5ns | 3 | ran to the end | 0101 0101 0101 | the same figures | 14.2 ps |
| ideal 5ns | 4 | ran to the end | 0101 0101 0101 | the same figures | 9.2 ps |
| ideal 5ns | 5 | ran to the end | 0101 0101 0101 | the same figures | 7.5 ps |
| kit 1ns | 1 | Timestep too small; time = 2.00296e-05, timestep = 1.25e-21: trouble with node "vn" | - | - | - |
| kit 1ns | 2 | ran to the end | 0101 0101 0101 | the same figures | 4.9 ps |
| kit 1ns | 3 | ran to the end | 0101 0101 0101 | the same figures | 4.7 ps |
| kit 1ns | 4 | Timestep too small; time = 3.50062e-05, timestep = 1.25e-21: trouble with node "vp" | - | - | - |
| kit 1ns | 5 | ran to the end | 0101 0101 0101 | the same figures | 6.0 ps |
