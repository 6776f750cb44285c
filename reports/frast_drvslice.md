# frast_drvslice

frast_drvslice: one stacked pMOS/nMOS path of the driving stage.

- Area: 3.84 x 11.03 um = 42.4 um2 (prBoundary).
- Devices (hand-written schematic): MP1 sg13_lv_pmos w=2u l=0.13u ng=2 (D NP, G VG1, S IOVDD, B IOVDD); MP2 sg13_lv_pmos w=2u l=0.13u ng=2 (D PAD, G VG2, S NP, B NP); MN2 sg13_lv_nmos w=2u l=0.13u ng=2 (D PAD, G V09, S NN, B IOVSS); MN1 sg13_lv_nmos w=2u l=0.13u ng=2 (D NN, G VG4, S IOVSS, B IOVSS)
- DRC (kit run_drc.py --no_density): cell clean, 3-slice mirrored abutment array clean.
- LVS (kit run_lvs.py): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells

## Post-layout (kpex 2.5D RC, ngspice, one thread), PAD load 100 fF

Vectors from the Verilog model in Icarus; each held 5 ns, input edges 50 ps. Delay from the input's 50 % to PAD's 50 %. Crowbar vectors (model x) are not driven (the predriver never asks for both paths).

| VDDIO | corner | vectors (skipped) | t_pLH max / mean | t_pHL max / mean | rise 10-90 % max | fall 90-10 % max | IOVDD energy |
|---|---|---|---|---|---|---|---|
| 2.4 V | mos_tt | 14 (2) | 621 / 621 ps | 315 / 314 ps | 1047 ps | 500 ps | 1.87 pJ |
| 2.4 V | mos_ss | 14 (2) | 774 / 774 ps | 377 / 376 ps | 1300 ps | 593 ps | 1.86 pJ |
| 1.2 V | mos_tt | 62 (2) | 367 / 355 ps | 185 / 179 ps | 690 ps | 307 ps | 2.36 pJ |
| 1.2 V | mos_ss | 62 (2) | 456 / 441 ps | 218 / 212 ps | 841 ps | 354 ps | 2.35 pJ |

## Stress: largest |V| per terminal pair over all runs (limit 1.32 V)

| device | G-S | G-D | G-B | D-S | D-B | S-B |
|---|---|---|---|---|---|---|
| MP1 | 1.20 | 1.24 | 1.20 | 1.10 | 1.10 | 0.00 |
| MP2 | 1.24 | 1.23 | 1.24 | 2.12 (unmet list) | 2.12 (unmet list) | 0.00 |
| MN2 | 1.23 | 1.23 | 1.20 | 2.18 (unmet list) | 2.41 (unmet list) | 1.19 |
| MN1 | 1.20 | 1.22 | 1.20 | 1.19 | 1.19 | 0.00 |

## Damaged copies (each must be caught)

- control: flattened, undamaged copy passes LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- only contact of a VG2 gate finger removed (LVS): caught
- MN2 gate cut from V09 (LVS): caught
- VG1 and VG4 swapped (LVS): caught
- inner node NP cut (LVS): caught
- LEF pin VG1 moved off its shape (LEF check): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 0.5 |
| drc | 18.1 |
| drc_array | 19.2 |
| lvs | 5.2 |
| lef | 0.4 |
| unique | 0.3 |
| pex | 9.0 |
| sims | 13.4 |
| stress | 0.0 |
| damages | 17.7 |
