# frast_casbias

frast_casbias: the PAD trackers of the driving stage, shared by its slices.

- Area: 11.52 x 42.40 um = 488.4 um2 (prBoundary).
- Devices (hand-written schematic): MHN sg13_lv_pmos w=4u l=0.13u ng=2 (D GN3, G PAD, S VDD, B GN3); MFN sg13_lv_nmos w=3u l=0.13u ng=1 (D PAD, G PAD, S GN3, B NR); MRN sg13_lv_nmos w=6u l=0.13u ng=2 (D PAD, G GN3, S NR, B NR); MRN2 sg13_lv_nmos w=6u l=0.13u ng=2 (D GN3, G PAD, S NR, B NR); MHP sg13_lv_nmos w=4u l=0.13u ng=2 (D GP3, G PAD, S VG2, B GP3); MFP sg13_lv_pmos w=6u l=0.13u ng=3 (D PAD, G PAD, S GP3, B NRP); MRP sg13_lv_pmos w=3u l=0.13u ng=2 (D PAD, G GP3, S NRP, B NRP); MRP2 sg13_lv_pmos w=3u l=0.13u ng=2 (D GP3, G PAD, S NRP, B NRP); MLN sg13_lv_pmos w=0.15u l=2u ng=1 (D VDD, G VDD, S GN3, B GN3); MLP sg13_lv_nmos w=0.15u l=2u ng=1 (D VG2, G VG2, S GP3, B GP3)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. Loads: GN3 35 fF, GP3 35 fF.

| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |
|---|---|---|---|---|
| 2.4 V | mos_tt | 4 (2) | follows the model | 8 levels, largest difference 0.004 mV, agrees |
| 2.4 V | mos_ss | 4 (2) | follows the model | 8 levels, largest difference 0.004 mV, agrees |
| 1.2 V | mos_tt | 4 (2) | follows the model | 8 levels, largest difference 0.005 mV, agrees |
| 1.2 V | mos_ss | 4 (2) | follows the model | 8 levels, largest difference 0.003 mV, agrees |

Vectors not simulated (the vector source's SKIP lines), with why:

| supply | inputs (PAD VG2) | model (GN3 GP3) | why |
|---|---|---|---|
| 2.4 V | 0 1 | 1 0 | VG2 leaves its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 0 0 | 1 0 | VG2 returns to its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 1.2 V | 0 1 | 1 0 | VG2 leaves its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 0 0 | 1 0 | VG2 returns to its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- GN3 and GP3 swapped (LVS): caught
- inner-node labels NR and NRP swapped (LVS names): caught
- inner node NR cut (LVS): caught
- isolated p-well NR: its only tap removed (LVS): caught
- LEF pin VG2 moved off its shape (LEF check): caught
- PAD given DIRECTION OUTPUT, LEF re-committed (LEF attributes): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 1.6 |
| signoff_gds | 2.4 |
| unique | 2.4 |
| array | 2.5 |
| flat_schematic | 0.2 |
| pex | 25.9 |
| drc | 26.7 |
| sims | 41.9 |
| sims_remeasure | 50.6 |
| lvs | 166.2 |
| drc_array | 185.5 |
| lvs_array | 194.8 |
| damages | 355.8 |
| lef | 360.3 |
