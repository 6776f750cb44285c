# frast_vg2det: the Vg2 generator, schematic-level study

Written by `python3 studies/vg2det/study.py --stage <the stage's kpex netlist>` (commit 2217398, ngspice-45); the stage's netlist: a CI clone's build/frast_drvstage/pex/frast_drvstage_pex.spice (kpex 2.5D, the stage of this commit). One ngspice a run, one thread; the kit's cornerMOSlv, cornerDIO and cornerCAP (cap_typ) models, the held-state bench's step control (bench.tmax, trtol, chgtol). The candidate is `frast_vg2det.cdl` beside this file; its header says how it works and why. VG2's targets: the stage's levels() at its two modes, VDDIO - VDD in the 2 x VDD mode and 0 in the 1 x VDD mode (`target`), and its power-up assumption max(0, VDDIO - VDD) (`law`).

## The candidate

| device | D G S B / terminals | model | size |
|---|---|---|---|
| MR | NB IOVSS VDD VDD | sg13_lv_pmos | w=0.5u l=4u ng=1 |
| MNB | NB NB IOVSS IOVSS | sg13_lv_nmos | w=4u l=1u ng=2 |
| MNB2 | NC NB IOVSS IOVSS | sg13_lv_nmos | w=4u l=1u ng=2 |
| MNBC | H VDD NC NC | sg13_lv_nmos | w=0.5u l=0.5u ng=1 |
| MNBC2 | H VG2 NC NC | sg13_lv_nmos | w=0.5u l=0.5u ng=1 |
| MPD1 | H H IOVDD IOVDD | sg13_lv_pmos | w=8u l=1u ng=4 |
| MPD2 | U H IOVDD IOVDD | sg13_lv_pmos | w=8u l=1u ng=4 |
| MS | J VG2 IOVDD IOVDD | sg13_lv_pmos | w=0.48u l=4u ng=1 |
| MNJ | J J VG2 VG2 | sg13_lv_nmos | w=4u l=1u ng=2 |
| MNJ2 | U J VG2 VG2 | sg13_lv_nmos | w=4u l=1u ng=2 |
| MPU0 | U U IOVDD IOVDD | sg13_lv_pmos | w=0.3u l=0.13u ng=1 |
| MPU | VG2 U IOVDD IOVDD | sg13_lv_pmos | w=30u l=0.13u ng=10 |
| MNK | KC NB IOVSS IOVSS | sg13_lv_nmos | w=20u l=1u ng=10 |
| MNKC | VG2 VDD KC KC | sg13_lv_nmos | w=20u l=1u ng=10 |
| MCDEC | IOVDD VG2 IOVDD IOVDD | sg13_lv_pmos | w=90u l=10u ng=9 |
| CDECS | VG2 IOVSS | cap_cmim | w=70u l=70u m=1 |
| DNC | NC TUBNC IOVSS | isolbox | a=25p p=20u |
| DJ | VG2 TUBJ IOVSS | isolbox | a=49p p=28u |
| DKC | KC TUBKC IOVSS | isolbox | a=49p p=28u |

## Levels (item 1): operating points, VDD 1.2 V

Every MOS corner x -40, 27, 125 C; the generator alone and with the stage in each of PU, PD, Z0, Z1 (its DC load on VG2: the stage's GP3 leakers MLP draw up to 40 uA more from it in PD and Z0). Window: 0.1 V.

| VDDIO (V) | target (V) | VG2 over every point (V) | worst VG2 - target (V) | within 0.1 V | law (V) | worst VG2 - law (V) | within 0.1 V |
|---|---|---|---|---|---|---|---|
| 1.08 | 0.00 | 0.020 .. 0.043 | +0.043 (mos_ff 125 C, PU) | pass | 0.00 | +0.043 (mos_ff 125 C, PU) | pass |
| 1.2 | 0.00 | 0.030 .. 0.077 | +0.077 (mos_ff 125 C, PU) | pass | 0.00 | +0.077 (mos_ff 125 C, PU) | pass |
| 1.32 | 0.00 | 0.122 .. 0.165 | +0.165 (mos_ff 125 C, PU) | **fail** | 0.12 | +0.045 (mos_ff 125 C, PU) | pass |
| 2.16 | 0.96 | 0.944 .. 0.982 | +0.022 (mos_sf 125 C, PU) | pass | 0.96 | +0.022 (mos_sf 125 C, PU) | pass |
| 2.4 | 1.20 | 1.170 .. 1.208 | -0.030 (mos_fs 27 C, PD) | pass | 1.20 | -0.030 (mos_fs 27 C, PD) | pass |
| 2.64 | 1.44 | 1.382 .. 1.424 | -0.058 (mos_fs -40 C, PD) | pass | 1.44 | -0.058 (mos_fs -40 C, PD) | pass |

VG2 - target at each point, the generator alone (V):

| corner | 1.08 V | 1.2 V | 1.32 V | 2.16 V | 2.4 V | 2.64 V |
|---|---|---|---|---|---|---|
| mos_tt -40 C | +0.021 | +0.035 | +0.133 | -0.001 | -0.011 | -0.037 |
| mos_tt 27 C | +0.023 | +0.041 | +0.138 | +0.001 | -0.010 | -0.034 |
| mos_tt 125 C | +0.030 | +0.056 | +0.149 | +0.008 | -0.004 | -0.027 |
| mos_ss -40 C | +0.020 | +0.030 | +0.128 | -0.004 | -0.014 | -0.040 |
| mos_ss 27 C | +0.022 | +0.036 | +0.132 | -0.003 | -0.013 | -0.037 |
| mos_ss 125 C | +0.027 | +0.047 | +0.141 | +0.003 | -0.009 | -0.032 |
| mos_ff -40 C | +0.021 | +0.039 | +0.137 | +0.000 | -0.010 | -0.036 |
| mos_ff 27 C | +0.025 | +0.047 | +0.143 | +0.003 | -0.008 | -0.032 |
| mos_ff 125 C | +0.039 | +0.074 | +0.163 | +0.015 | +0.002 | -0.020 |
| mos_sf -40 C | +0.021 | +0.041 | +0.146 | +0.011 | -0.000 | -0.028 |
| mos_sf 27 C | +0.024 | +0.048 | +0.150 | +0.013 | +0.001 | -0.025 |
| mos_sf 125 C | +0.034 | +0.067 | +0.163 | +0.021 | +0.008 | -0.016 |
| mos_fs -40 C | +0.020 | +0.030 | +0.122 | -0.014 | -0.022 | -0.047 |
| mos_fs 27 C | +0.022 | +0.036 | +0.127 | -0.011 | -0.021 | -0.044 |
| mos_fs 125 C | +0.028 | +0.048 | +0.137 | -0.005 | -0.016 | -0.038 |

## Static current (item 3): the generator's own supply pins

The largest over every corner and temperature, alone and with the stage (with the stage in PD or Z0 the generator also supplies the stage's DC load on VG2):

| VDDIO (V) |  | from IOVDD (uA) | from VDD (uA) |
|---|---|---|---|
| 1.08 | alone | 16.2 (mos_ff -40 C) | 5.49 (mos_ff -40 C) |
| 1.08 | with the stage | 16.2 (mos_ff -40 C, PD) | 5.49 (mos_ff -40 C, PU) |
| 1.2 | alone | 21.9 (mos_ff -40 C) | 5.49 (mos_ff -40 C) |
| 1.2 | with the stage | 21.9 (mos_ff -40 C, PD) | 5.49 (mos_ff -40 C, PD) |
| 1.32 | alone | 30.6 (mos_ff -40 C) | 5.49 (mos_ff -40 C) |
| 1.32 | with the stage | 30.6 (mos_ff -40 C, PD) | 5.49 (mos_ff -40 C, PU) |
| 2.16 | alone | 43.8 (mos_ff -40 C) | 5.47 (mos_ff -40 C) |
| 2.16 | with the stage | 54.9 (mos_ff -40 C, PD) | 5.47 (mos_ff -40 C, PU) |
| 2.4 | alone | 44.1 (mos_ff -40 C) | 5.47 (mos_ff -40 C) |
| 2.4 | with the stage | 68.5 (mos_ff -40 C, PD) | 5.47 (mos_ff -40 C, PU) |
| 2.64 | alone | 44.6 (mos_ff -40 C) | 5.47 (mos_ff -40 C) |
| 2.64 | with the stage | 85.0 (mos_ff -40 C, PD) | 5.47 (mos_ff -40 C, PU) |

## Where VG2 leaves 0 (item 2: the switching band)

VDDIO swept 0 -> 2.64 -> 0 V, 5000 steps of 20 ns each way, VDD up first. 'VG2 <= 0.1 V up to': the lowest VDDIO where VG2 exceeds 0.1 V (bench / ngspice .meas FIND v(iovdd) WHEN v(vg2)=0.1); 'tracks from': the VDDIO above which VG2 stays within 0.1 V of VDDIO - VDD; the law's error and the up/down difference over the whole sweep.

| corner | up: VG2 <= 0.1 V up to (V) | down: VG2 <= 0.1 V up to (V) | up: tracks from (V) | down: tracks from (V) | max abs(VG2 - law) (V) | up - down (mV) | stopped |
|---|---|---|---|---|---|---|---|
| mos_tt -40 C | 1.285 / 1.285 | 1.285 / 1.285 | 1.125 | 1.123 | 0.037 | 1.6 |  |
| mos_tt 27 C | 1.279 / 1.279 | 1.279 / 1.279 | 1.128 | 1.126 | 0.041 | 2.0 |  |
| mos_tt 125 C | 1.265 / 1.264 | 1.264 / 1.263 | 1.138 | 1.136 | 0.056 | 2.4 |  |
| mos_ss -40 C | 1.291 / 1.291 | 1.291 / 1.290 | 1.123 | 1.122 | 0.040 | 1.8 |  |
| mos_ss 27 C | 1.286 / 1.286 | 1.285 / 1.285 | 1.127 | 1.125 | 0.037 | 2.3 |  |
| mos_ss 125 C | 1.274 / 1.274 | 1.274 / 1.274 | 1.134 | 1.131 | 0.047 | 2.8 |  |
| mos_ff -40 C | 1.280 / 1.280 | 1.280 / 1.280 | 1.125 | 1.123 | 0.039 | 1.5 |  |
| mos_ff 27 C | 1.273 / 1.273 | 1.273 / 1.272 | 1.129 | 1.128 | 0.047 | 1.8 |  |
| mos_ff 125 C | 1.244 / 1.243 | 1.243 / 1.243 | 1.157 | 1.156 | 0.074 | 2.1 |  |
| mos_sf -40 C | 1.273 / 1.273 | 1.272 / 1.272 | 1.125 | 1.123 | 0.040 | 1.6 |  |
| mos_sf 27 C | 1.267 / 1.267 | 1.267 / 1.266 | 1.129 | 1.127 | 0.048 | 1.9 |  |
| mos_sf 125 C | 1.249 / 1.249 | 1.248 / 1.248 | 1.147 | 1.144 | 0.067 | 2.4 |  |
| mos_fs -40 C | 1.296 / 1.296 | 1.296 / 1.296 | 1.124 | 1.122 | 0.047 | 1.7 |  |
| mos_fs 27 C | 1.290 / 1.290 | 1.290 / 1.290 | 1.127 | 1.125 | 0.044 | 2.0 |  |
| mos_fs 125 C | 1.277 / 1.277 | 1.277 / 1.277 | 1.134 | 1.132 | 0.048 | 2.5 |  |

VG2 leaves 0.1 V between VDDIO 1.243 and 1.296 V (every corner, both directions) and tracks VDDIO - VDD within 0.1 V from 1.157 V up: there is no switch, the knee is at VDDIO = VDD (the top of the 1 x VDD band); README.md says why there is no switch between the bands.

## Stress and forward bias of the generator's devices (item 4)

Limits: every terminal pair 1.32 V, every junction forward 0.3 V. The worst of each device pair and junction over the runs named; MIM voltages (CDECS: no gate oxide) apart.

### DC points (the levels, with and without the stage) and the band sweeps

| device | worst pair | V (limit 1.32) |  | where |
|---|---|---|---|---|
| MNBC | DS | 1.291 |  | op 2.64 V mos_sf 125 C PD |
| MNBC2 | DS | 1.291 |  | op 2.64 V mos_sf 125 C PD |
| MS | GS | 1.258 |  | op 2.64 V mos_fs -40 C PD |
| MPU | DS | 1.258 |  | op 2.64 V mos_fs -40 C PD |
| MCDEC | GS | 1.258 |  | op 2.64 V mos_fs -40 C PD |
| MNKC | GD | 1.200 |  | band sweep mos_ss 125 C |
| MR | GS | 1.200 |  | op 1.08 V mos_tt -40 C alone |
| MNB2 | DS | 1.066 |  | op 2.64 V mos_ff 125 C PU |
| MNJ2 | DS | 1.017 |  | op 2.64 V mos_ff 125 C PU |
| MNK | DS | 0.983 |  | op 2.64 V mos_ff 125 C PU |
| MPD1 | GS | 0.532 |  | op 2.64 V mos_ss -40 C alone |
| MPD2 | GS | 0.532 |  | op 2.64 V mos_ss -40 C alone |
| MPU0 | GS | 0.512 |  | op 2.64 V mos_ss -40 C PD |
| MNJ | GS | 0.394 |  | op 2.64 V mos_ss -40 C PD |
| MNB | GS | 0.390 |  | band sweep mos_ss -40 C |

| junction | forward V (limit 0.3) |  | where |
|---|---|---|---|
| MPU0 DB | 0.102 |  | band sweep mos_ss -40 C |
| MPD2 DB | 0.102 |  | band sweep mos_ss -40 C |
| MS DB | 0.068 |  | band sweep mos_ss -40 C |
| isolbox KC PW-NW | 0.059 |  | band sweep mos_ss -40 C |
| MNKC DB | 0.059 |  | band sweep mos_ss -40 C |
| MPD1 DB | 0.015 |  | band sweep mos_ss -40 C |

MIM: CDECS 1.424 V (op 2.64 V mos_sf 125 C PU)

### power-up, VDD first (alone and with the stage)

| device | worst pair | V (limit 1.32) |  | where |
|---|---|---|---|---|
| MS | GS | 1.244 |  | VDD first 10 ns mos_ss -40 C alone |
| MPU | DS | 1.244 |  | VDD first 10 ns mos_ss -40 C alone |
| MCDEC | GS | 1.244 |  | VDD first 10 ns mos_ss -40 C alone |
| MNKC | GD | 1.200 |  | VDD first 10000 ns mos_ss -40 C with the stage |
| MR | GS | 1.200 |  | VDD first 10 ns mos_tt -40 C alone |
| MNBC | GS | 1.200 |  | VDD first 10000 ns mos_ss -40 C with the stage |
| MNBC2 | DS | 1.195 |  | VDD first 10 ns mos_sf -40 C alone |
| MNJ2 | DS | 1.126 |  | VDD first 10 ns mos_fs -40 C alone |
| MNK | DS | 0.977 |  | VDD first 10 ns mos_ff 125 C alone |
| MNB2 | DS | 0.956 |  | VDD first 10 ns mos_ff 125 C alone |
| MPD1 | GS | 0.529 |  | VDD first 10 ns mos_ss -40 C alone |
| MPD2 | GS | 0.529 |  | VDD first 10 ns mos_ss -40 C alone |
| MPU0 | GS | 0.496 |  | VDD first 10000 ns mos_ss -40 C with the stage |
| MNB | GS | 0.401 |  | VDD first 10 ns mos_ss -40 C alone |
| MNJ | GS | 0.393 |  | VDD first 10 ns mos_ss -40 C alone |

| junction | forward V (limit 0.3) |  | where |
|---|---|---|---|
| isolbox KC PW-NW | 0.135 |  | VDD first 10 ns mos_ss -40 C with the stage |
| MNKC DB | 0.133 |  | VDD first 10 ns mos_ss -40 C alone |
| isolbox NC PW-NW | 0.059 |  | VDD first 10 ns mos_ff -40 C alone |
| MPD1 DB | 0.059 |  | VDD first 10 ns mos_ff -40 C alone |
| isolbox VG2 PW-NW | 0.034 |  | VDD first 10 ns mos_ff -40 C with the stage |
| MPU DB | 0.034 |  | VDD first 10 ns mos_ff -40 C with the stage |

MIM: CDECS 1.257 V (VDD first 10 ns mos_ff 125 C alone)

### the load runs

| device | worst pair | V (limit 1.32) |  | where |
|---|---|---|---|---|
| MS | GS | 1.267 |  | 2.4 V mos_tt 27 C PU1>PD1 |
| MPU | DS | 1.267 |  | 2.4 V mos_tt 27 C PU1>PD1 |
| MCDEC | GS | 1.267 |  | 2.4 V mos_tt 27 C PU1>PD1 |
| MR | GS | 1.200 |  | 2.4 V mos_tt 27 C PD>PU |
| MNKC | GS | 1.197 |  | 1.2 V mos_ss 27 C PU1>PD1 |
| MNBC | DS | 1.169 |  | 2.4 V mos_ss 27 C PU1>PD1 |
| MNBC2 | DS | 1.169 |  | 2.4 V mos_ss 27 C PU1>PD1 |
| MNJ2 | DS | 0.975 |  | 1.2 V mos_tt 27 C Z0>PU |
| MNK | DS | 0.878 |  | 2.4 V mos_tt 27 C Z0>PU |
| MNB2 | DS | 0.837 |  | 2.4 V mos_tt 27 C Z0>PU |
| MPD2 | DS | 0.517 |  | 2.4 V mos_ss 27 C PU1>PD1 |
| MPU0 | GS | 0.517 |  | 2.4 V mos_ss 27 C PU1>PD1 |
| MPD1 | GS | 0.499 |  | 2.4 V mos_ss 27 C Z0>PU |
| MNJ | GS | 0.353 |  | 2.4 V mos_ss 27 C PU>pattern1 |
| MNB | GS | 0.353 |  | 1.2 V mos_ss 27 C PU>pattern1 |

| junction | forward V (limit 0.3) |  | where |
|---|---|---|---|
| MNKC DB | 0.001 |  | 1.2 V mos_ss 27 C Z1>Z0 |
| MS SB | -0.000 |  | 2.4 V mos_tt 27 C PD>PU |
| MR SB | -0.000 |  | 2.4 V mos_tt 27 C PD>PU |
| MPU0 SB | -0.000 |  | 2.4 V mos_tt 27 C PD>PU |
| MPU SB | -0.000 |  | 2.4 V mos_tt 27 C PD>PU |
| MPD2 SB | -0.000 |  | 2.4 V mos_tt 27 C PD>PU |

MIM: CDECS 1.250 V (2.4 V mos_tt 27 C Z0>PU)

### power-up, VDDIO first (reported: the pad requires VDD first)

| device | worst pair | V (limit 1.32) |  | where |
|---|---|---|---|---|
| MNBC | GD | 2.349 | **over** | VDDIO first 10 ns mos_sf 125 C with the stage |
| MNKC | GD | 2.166 | **over** | VDDIO first 10000 ns mos_sf 125 C alone |
| MNB2 | DS | 2.046 | **over** | VDDIO first 10000 ns mos_ff 27 C alone |
| MNK | DS | 1.415 | **over** | VDDIO first 10 ns mos_ss -40 C with the stage |
| MS | GS | 1.227 |  | VDDIO first 10 ns mos_ss -40 C alone |
| MPU | DS | 1.227 |  | VDDIO first 10 ns mos_ss -40 C alone |
| MCDEC | GS | 1.227 |  | VDDIO first 10 ns mos_ss -40 C alone |
| MNBC2 | DS | 1.216 |  | VDDIO first 10 ns mos_ss -40 C alone |
| MR | GS | 1.200 |  | VDDIO first 10 ns mos_tt -40 C alone |
| MNJ2 | DS | 0.995 |  | VDDIO first 10000 ns mos_ff 125 C alone |
| MPD2 | DS | 0.714 |  | VDDIO first 10 ns mos_ss -40 C alone |
| MPU0 | GS | 0.714 |  | VDDIO first 10 ns mos_ss -40 C alone |
| MPD1 | GS | 0.528 |  | VDDIO first 10000 ns mos_ss -40 C alone |
| MNB | GS | 0.390 |  | VDDIO first 10000 ns mos_ss -40 C with the stage |
| MNJ | GS | 0.390 |  | VDDIO first 10000 ns mos_ss -40 C with the stage |

| junction | forward V (limit 0.3) |  | where |
|---|---|---|---|
| MR DB | 0.142 |  | VDDIO first 10 ns mos_sf -40 C with the stage |
| MNKC DB | 0.058 |  | VDDIO first 10 ns mos_ss -40 C alone |
| MNJ DB | 0.010 |  | VDDIO first 10 ns mos_ff 125 C alone |
| MNJ2 DB | 0.003 |  | VDDIO first 10000 ns mos_ss -40 C alone |
| MNBC2 DB | 0.000 |  | VDDIO first 10000 ns mos_sf 27 C alone |
| MNBC DB | 0.000 |  | VDDIO first 10000 ns mos_sf 27 C alone |

MIM: CDECS 2.178 V (VDDIO first 10000 ns mos_sf 125 C alone)

## Power-up (item 4)

The power-up bench's supplies (held.power_up_case: lead, the first supply's ramp, a hold of bench.hold_steps, the second's ramp, a hold), the stage tri-stated with its inputs as its power_up() gives them and each IN1 on VG2; VG2 from the generator. 'alone': the generator with the stage's VG2 load lumped (0.87 pF to IOVSS, 0.3 pF to IOVDD). abs(VG2 - law): the largest difference from clamp(VDDIO - VDD, 0, VDD) over the run (while VDDIO ramps in 10 ns VG2 moves by its decoupling's ratio, not by the law). The worst over every corner and temperature, with where; VG2's range bench / .meas (with the stage).

| first | ramp (ns) |  | VG2 min .. max (V) | abs(VG2 - law) (V) | generator's worst pair (V) | its worst junction (V) | stage's worst pair (V) | stage's worst junction (V) | runs stopped |
|---|---|---|---|---|---|---|---|---|---|
| VDD | 10 | alone | -0.000 .. 1.257 | 0.560 (mos_ff 125 C) | MS GS 1.244 (mos_ss -40 C) | isolbox KC PW-NW 0.134 (mos_ss -40 C) |  |  |  |
| VDD | 10 | with the stage | -0.000 .. 0.034 / -0.000 .. 0.034 | 0.034 (mos_ff -40 C) | MR GS 1.200 (mos_ss -40 C) | isolbox KC PW-NW 0.135 (mos_ss -40 C) | MD4N_b GD 1.200 (mos_ss -40 C) | isolbox NR_T3 PW-NW 0.422 (mos_ss -40 C) | 15 of 15, from 7.672 ns |
| VDD | 10000 | alone | -0.000 .. 1.208 | 0.077 (mos_ff 125 C) | MS GS 1.223 (mos_fs -40 C) | isolbox KC PW-NW 0.059 (mos_ss -40 C) |  |  |  |
| VDD | 10000 | with the stage | -0.000 .. 1.205 / -0.000 .. 1.205 | 0.079 (mos_ff 125 C) | MS GS 1.225 (mos_fs -40 C) | isolbox KC PW-NW 0.059 (mos_ss -40 C) | MD1P_c GS 1.225 (mos_fs -40 C) | MLP_T1 DB 0.170 (mos_ss -40 C) |  |
| VDDIO | 10 | alone | -0.000 .. 1.671 | 1.430 (mos_ff -40 C) | MNBC GD 2.348 (mos_sf 125 C) **over** | MR DB 0.142 (mos_sf -40 C) |  |  |  |
| VDDIO | 10 | with the stage | -0.000 .. 1.688 / -0.000 .. 1.688 | 1.452 (mos_ff -40 C) | MNBC GD 2.349 (mos_sf 125 C) **over** | MR DB 0.142 (mos_sf -40 C) | MN2_b GD 1.346 (mos_sf 125 C) | MRN2_T1 DB 0.863 (mos_ss -40 C) |  |
| VDDIO | 10000 | alone | -0.000 .. 2.178 | 2.166 (mos_sf 125 C) | MNBC GD 2.327 (mos_ss -40 C) **over** | MR DB 0.127 (mos_ss -40 C) |  |  |  |
| VDDIO | 10000 | with the stage | -0.000 .. 2.063 / -0.000 .. 2.063 | 2.055 (mos_sf 125 C) | MNBC GD 2.328 (mos_ss -40 C) **over** | MR DB 0.127 (mos_ss -40 C) | MN2_b GD 1.399 (mos_sf 125 C) | MRN2_T1 DB 0.549 (mos_ss -40 C) |  |

A stopped run is one ngspice gave up on ('Timestep too small'): its maxima are up to where it stopped. The stage's own VDD-first 10 ns power-up stops the same way without the generator (its isolated p-wells at fc*php, UNMET.md and studies/powerup/), so the generator's stress at that power-up is taken from the runs without the stage ('alone'), which reach their end.

## Load and recovery (item 5): the stage's edges on VG2

The stage (kpex) at the stated load (5.25 pF), each transition as the held-state bench makes it, held 40000 bench steps (400 ns) after its last event. Deviation: VG2 against its level just before the first event (bench / .meas MAX, MIN); recovery: from the last event until VG2 stays within 20 mV of that level. The stage's worst pair with the generator against the same run with an ideal VG2 (the bench's level).

| VDDIO | corner | transition | VG2 before (V) | max (mV) | min (mV) | recovery (ns) | stage's worst pair, generator (V) | ideal VG2 (V) | stopped |
|---|---|---|---|---|---|---|---|---|---|
| 2.4 | mos_tt | PD>PU | 1.181 | +70 / +70 | -0 / -0 | 57 | MD4R_b GS 1.278 | MD4R_b GS 1.278 |  |
| 2.4 | mos_tt | PU>PD | 1.190 | +0 / +0 | -57 / -57 | 17 | MD1P_c GS 1.267 | MD1R_b GS 1.252 |  |
| 2.4 | mos_tt | Z0>PU | 1.181 | +70 / +70 | +0 / +0 | 58 | MD1N_a DS 1.254 | MD1N_a DS 1.235 |  |
| 2.4 | mos_tt | Z1>PD | 1.190 | +0 / +0 | -57 / -57 | 18 | MD1P_b GD 1.266 | MD4P_a DS 1.229 |  |
| 2.4 | mos_tt | PD1>PU1 | 1.181 | +63 / +63 | -0 / -0 | 52 | MD4R_a GS 1.276 | MD4R_a GS 1.276 |  |
| 2.4 | mos_tt | PU1>PD1 | 1.190 | +0 / +0 | -58 / -58 | 18 | MD1P_b GD 1.267 | MD1R_a GS 1.246 |  |
| 2.4 | mos_tt | PU>Z1 | 1.190 | +0 / +0 | -1 / -1 | 0 | MD1R_b GS 1.262 | MD1R_b GS 1.252 |  |
| 2.4 | mos_tt | PD>Z0 | 1.181 | +0 / +0 | -0 / -0 | 0 | MD4R_b GS 1.278 | MD4R_b GS 1.278 |  |
| 2.4 | mos_tt | Z0>Z1 | 1.181 | +47 / +47 | +0 / +0 | 37 | MD1P_b GD 1.219 | MD1P_a GD 1.213 |  |
| 2.4 | mos_tt | Z1>Z0 | 1.190 | +0 / +0 | -56 / -56 | 18 | MD1P_b GD 1.266 | MD4N_a GD 1.211 |  |
| 2.4 | mos_tt | PU>pattern1 | 1.190 | +22 / +22 | -57 / -57 | 19 | MD4R_b GS 1.277 | MD4R_b GS 1.277 |  |
| 2.4 | mos_ss | PD>PU | 1.182 | +66 / +66 | -0 / -0 | 60 | MD4R_b GS 1.288 | MD4R_b GS 1.288 |  |
| 2.4 | mos_ss | PU>PD | 1.187 | +0 / +0 | -52 / -52 | 15 | MD1R_b GS 1.273 | MD4P_a DS 1.270 |  |
| 2.4 | mos_ss | Z0>PU | 1.182 | +67 / +67 | +0 / +0 | 60 | MD1N_a DS 1.264 | MD1N_a DS 1.246 |  |
| 2.4 | mos_ss | Z1>PD | 1.187 | +0 / +0 | -52 / -52 | 15 | MD4P_a DS 1.270 | MD4P_a DS 1.270 |  |
| 2.4 | mos_ss | PD1>PU1 | 1.182 | +60 / +60 | -0 / -0 | 53 | MD4R_a GS 1.287 | MD4R_a GS 1.287 |  |
| 2.4 | mos_ss | PU1>PD1 | 1.187 | +0 / +0 | -53 / -53 | 16 | MD4P_a DS 1.270 | MD4P_a DS 1.270 |  |
| 2.4 | mos_ss | PU>Z1 | 1.187 | +0 / +0 | -1 / -1 | 0 | MD1R_b GS 1.273 | MD1R_b GS 1.260 |  |
| 2.4 | mos_ss | PD>Z0 | 1.182 | +0 / +0 | -0 / -0 | 0 | MD4R_b GS 1.288 | MD4R_b GS 1.288 |  |
| 2.4 | mos_ss | Z0>Z1 | 1.182 | +45 / +45 | +0 / +0 | 35 | MD1P_b GD 1.218 | MD1P_a GD 1.214 |  |
| 2.4 | mos_ss | Z1>Z0 | 1.187 | +0 / +0 | -51 / -51 | 15 | MD1P_b GD 1.264 | MD4N_a GD 1.210 |  |
| 2.4 | mos_ss | PU>pattern1 | 1.187 | +23 / +23 | -52 / -52 | 18 | MP3_a DS 1.322 **over** | MP3_a DS 1.297 |  |
| 1.2 | mos_tt | PD>PU | 0.041 | +60 / +60 | -0 / -0 | 114 | MD4R_b GS 1.278 | MD4R_b GS 1.278 |  |
| 1.2 | mos_tt | PU>PD | 0.041 | +0 / +0 | -35 / -35 | 16 | MD4P_a DS 1.229 | MD1R_b GS 1.252 |  |
| 1.2 | mos_tt | Z0>PU | 0.041 | +60 / +60 | +0 / +0 | 114 | MD4N_a GD 1.200 | MD1N_a DS 1.235 |  |
| 1.2 | mos_tt | Z1>PD | 0.041 | +0 / +0 | -35 / -35 | 16 | MD4P_a DS 1.229 | MD4P_a DS 1.229 |  |
| 1.2 | mos_tt | PD1>PU1 | 0.041 | +54 / +54 | -0 / -0 | 100 | MD4R_a GS 1.276 | MD4R_a GS 1.276 |  |
| 1.2 | mos_tt | PU1>PD1 | 0.041 | +0 / +0 | -36 / -36 | 16 | MD4P_a DS 1.229 | MD1R_a GS 1.247 |  |
| 1.2 | mos_tt | PU>Z1 | 0.041 | +0 / +0 | -1 / -1 | 0 | MD1R_b GS 1.213 | MD1R_b GS 1.252 |  |
| 1.2 | mos_tt | PD>Z0 | 0.041 | +0 / +0 | -0 / -0 | 0 | MD4R_b GS 1.278 | MD4R_b GS 1.278 |  |
| 1.2 | mos_tt | Z0>Z1 | 0.041 | +39 / +39 | +0 / +0 | 61 | MD4N_b GD 1.200 | MD1P_a GD 1.219 |  |
| 1.2 | mos_tt | Z1>Z0 | 0.041 | +0 / +0 | -35 / -35 | 16 | MD4N_a GD 1.214 | MD4N_a GD 1.213 |  |
| 1.2 | mos_tt | PU>pattern1 | 0.041 | +26 / +26 | -35 / -35 | 0 | MD4R_b GS 1.278 | MD4R_b GS 1.278 |  |
| 1.2 | mos_ss | PD>PU | 0.036 | +58 / +58 | -0 / -0 | 131 | MD4R_b GS 1.288 | MD4R_b GS 1.288 |  |
| 1.2 | mos_ss | PU>PD | 0.036 | +0 / +0 | -33 / -33 | 18 | MD4P_a DS 1.270 | MD4P_a DS 1.270 |  |
| 1.2 | mos_ss | Z0>PU | 0.036 | +58 / +58 | +0 / +0 | 131 | MD1N_a DS 1.211 | MD1N_a DS 1.246 |  |
| 1.2 | mos_ss | Z1>PD | 0.036 | +0 / +0 | -33 / -33 | 18 | MD4P_a DS 1.270 | MD4P_a DS 1.270 |  |
| 1.2 | mos_ss | PD1>PU1 | 0.036 | +52 / +52 | -0 / -0 | 116 | MD4R_a GS 1.287 | MD4R_a GS 1.287 |  |
| 1.2 | mos_ss | PU1>PD1 | 0.036 | +0 / +0 | -33 / -33 | 18 | MD4P_a DS 1.270 | MD4P_a DS 1.270 |  |
| 1.2 | mos_ss | PU>Z1 | 0.036 | +0 / +0 | -1 / -1 | 0 | MD1R_b GS 1.225 | MD1R_b GS 1.260 |  |
| 1.2 | mos_ss | PD>Z0 | 0.036 | +0 / +0 | -0 / -0 | 0 | MD4R_b GS 1.288 | MD4R_b GS 1.288 |  |
| 1.2 | mos_ss | Z0>Z1 | 0.036 | +37 / +37 | +0 / +0 | 67 | MD4N_b GD 1.200 | MD1P_a GD 1.217 |  |
| 1.2 | mos_ss | Z1>Z0 | 0.036 | +0 / +0 | -33 / -33 | 18 | MD4N_a GD 1.213 | MD4N_a GD 1.213 |  |
| 1.2 | mos_ss | PU>pattern1 | 0.036 | +25 / +25 | -33 / -33 | 1 | MD4R_b GS 1.287 | MD4R_b GS 1.287 |  |

### The charge the edges move on VG2

An ideal VG2 at the bench's level, the stated load, mos_tt 27 C: the charge its source takes in over the edge (+: VG2 must sink it) and its peak currents; 'CGP3 on IOVSS': the same stage with its GP3-to-VG2 extracted coupling (the hold MIMs CGP3, CGP3X) re-tied to IOVSS, a what-if for the stage, not the stage.

| VDDIO | transition | stage | charge (pC) | peak in / out (mA) |
|---|---|---|---|---|
| 2.4 | PD>PU | as drawn | +1.33 | 4.31 / 0.06 |
| 2.4 | PD>PU | CGP3 on IOVSS | +0.69 | 4.04 / 0.67 |
| 2.4 | PU>PD | as drawn | -1.23 | 0.40 / 1.88 |
| 2.4 | PU>PD | CGP3 on IOVSS | -0.59 | 0.34 / 1.47 |
| 2.4 | Z0>Z1 | as drawn | +0.88 | 1.70 / 0.02 |
| 2.4 | Z0>Z1 | CGP3 on IOVSS | +0.23 | 0.53 / 0.54 |
| 2.4 | Z1>Z0 | as drawn | -1.22 | 0.00 / 1.93 |
| 2.4 | Z1>Z0 | CGP3 on IOVSS | -0.58 | 0.00 / 1.47 |
| 1.2 | PD>PU | as drawn | +1.28 | 4.39 / 0.04 |
| 1.2 | PD>PU | CGP3 on IOVSS | +1.28 | 4.05 / 0.01 |
| 1.2 | PU>PD | as drawn | -0.73 | 0.40 / 1.41 |
| 1.2 | PU>PD | CGP3 on IOVSS | -0.50 | 0.34 / 1.21 |
| 1.2 | Z0>Z1 | as drawn | +0.81 | 1.56 / 0.00 |
| 1.2 | Z0>Z1 | CGP3 on IOVSS | +0.81 | 1.55 / 0.00 |
| 1.2 | Z1>Z0 | as drawn | -0.72 | 0.00 / 1.24 |
| 1.2 | Z1>Z0 | CGP3 on IOVSS | -0.51 | 0.00 / 1.04 |

### The decoupling's size

PD>PU and PU>PD at the stated load with MCDEC's width and CDECS's area scaled:

| scale | VDDIO | corner | transition | max (mV) | min (mV) | recovery (ns) | stage's worst pair (V) | generator's worst pair (V) |
|---|---|---|---|---|---|---|---|---|
| 0.5 | 2.4 | mos_tt | PD>PU | +127 | -0 | 62 | MD4R_b GS 1.278 | MS GS 1.220 |
| 0.5 | 2.4 | mos_tt | PU>PD | +2 | -104 | 11 | MD1P_c GS 1.314 | MS GS 1.314 |
| 0.5 | 2.4 | mos_ss | PD>PU | +122 | -6 | 67 | MD4R_b GS 1.288 | MS GS 1.224 |
| 0.5 | 2.4 | mos_ss | PU>PD | +8 | -96 | 11 | MD1P_c GS 1.309 | MS GS 1.309 |
| 0.5 | 1.2 | mos_tt | PD>PU | +110 | -0 | 116 | MD4R_b GS 1.278 | MR GS 1.200 |
| 0.5 | 1.2 | mos_tt | PU>PD | +0 | -67 | 11 | MD4P_a DS 1.229 | MS GS 1.226 |
| 0.5 | 1.2 | mos_ss | PD>PU | +106 | -0 | 134 | MD4R_b GS 1.288 | MR GS 1.200 |
| 0.5 | 1.2 | mos_ss | PU>PD | +0 | -63 | 12 | MD4P_a DS 1.270 | MS GS 1.227 |
| 0.75 | 2.4 | mos_tt | PD>PU | +90 | -0 | 60 | MD4R_b GS 1.278 | MS GS 1.219 |
| 0.75 | 2.4 | mos_tt | PU>PD | +0 | -74 | 15 | MD1P_c GS 1.283 | MS GS 1.283 |
| 0.75 | 2.4 | mos_ss | PD>PU | +86 | -1 | 63 | MD4R_b GS 1.288 | MS GS 1.219 |
| 0.75 | 2.4 | mos_ss | PU>PD | +2 | -68 | 13 | MD1P_c GS 1.281 | MS GS 1.281 |
| 0.75 | 1.2 | mos_tt | PD>PU | +78 | -0 | 117 | MD4R_b GS 1.278 | MR GS 1.200 |
| 0.75 | 1.2 | mos_tt | PU>PD | +0 | -46 | 15 | MD4P_a DS 1.229 | MS GS 1.205 |
| 0.75 | 1.2 | mos_ss | PD>PU | +75 | -0 | 135 | MD4R_b GS 1.288 | MR GS 1.200 |
| 0.75 | 1.2 | mos_ss | PU>PD | +0 | -43 | 16 | MD4P_a DS 1.269 | MS GS 1.207 |
| 1 | 2.4 | mos_tt | PD>PU | +70 | -0 | 57 | MD4R_b GS 1.278 | MS GS 1.219 |
| 1 | 2.4 | mos_tt | PU>PD | +0 | -57 | 17 | MD1P_c GS 1.267 | MS GS 1.267 |
| 1 | 2.4 | mos_ss | PD>PU | +66 | -0 | 60 | MD4R_b GS 1.288 | MS GS 1.218 |
| 1 | 2.4 | mos_ss | PU>PD | +0 | -52 | 15 | MD1R_b GS 1.273 | MS GS 1.265 |
| 1 | 1.2 | mos_tt | PD>PU | +60 | -0 | 114 | MD4R_b GS 1.278 | MR GS 1.200 |
| 1 | 1.2 | mos_tt | PU>PD | +0 | -35 | 16 | MD4P_a DS 1.229 | MR GS 1.200 |
| 1 | 1.2 | mos_ss | PD>PU | +58 | -0 | 131 | MD4R_b GS 1.288 | MR GS 1.200 |
| 1 | 1.2 | mos_ss | PU>PD | +0 | -33 | 18 | MD4P_a DS 1.270 | MR GS 1.200 |

## The stage with an ideal VG2 at other levels (item 1: the target)

The held-state transitions (light load, 100 fF) at mos_ss -40 C, mos_ff 125 C, mos_fs 125 C, mos_tt 27 C, VG2 and each IN1's low level at the level given; inside the band only Z0>Z1 and Z1>Z0 (the stage is tri-stated while the supplies ramp).

| VDDIO (V) | VG2 (V) | worst pair (V) | devices over 1.32 V | worst junction (V) | failures |
|---|---|---|---|---|---|
| 2.64 | 1.2 | MP2_b GS 1.515 (mos_ss -40 C, PU>PD) | MBP_a, MBP_b, MBP_c, MD1N_a, MD1N_b, MD1N_c, MD1P_a, MD1P_b ... | MRN_T4 DB 0.637 | 0 |
| 2.64 | 1.44 | MHN_T1 GS 1.500 (mos_ss -40 C, PU>PD) | MHN_T1, MHP_T1, MN2_a, MN2_b, MN2_c, MP2_a, MP2_b, MP2_c | MRN_T4 DB 0.636 | 0 |
| 2.64 | 1.32 | MHN_T1 GS 1.505 (mos_ss -40 C, PU>PD) | MBP_a, MBP_b, MBP_c, MD1N_a, MD1N_b, MD1N_c, MD1P_a, MD1P_b ... | MRN_T4 DB 0.637 | 0 |
| 1.32 | 0 | MD1P_a GD 1.347 (mos_fs 125 C, Z0>Z1) | MD1P_a, MD1P_b, MD1P_c | MRN_T4 DB 0.533 | 0 |
| 1.32 | 0.12 | MD1P_a GD 1.231 (mos_fs 125 C, Z0>Z1) |  | MRN_T4 DB 0.534 | 0 |
| 1.5 | 0 | MD1P_a GD 1.525 (mos_fs 125 C, Z0>Z1) | MBP_a, MBP_b, MBP_c, MD1N_a, MD1N_b, MD1N_c, MD1P_a, MD1P_b ... | MRN_T4 DB 0.539 | 0 |
| 1.5 | 0.3 | MD1P_a GD 1.233 (mos_fs 125 C, Z0>Z1) |  | MRN_T4 DB 0.541 | 0 |
| 1.75 | 0 | MD1P_a GD 1.774 (mos_fs 125 C, Z0>Z1) | MBP_a, MBP_b, MBP_c, MD1N_a, MD1N_b, MD1N_c, MD1P_a, MD1P_b ... | MRN_T4 DB 0.508 | 0 |
| 1.75 | 0.55 | MD1P_a GD 1.234 (mos_fs 125 C, Z0>Z1) |  | MRN_T4 DB 0.509 | 0 |
| 2 | 0 | MD1P_a GD 2.023 (mos_fs 125 C, Z0>Z1) | MBP_a, MBP_b, MBP_c, MD1N_a, MD1N_b, MD1N_c, MD1P_a, MD1P_b ... | MRN_T4 DB 0.502 | 0 |
| 2 | 0.8 | MD1P_a GD 1.233 (mos_fs 125 C, Z0>Z1) |  | MRN_T4 DB 0.504 | 0 |

## The independent re-measure

The worst generator pair and junction of each transient group, and the stage's worst pair in the load runs with the generator (every finger of its device), measured again by ngspice's .meas (MAX and MIN of v(a,b)) on the run's own deck without its waveform file; agreement within tolerance.resim_abs_v (0.02 V). The band's switching points, the load runs' deviations and the power-up runs' VG2 range carry their .meas beside the bench's above.

| group | figure | bench (V) | .meas (V) | agree | run |
|---|---|---|---|---|---|
| power-up VDD first | MS GS | 1.2437 | 1.2437 | yes | mos_ss_-40C_VDD_first_10ns_alone |
| power-up VDD first | isolbox KC PW-NW | 0.1346 | 0.1346 | yes | mos_ss_-40C_VDD_first_10ns |
| load | MS GS | 1.2674 | 1.2674 | yes | 2.4V_mos_tt_27C_PU1-PD1 |
| load | MNKC DB | 0.0009 | 0.0009 | yes | 1.2V_mos_ss_27C_Z1-Z0 |
| load (the stage) | MP3_a DS | 1.3224 | 1.3224 | yes | 2.4V_mos_ss_27C_PU-pattern1 |

