# frast_vg2det

frast_vg2det: the Vg2 generator of the pad, VG2 = max(0, VDDIO - VDD).

- Area: 80.00 x 61.00 um = 4880.0 um2 (prBoundary).
- Devices (hand-written schematic): MR sg13_lv_pmos w=0.5u l=4u ng=1 (D NB, G IOVSS, S VDD, B VDD); MNB sg13_lv_nmos w=4u l=1u ng=2 (D NB, G NB, S IOVSS, B IOVSS); MNB2 sg13_lv_nmos w=4u l=1u ng=2 (D NC, G NB, S IOVSS, B IOVSS); MNBC sg13_lv_nmos w=0.5u l=0.5u ng=1 (D H, G VDD, S NC, B NC); MNBC2 sg13_lv_nmos w=0.5u l=0.5u ng=1 (D H, G VG2, S NC, B NC); MPD1 sg13_lv_pmos w=8u l=1u ng=4 (D H, G H, S IOVDD, B IOVDD); MPD2 sg13_lv_pmos w=8u l=1u ng=4 (D U, G H, S IOVDD, B IOVDD); MS sg13_lv_pmos w=0.48u l=4u ng=1 (D J, G VG2, S IOVDD, B IOVDD); MNJ sg13_lv_nmos w=4u l=1u ng=2 (D J, G J, S VG2, B VG2); MNJ2 sg13_lv_nmos w=4u l=1u ng=2 (D U, G J, S VG2, B VG2); MPU0 sg13_lv_pmos w=0.3u l=0.13u ng=1 (D U, G U, S IOVDD, B IOVDD); MPU sg13_lv_pmos w=30u l=0.13u ng=10 (D VG2, G U, S IOVDD, B IOVDD); MNK sg13_lv_nmos w=20u l=1u ng=10 (D KC, G NB, S IOVSS, B IOVSS); MNKC sg13_lv_nmos w=20u l=1u ng=10 (D VG2, G VDD, S KC, B KC); MCDEC sg13_lv_pmos w=87.5u l=8u ng=7 (D IOVDD, G VG2, S IOVDD, B IOVDD)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells
- Committed figures (figures.json): equal the regenerated ones.

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. Loads: VG2 100 fF.

| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |
|---|---|---|---|---|
| 2.4 V | mos_tt | 1 (0) | follows the model | 1 levels, largest difference 0.002 mV, agrees |
| 2.4 V | mos_ss | 1 (0) | follows the model | 1 levels, largest difference 0.002 mV, agrees |
| 1.2 V | mos_tt | 1 (0) | follows the model | 1 levels, largest difference 0.000 mV, agrees |
| 1.2 V | mos_ss | 1 (0) | follows the model | 1 levels, largest difference 0.000 mV, agrees |

## Held-state bench (post-layout)

30 runs: 1 edges (every ordered pair of the held states on) at 30 points (2 VDDIO modes x 5 corners x 3 temperatures), each at a PAD load of 0.1 pF. Each starts from the operating point of its held state, holds it 100 steps, changes inputs break-before-make 50 steps apart and holds the new state 600 steps (step 10 ps). In a Z state an outside driver (50 ohm) holds PAD.

### Edges the stage drives, at 27 C (bench / independent .meas deck)

Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from IOVDD from the edge's first input change to the end of its hold.

None: no held state of this cell drives an edge.

### Static currents in each held state (its operating point; bench / independent)

| held state | VDDIO | corner | IOVDD leakage (mA) | from VDD (mA) |
|---|---|---|---|---|
| on | 2.4 V | mos_tt | 0.034 / 0.034 | 0.004 / 0.004 |
| on | 2.4 V | mos_ss | 0.029 / 0.029 | 0.004 / 0.004 |
| on | 1.2 V | mos_tt | 0.016 / 0.016 | 0.004 / 0.004 |
| on | 1.2 V | mos_ss | 0.013 / 0.013 | 0.004 / 0.004 |

### Stress: largest |V| per terminal pair over every run (limit 1.32 V)

D and S are the schematic's; the independent value comes from a plain deck of vecmax statements on the same run.

| device | pair | worst, bench / independent (V) | where: VDDIO, corner, temperature, held state > edge | |
|---|---|---|---|---|
| MR | G-S | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, on>on |  |
| MR | G-D | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MR | G-B | 1.200 / 1.200 | 2.4 V, mos_tt, -40 C, on>on |  |
| MR | D-S | 1.131 / 1.131 | 2.4 V, mos_fs, 125 C, power-up VDD first 10ns |  |
| MR | D-B | 1.131 / 1.131 | 2.4 V, mos_fs, 125 C, power-up VDD first 10ns |  |
| MR | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNB | G-S | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNB | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNB | G-B | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNB | D-S | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNB | D-B | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNB | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNB2 | G-S | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNB2 | G-D | 0.758 / 0.758 | 2.4 V, mos_ff, 125 C, power-up VDD first 10ns |  |
| MNB2 | G-B | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNB2 | D-S | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, power-up VDD first 10ns |  |
| MNB2 | D-B | 0.964 / 0.964 | 2.4 V, mos_ff, 125 C, power-up VDD first 10ns |  |
| MNB2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNBC | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNBC | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNBC | G-B | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNBC | D-S | 1.194 / 1.194 | 2.4 V, mos_sf, -40 C, power-up VDD first 10000ns |  |
| MNBC | D-B | 1.194 / 1.194 | 2.4 V, mos_sf, -40 C, power-up VDD first 10000ns |  |
| MNBC | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNBC2 | G-S | 0.668 / 0.668 | 1.2 V, mos_ff, 125 C, on>on |  |
| MNBC2 | G-D | 0.842 / 0.842 | 2.4 V, mos_ff, 125 C, power-up VDD first 10000ns |  |
| MNBC2 | G-B | 0.668 / 0.668 | 1.2 V, mos_ff, 125 C, on>on |  |
| MNBC2 | D-S | 1.194 / 1.194 | 2.4 V, mos_sf, -40 C, power-up VDD first 10000ns |  |
| MNBC2 | D-B | 1.194 / 1.194 | 2.4 V, mos_sf, -40 C, power-up VDD first 10000ns |  |
| MNBC2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPD1 | G-S | 0.529 / 0.529 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MPD1 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPD1 | G-B | 0.529 / 0.529 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MPD1 | D-S | 0.529 / 0.529 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MPD1 | D-B | 0.529 / 0.529 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MPD1 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPD2 | G-S | 0.529 / 0.529 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MPD2 | G-D | 0.496 / 0.496 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MPD2 | G-B | 0.529 / 0.529 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MPD2 | D-S | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPD2 | D-B | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPD2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MS | G-S | 1.223 / 1.223 | 2.4 V, mos_fs, -40 C, power-up VDD first 10000ns |  |
| MS | G-D | 0.390 / 0.390 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MS | G-B | 1.223 / 1.223 | 2.4 V, mos_fs, -40 C, power-up VDD first 10000ns |  |
| MS | D-S | 1.020 / 1.020 | 2.4 V, mos_fs, 125 C, power-up VDD first 10ns |  |
| MS | D-B | 1.020 / 1.020 | 2.4 V, mos_fs, 125 C, power-up VDD first 10ns |  |
| MS | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNJ | G-S | 0.390 / 0.390 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNJ | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNJ | G-B | 0.390 / 0.390 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNJ | D-S | 0.390 / 0.390 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNJ | D-B | 0.390 / 0.390 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNJ | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNJ2 | G-S | 0.390 / 0.390 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNJ2 | G-D | 0.832 / 0.832 | 2.4 V, mos_ff, 125 C, power-up VDD first 10ns |  |
| MNJ2 | G-B | 0.390 / 0.390 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNJ2 | D-S | 1.073 / 1.073 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MNJ2 | D-B | 1.073 / 1.073 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MNJ2 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPU0 | G-S | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPU0 | G-D | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPU0 | G-B | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPU0 | D-S | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPU0 | D-B | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPU0 | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPU | G-S | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPU | G-D | 1.073 / 1.073 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MPU | G-B | 0.510 / 0.510 | 2.4 V, mos_ss, 27 C, power-up VDD first 10ns |  |
| MPU | D-S | 1.223 / 1.223 | 2.4 V, mos_fs, -40 C, power-up VDD first 10000ns |  |
| MPU | D-B | 1.223 / 1.223 | 2.4 V, mos_fs, -40 C, power-up VDD first 10000ns |  |
| MPU | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNK | G-S | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNK | G-D | 0.773 / 0.773 | 2.4 V, mos_ff, 125 C, power-up VDD first 10000ns |  |
| MNK | G-B | 0.408 / 0.408 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNK | D-S | 0.986 / 0.986 | 2.4 V, mos_ff, 125 C, power-up VDD first 10ns |  |
| MNK | D-B | 0.986 / 0.986 | 2.4 V, mos_ff, 125 C, power-up VDD first 10ns |  |
| MNK | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNKC | G-S | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNKC | G-D | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNKC | G-B | 1.200 / 1.200 | 2.4 V, mos_ss, -40 C, power-up VDD first 10000ns |  |
| MNKC | D-S | 0.426 / 0.426 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns |  |
| MNKC | D-B | 0.426 / 0.426 | 2.4 V, mos_sf, -40 C, power-up VDD first 10ns |  |
| MNKC | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MCDEC | G-S | 1.223 / 1.223 | 2.4 V, mos_fs, -40 C, power-up VDD first 10000ns |  |
| MCDEC | G-D | 1.223 / 1.223 | 2.4 V, mos_fs, -40 C, power-up VDD first 10000ns |  |
| MCDEC | G-B | 1.223 / 1.223 | 2.4 V, mos_fs, -40 C, power-up VDD first 10000ns |  |
| MCDEC | D-S | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MCDEC | D-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MCDEC | S-B | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |

### Junction forward bias, largest over every run (limit 0.30 V)

| device or well | junction | worst forward bias, bench / independent (V) | where | |
|---|---|---|---|---|
| MCDEC | DB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MCDEC | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNB | DB | 0.000 / 0.000 | 2.4 V, mos_ss, 125 C, power-up VDD first 10000ns |  |
| MNB | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNB2 | DB | 0.000 / 0.000 | 2.4 V, mos_ff, 27 C, power-up VDD first 10000ns |  |
| MNB2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNBC | DB | 0.017 / 0.017 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNBC | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNBC2 | DB | 0.017 / 0.017 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNBC2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNJ | DB | 0.001 / 0.001 | 2.4 V, mos_ff, 125 C, power-up VDD first 10ns |  |
| MNJ | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNJ2 | DB | 0.010 / 0.010 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MNJ2 | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNK | DB | 0.000 / 0.000 | 2.4 V, mos_ss, 125 C, power-up VDD first 10000ns |  |
| MNK | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MNKC | DB | 0.097 / 0.097 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| MNKC | SB | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPD1 | DB | 0.061 / 0.061 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MPD1 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPD2 | DB | 0.027 / 0.027 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MPD2 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPU | DB | 0.033 / 0.033 | 2.4 V, mos_ff, 27 C, power-up VDD first 10ns |  |
| MPU | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MPU0 | DB | 0.027 / 0.027 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MPU0 | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MR | DB | 0.000 / 0.000 | 2.4 V, mos_sf, 125 C, power-up VDD first 10000ns |  |
| MR | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| MS | DB | 0.056 / 0.056 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| MS | SB | -0.000 / 0.000 | 2.4 V, mos_tt, -40 C, on>on |  |
| NWell IOVDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| NWell VDD | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox KC | PW-NW | 0.098 / 0.098 | 2.4 V, mos_ss, -40 C, power-up VDD first 10ns |  |
| isolbox KC | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox NC | PW-NW | 0.061 / 0.061 | 2.4 V, mos_ff, -40 C, power-up VDD first 10ns |  |
| isolbox NC | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |
| isolbox VG2 | PW-NW | 0.033 / 0.033 | 2.4 V, mos_ff, 27 C, power-up VDD first 10ns |  |
| isolbox VG2 | SUB-NW | 0.000 / 0.000 | 2.4 V, mos_tt, -40 C, power-up VDD first 10ns |  |

## Levels and DC sweep (post-layout)

Each output's largest distance from its target (`target()`; VG2: spec `[vg2]`, max(0, VDDIO - VDD)) per held state and VDDIO mode over the held-state bench and the levels sweep (the mode and its tolerances, every MOS corner and temperature), and over the DC sweep (VDDIO 1.08 to 2.64 V in steps of 0.01 V, every MOS corner and temperature), gated at 0.1 V; the DC sweep's largest static current from each supply over each mode's band, reported.

| figure | value | limit | run | verdict |
|---|---|---|---|---|
| `dc sweep VG2: worst |VG2 - target|` | 0.074 V | 0.1 V | dc_sweep/mos_ff_125C | met |
| `dc sweep current IOVDD 1.2V` | 30.5954 uA | - | dc_sweep/mos_ff_-40C | reported |
| `dc sweep current IOVDD 2.4V` | 44.5878 uA | - | dc_sweep/mos_ff_-40C | reported |
| `dc sweep current VDD 1.2V` | 5.4932 uA | - | dc_sweep/mos_ff_-40C | reported |
| `dc sweep current VDD 2.4V` | 5.4744 uA | - | dc_sweep/mos_ff_-40C | reported |
| `level VG2 on 1.2V` | 0.074 V | 0.1 V | held/1.2V_mos_ff_125C_on-on | met |
| `level VG2 on 2.4V` | 0.047 V | 0.1 V | levels/2.64V_mos_fs_-40C_on-on | met |

The DC sweep's independent deck (`frast/signoff/dc_deck.py`, `meas dc` on the law written anew) re-measured 15 runs, 75 values: all agree; the worst distance differs by at most 0.00 mV.

## Floor plan in the pad slot

Placed at x 0, y 5 um of the 80 x 180 um slot (`slot_place`): inside the slot. Its own area on each rail layer under a rail of that layer, but a MIM's plates on a rail of its own net (`floorplan MIM on rail bands`: 7419.91 um2):

| layer | area under the rails (um2) |
|---|---|
| Metal3 | 0.00 |
| Metal4 | 0.00 |
| Metal5 | 0.00 |
| TopMetal1 | 0.00 |
| TopMetal2 | 0.00 |

## Reported, not gated: the other power-up order, the supply tolerances

The pad requires VDD up first (supply.power_up_first); the runs in that order count with the held-state bench above. Below, per scenario, the largest terminal pair and the largest junction forward bias of any device (bench / independent).

| figure | device, pair | bench / independent (V) | where |
|---|---|---|---|
| `reported VDDIO 1.08 V, held: worst forward` | MPD1 SB | -0.000 / 0.000 | mos_tt, -40 C, on>on |
| `reported VDDIO 1.08 V, held: worst pair` | MR GS | 1.200 / 1.200 | mos_tt, -40 C, on>on |
| `reported VDDIO 1.32 V, held: worst forward` | MPD1 SB | -0.000 / 0.000 | mos_tt, -40 C, on>on |
| `reported VDDIO 1.32 V, held: worst pair` | MR GS | 1.200 / 1.200 | mos_tt, -40 C, on>on |
| `reported VDDIO 2.16 V, held: worst forward` | MPD1 SB | -0.000 / 0.000 | mos_tt, -40 C, on>on |
| `reported VDDIO 2.16 V, held: worst pair` | MPU DS | 1.214 / 1.214 | mos_fs, -40 C, on>on |
| `reported VDDIO 2.64 V, held: worst forward` | MPD1 SB | -0.000 / 0.000 | mos_tt, -40 C, on>on |
| `reported VDDIO 2.64 V, held: worst pair` | MNBC DS | 1.278 / 1.278 | mos_sf, -40 C, on>on |
| `reported power-up VDDIO first: worst forward` | MR DB | 0.225 / 0.225 | mos_ss, -40 C, power-up VDDIO first 10ns |
| `reported power-up VDDIO first: worst pair` | MNBC GD | 2.285 / 2.285 | mos_sf, 125 C, power-up VDDIO first 10000ns |

## Damaged copies (each must be caught; a control must pass)

- UNMET.md row for a met figure, a DRC rule (unmet check): caught
- control: cell file copied, widths unchanged, agrees with the committed figures: passes
- a worst case re-measured at another corner (re-measure): caught
- the stack's devices outside isolated wells 20 % narrower in layout and schematic (committed figures): caught
- stress limit raised in the cell file, a stress miss left unlisted (unmet check): caught
- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- the longest gate one drawing-grid step shorter in the layout (LVS): caught
- the schematic's longest l times (1 - 2e-6), just past KLayout's 1e-6 (LVS): caught
- control: the schematic's longest l times (1 + 0.5e-6), within KLayout's 1e-6, passes LVS: passes
- ports VG2 and IOVSS swapped in the schematic's .SUBCKT line (array LVS): caught
- only contact of a VG2 gate finger removed (LVS): caught
- inner-node labels H and U swapped (LVS names): caught
- inner node KC cut (LVS): caught
- isolated p-well NC: its only tap removed (LVS): caught
- LEF pin VG2 moved off its shape (LEF check): caught
- VG2 given DIRECTION INPUT, LEF re-committed (LEF attributes): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 1.4 |
| signoff_gds | 1.4 |
| array | 1.4 |
| flat_schematic | 0.0 |
| unique | 1.8 |
| lvs | 10.5 |
| lvs_array | 21.4 |
| lef | 22.3 |
| pex | 48.3 |
| plans | 48.7 |
| sims | 50.2 |
| drc | 50.5 |
| sims_remeasure | 52.3 |
| held | 57.4 |
| order_plan | 0.0 |
| order | 58.0 |
| drc_array | 58.3 |
| dc_sweep | 72.5 |
| power_up | 81.4 |
| stress | 81.4 |
| dc_remeasure | 82.6 |
| levels | 85.9 |
| figures | 85.9 |
| unmet | 86.3 |
| remeasure | 98.2 |
| damages | 156.8 |
| record | 1.0 |
