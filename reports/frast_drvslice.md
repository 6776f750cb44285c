# frast_drvslice

frast_drvslice: one stacked pMOS/nMOS path of the driving stage.

- Area: 3.84 x 11.03 um = 42.4 um2 (prBoundary).
- Devices (hand-written schematic): MP1 sg13_lv_pmos w=2u l=0.13u ng=2 (D NP, G VG1, S IOVDD, B IOVDD); MP2 sg13_lv_pmos w=2u l=0.13u ng=2 (D PAD, G VG2, S NP, B NP); MN2 sg13_lv_nmos w=2u l=0.13u ng=2 (D PAD, G V09, S NN, B IOVSS); MN1 sg13_lv_nmos w=2u l=0.13u ng=2 (D NN, G VG4, S IOVSS, B IOVSS)
- DRC (kit run_drc.py --no_density): cell clean, 3-slice mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-slice array against its hand-written netlist (deep): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells
- Committed figures (figures.json): equal the regenerated ones.

## Post-layout model-following bench (kpex 2.5D RC, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. PAD load 100 fF.

| VDDIO | corner | vectors (crowbar vectors not driven) | verdict |
|---|---|---|---|
| 2.4 V | mos_tt | 14 (2) | follows the model |
| 2.4 V | mos_ss | 14 (2) | follows the model |
| 1.2 V | mos_tt | 62 (2) | follows the model |
| 1.2 V | mos_ss | 62 (2) | follows the model |

## Held-state bench (post-layout)

360 runs: 12 edges (every ordered pair of the held states PU, PD, Z0, Z1) at 30 points (2 VDDIO modes x 5 corners x 3 temperatures). Each starts from the operating point of its held state, holds it 100 steps, changes inputs break-before-make 50 steps apart and holds the new state 1000 steps (step 10 ps). In a Z state an outside driver (50 ohm) holds PAD.

### Edges the stage drives, at 27 C (bench / independent .meas deck)

Delay from the 50 % point of the input that turns the path on to PAD's 50 %. Energy: drawn from IOVDD from the edge's first input change to the end of its hold.

| edge | VDDIO | corner | delay (ps) | slew 10-90 % (ps) | IOVDD energy per edge (pJ) |
|---|---|---|---|---|---|
| PD>PU (rise) | 2.4 V | mos_ss | 777.6 / 777.6 | 1300.3 / 1300.3 | 0.6258 / 0.6255 |
| PU>PD (fall) | 2.4 V | mos_ss | 378.1 / 378.1 | 593.0 / 593.0 | -0.0028 / -0.0028 |
| Z0>PU (rise) | 2.4 V | mos_ss | 768.7 / 768.7 | 1300.3 / 1300.3 | 0.6219 / 0.6216 |
| Z1>PD (fall) | 2.4 V | mos_ss | 374.4 / 374.4 | 593.1 / 593.1 | 0.0026 / 0.0026 |
| PD>PU (rise) | 2.4 V | mos_tt | 623.3 / 623.3 | 1046.4 / 1046.4 | 0.6276 / 0.6273 |
| PU>PD (fall) | 2.4 V | mos_tt | 316.3 / 316.3 | 499.7 / 499.7 | -0.0031 / -0.0031 |
| Z0>PU (rise) | 2.4 V | mos_tt | 616.1 / 616.1 | 1046.4 / 1046.4 | 0.6237 / 0.6234 |
| Z1>PD (fall) | 2.4 V | mos_tt | 313.2 / 313.2 | 499.6 / 499.6 | 0.0026 / 0.0026 |
| PD>PU (rise) | 1.2 V | mos_ss | 460.0 / 460.0 | 840.9 / 840.9 | 0.1649 / 0.1648 |
| PU>PD (fall) | 1.2 V | mos_ss | 219.9 / 219.9 | 353.6 / 353.6 | -0.0015 / -0.0015 |
| Z0>PU (rise) | 1.2 V | mos_ss | 450.2 / 450.2 | 840.9 / 840.9 | 0.1630 / 0.1629 |
| Z1>PD (fall) | 1.2 V | mos_ss | 216.0 / 216.0 | 353.7 / 353.7 | 0.0012 / 0.0012 |
| PD>PU (rise) | 1.2 V | mos_tt | 369.6 / 369.6 | 690.3 / 690.3 | 0.1658 / 0.1657 |
| PU>PD (fall) | 1.2 V | mos_tt | 185.4 / 185.4 | 306.8 / 306.8 | -0.0016 / -0.0016 |
| Z0>PU (rise) | 1.2 V | mos_tt | 361.7 / 361.7 | 690.3 / 690.3 | 0.1638 / 0.1637 |
| Z1>PD (fall) | 1.2 V | mos_tt | 182.0 / 182.0 | 306.7 / 306.7 | 0.0012 / 0.0012 |

### Stress: largest |V| per terminal pair over every run (limit 1.32 V)

D and S are the schematic's; the independent value comes from a plain deck of vecmax statements on the same run.

| device | pair | worst, bench / independent (V) | where: VDDIO, corner, temperature, held state > edge | |
|---|---|---|---|---|
| MP1 | G-S | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, Z1>PU |  |
| MP1 | G-D | 1.202 / 1.202 | 2.4 V, mos_fs, 125 C, PD>PU |  |
| MP1 | G-B | 1.200 / 1.200 | 1.2 V, mos_ff, -40 C, PD>PU |  |
| MP1 | D-S | 1.305 / 1.305 | 2.4 V, mos_ss, 27 C, PD>PU |  |
| MP1 | D-B | 1.305 / 1.305 | 2.4 V, mos_ss, 27 C, PD>PU |  |
| MP1 | S-B | 0.003 / 0.003 | 2.4 V, mos_ff, -40 C, PD>PU |  |
| MP2 | G-S | 1.242 / 1.242 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MP2 | G-D | 1.216 / 1.216 | 2.4 V, mos_ff, -40 C, PD>PU |  |
| MP2 | G-B | 1.242 / 1.242 | 2.4 V, mos_ss, 125 C, PU>PD |  |
| MP2 | D-S | 2.128 / 2.128 | 2.4 V, mos_ss, -40 C, PD>PU | unmet list |
| MP2 | D-B | 2.130 / 2.130 | 2.4 V, mos_ss, -40 C, PD>PU | unmet list |
| MP2 | S-B | 0.003 / 0.003 | 2.4 V, mos_ff, -40 C, PD>PU |  |
| MN2 | G-S | 1.227 / 1.227 | 2.4 V, mos_ff, 125 C, PD>PU |  |
| MN2 | G-D | 1.216 / 1.216 | 1.2 V, mos_fs, -40 C, PD>PU |  |
| MN2 | G-B | 1.202 / 1.202 | 2.4 V, mos_ff, -40 C, PD>Z1 |  |
| MN2 | D-S | 2.195 / 2.195 | 2.4 V, mos_ss, -40 C, PU>PD | unmet list |
| MN2 | D-B | 2.414 / 2.414 | 2.4 V, mos_ff, -40 C, PU>PD | unmet list |
| MN2 | S-B | 1.210 / 1.210 | 2.4 V, mos_ss, 27 C, PU>PD |  |
| MN1 | G-S | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, Z0>PD |  |
| MN1 | G-D | 1.200 / 1.200 | 1.2 V, mos_ss, -40 C, Z0>PD |  |
| MN1 | G-B | 1.200 / 1.200 | 1.2 V, mos_sf, -40 C, Z0>PD |  |
| MN1 | D-S | 1.210 / 1.210 | 2.4 V, mos_ss, 27 C, PU>PD |  |
| MN1 | D-B | 1.210 / 1.210 | 2.4 V, mos_ss, 27 C, PU>PD |  |
| MN1 | S-B | 0.004 / 0.004 | 2.4 V, mos_ff, -40 C, PU>PD |  |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- only contact of a VG2 gate finger removed (LVS): caught
- MN2 gate cut from V09 (LVS): caught
- VG1 and VG4 swapped (LVS): caught
- inner-node labels NN and NP swapped (LVS names): caught
- inner node NP cut (LVS): caught
- LEF pin VG1 moved off its shape (LEF check): caught
- gate bars drawn to the left edge, LEF re-committed (array LVS): caught
- NWell2 widened to the left edge, LEF re-committed (array LVS): caught
- PAD given DIRECTION INPUT, LEF re-committed (LEF attributes): caught
- UNMET.md row for a met figure, a DRC rule (unmet check): caught
- UNMET.md row's measured value edited (unmet check): caught
- control: cell file copied, widths unchanged, agrees with the committed figures: passes
- a worst case re-measured at another corner (re-measure): caught
- every device 20 % narrower in layout and schematic (committed figures): caught
- stress limit raised in the cell file, stress rows dropped (unmet check): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 0.4 |
| drc | 10.2 |
| array | 0.0 |
| drc_array | 11.7 |
| lvs | 3.7 |
| lvs_array | 3.8 |
| lef | 0.5 |
| unique | 0.3 |
| pex | 5.9 |
| sims | 14.6 |
| held | 25.7 |
| stress | 0.0 |
| figures | 0.0 |
| remeasure | 2.3 |
| unmet | 0.0 |
| damages | 19.8 |
