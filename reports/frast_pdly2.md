# frast_pdly2

frast_pdly2: P-Delay Cell 2 of the P-PVT variation detector, with C_P2.

- Area: 11.36 x 33.50 um = 380.6 um2 (prBoundary).
- Devices (hand-written schematic): MNR sg13_lv_nmos w=0.15u l=1u ng=1 (D VX, G IN, S VSS, B VSS); MPS1 sg13_lv_pmos w=0.15u l=10u ng=1 (D VX, G IN, S PS1, B VDD); MPS2 sg13_lv_pmos w=0.15u l=10u ng=1 (D PS1, G IN, S PS2, B VDD); MPS3 sg13_lv_pmos w=0.15u l=10u ng=1 (D PS2, G IN, S VDD, B VDD); MNF1 sg13_lv_nmos w=0.15u l=10u ng=1 (D VX, G VDD, S NF1, B VSS); MNF2 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF1, G VDD, S NF2, B VSS); MNF3 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF2, G VDD, S NF3, B VSS); MNF4 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF3, G VDD, S NF4, B VSS); MNF5 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF4, G VDD, S NF5, B VSS); MNF6 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF5, G VDD, S NF6, B VSS); MNF7 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF6, G VDD, S NF7, B VSS); MNF8 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF7, G VDD, S NF8, B VSS); MNF9 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF8, G VDD, S NF9, B VSS); MNF10 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF9, G VDD, S NF10, B VSS); MNF11 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF10, G VDD, S NF11, B VSS); MNF12 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF11, G VDD, S NF12, B VSS); MNF13 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF12, G VDD, S NF13, B VSS); MNF14 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF13, G VDD, S NF14, B VSS); MNF15 sg13_lv_nmos w=0.15u l=10u ng=1 (D NF14, G VDD, S VSS, B VSS); MC1 sg13_lv_nmos w=0.3u l=1u ng=1 (D VM, G VX, S VT, B VSS); MC2 sg13_lv_nmos w=0.3u l=1u ng=1 (D VC, G VP, S VT, B VSS); MC3 sg13_lv_pmos w=0.3u l=1u ng=1 (D VM, G VM, S VDD, B VDD); MC4 sg13_lv_pmos w=0.3u l=1u ng=1 (D VC, G VM, S VDD, B VDD); MCT sg13_lv_nmos w=0.15u l=4u ng=1 (D VT, G VP, S VSS, B VSS); MO1N sg13_lv_nmos w=0.15u l=0.13u ng=1 (D VO1, G VC, S VSS, B VSS); MO1P sg13_lv_pmos w=0.3u l=0.13u ng=1 (D VO1, G VC, S VDD, B VDD); MO2N sg13_lv_nmos w=0.15u l=0.13u ng=1 (D VO2, G VO1, S VSS, B VSS); MO2P sg13_lv_pmos w=0.3u l=0.13u ng=1 (D VO2, G VO1, S VDD, B VDD); MO3N sg13_lv_nmos w=0.3u l=0.13u ng=1 (D OUT, G VO2, S VSS, B VSS); MO3P sg13_lv_pmos w=0.6u l=0.13u ng=1 (D OUT, G VO2, S VDD, B VDD)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 20000 steps of 1000 ps. Loads: OUT 100 fF.

| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |
|---|---|---|---|---|
| 1.2 V | mos_tt | 4 (2) | follows the model | 4 levels, largest difference 0.000 mV, agrees |
| 1.2 V | mos_ss | 4 (2) | follows the model | 4 levels, largest difference 0.000 mV, agrees |

Vectors not simulated (the vector source's SKIP lines), with why:

| supply | inputs (IN VP) | model (OUT) | why |
|---|---|---|---|
| 1.2 V | 1 0 | x | VP falls: frast_pvtbias holds it at VDD / 2 in every state, it never moves (without it OUT is x) |
| 1.2 V | 1 1 | 1 | VP rises: frast_pvtbias holds it at VDD / 2 in every state, it never moves (without it OUT is x) |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- only contact of a VO2 gate finger removed (LVS): caught
- IN and VP swapped (LVS): caught
- inner-node labels VM and VC swapped (LVS names): caught
- inner node VP cut (LVS): caught
- LEF pin OUT moved off its shape (LEF check): caught
- OUT given DIRECTION INPUT, LEF re-committed (LEF attributes): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 17.0 |
| signoff_gds | 17.0 |
| array | 17.0 |
| flat_schematic | 0.0 |
| unique | 17.3 |
| pex | 50.6 |
| sims | 114.1 |
| sims_remeasure | 134.5 |
| lvs | 287.9 |
| lvs_array | 301.8 |
| drc | 331.5 |
| drc_array | 343.9 |
| damages | 359.9 |
| lef | 362.1 |
