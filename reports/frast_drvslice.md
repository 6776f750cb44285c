# frast_drvslice

frast_drvslice: path a, the path that is always on.

- Area: 38.40 x 42.40 um = 1628.2 um2 (prBoundary).
- Devices (hand-written schematic): MP1 sg13_lv_pmos w=102u l=0.13u ng=34 (D NP1, G VG1, S IOVDD, B IOVDD); MP2 sg13_lv_pmos w=102u l=0.13u ng=34 (D NP2, G VG2, S NP1, B NP1); MP3 sg13_lv_pmos w=204u l=0.13u ng=34 (D PAD, G GP3, S NP2, B NP2); MN3 sg13_lv_nmos w=102u l=0.13u ng=34 (D PAD, G GN3, S NN2, B NN2); MN2 sg13_lv_nmos w=68u l=0.13u ng=34 (D NN2, G V09, S NN1, B NN1); MN1 sg13_lv_nmos w=68u l=0.13u ng=34 (D NN1, G VG4, S IOVSS, B IOVSS); MBN sg13_lv_nmos w=0.15u l=10u ng=1 (D NN1, G V09, S IOVSS, B IOVSS); MBP sg13_lv_pmos w=0.15u l=10u ng=1 (D NP1, G VG2, S IOVDD, B IOVDD); MD4N sg13_lv_nmos w=8.5u l=0.13u ng=17 (D VG4, G IN4, S IOVSS, B IOVSS); MD4P sg13_lv_pmos w=8.5u l=0.13u ng=17 (D X4, G IN4, S VDD, B VDD); MD4R sg13_lv_pmos w=5.1u l=0.3u ng=17 (D VG4, G IOVSS, S X4, B X4); MD1P sg13_lv_pmos w=17u l=0.13u ng=17 (D VG1, G IN1, S IOVDD, B IOVDD); MD1N sg13_lv_nmos w=8.5u l=0.13u ng=17 (D X1, G IN1, S VG2, B VG2); MD1R sg13_lv_nmos w=5.1u l=0.3u ng=17 (D VG1, G IOVDD, S X1, B X1)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. Loads: PAD 100 fF.

| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |
|---|---|---|---|---|
| 2.4 V | mos_tt | 14 (10) | follows the model | 14 levels, largest difference 0.005 mV, agrees |
| 2.4 V | mos_ss | 14 (10) | follows the model | 14 levels, largest difference 0.003 mV, agrees |
| 1.2 V | mos_tt | 14 (10) | follows the model | 14 levels, largest difference 0.003 mV, agrees |
| 1.2 V | mos_ss | 14 (10) | follows the model | 14 levels, largest difference 0.004 mV, agrees |

Vectors not simulated (the vector source's SKIP lines), with why:

| supply | inputs (IN1 VG2 GP3 GN3 V09 IN4) | model (PAD) | why |
|---|---|---|---|
| 2.4 V | 1 0 0 1 1 0 | x | crowbar: both paths on, which the predriver's break-before-make never asks for |
| 2.4 V | 1 0 0 1 1 0 | x | crowbar: both paths on, which the predriver's break-before-make never asks for |
| 2.4 V | 1 1 0 1 1 1 | z | VG2 leaves its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 1 0 0 1 1 1 | 1 | VG2 returns to its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 1 0 1 1 1 1 | z | GP3 leaves its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 1 0 0 1 1 1 | 1 | GP3 returns to its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 1 0 0 0 1 1 | 1 | GN3 leaves its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 1 0 0 1 1 1 | 1 | GN3 returns to its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 1 0 0 1 0 1 | 1 | V09 leaves its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 2.4 V | 1 0 0 1 1 1 | 1 | V09 returns to its bias: the stage never moves a cascode gate's bias; at 2 x VDD a moved one would put 2 x VDD on an oxide |
| 1.2 V | 1 0 0 1 1 0 | x | crowbar: both paths on, which the predriver's break-before-make never asks for |
| 1.2 V | 1 0 0 1 1 0 | x | crowbar: both paths on, which the predriver's break-before-make never asks for |
| 1.2 V | 1 1 0 1 1 1 | z | VG2 leaves its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 1 0 0 1 1 1 | 1 | VG2 returns to its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 1 0 1 1 1 1 | z | GP3 leaves its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 1 0 0 1 1 1 | 1 | GP3 returns to its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 1 0 0 0 1 1 | 1 | GN3 leaves its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 1 0 0 1 1 1 | 1 | GN3 returns to its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 1 0 0 1 0 1 | 1 | V09 leaves its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |
| 1.2 V | 1 0 0 1 1 1 | 1 | V09 returns to its bias: the stage never moves a cascode gate's bias; at 1 x VDD a moved one would couple into a tri-stated PAD |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- only contact of a IN4 gate finger removed (LVS): caught
- IN1 and IN4 swapped (LVS): caught
- inner-node labels NN1 and NP1 swapped (LVS names): caught
- inner node NP2 cut (LVS): caught
- isolated p-well NN2: its only tap removed (LVS): caught
- LEF pin IN1 moved off its shape (LEF check): caught
- NWell X4 widened to the right edge (array LVS): caught
- PAD given DIRECTION INPUT, LEF re-committed (LEF attributes): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 3.5 |
| signoff_gds | 3.6 |
| unique | 4.4 |
| flat_schematic | 0.8 |
| array | 4.5 |
| pex | 134.5 |
| sims | 145.9 |
| sims_remeasure | 150.8 |
| lvs | 203.0 |
| drc | 213.1 |
| lvs_array | 230.0 |
| drc_array | 244.8 |
| damages | 358.1 |
| lef | 362.0 |
