# frast_ndly

frast_ndly: N-Delay Cell 1 of the N-PVT variation detector, with C_N1.

- Area: 26.85 x 33.50 um = 899.5 um2 (prBoundary).
- Devices (hand-written schematic): MPR sg13_lv_pmos w=0.15u l=1u ng=1 (D VX, G IN, S VDD, B VDD); MNS1 sg13_lv_nmos w=0.15u l=10u ng=1 (D VX, G IN, S NS1, B VSS); MNS2 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS1, G IN, S NS2, B VSS); MNS3 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS2, G IN, S NS3, B VSS); MNS4 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS3, G IN, S NS4, B VSS); MNS5 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS4, G IN, S NS5, B VSS); MNS6 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS5, G IN, S NS6, B VSS); MNS7 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS6, G IN, S NS7, B VSS); MNS8 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS7, G IN, S NS8, B VSS); MNS9 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS8, G IN, S NS9, B VSS); MNS10 sg13_lv_nmos w=0.15u l=10u ng=1 (D NS9, G IN, S VSS, B VSS); MPF1 sg13_lv_pmos w=0.15u l=10u ng=1 (D VX, G VSS, S PF1, B VDD); MPF2 sg13_lv_pmos w=0.15u l=10u ng=1 (D PF1, G VSS, S PF2, B VDD); MPF3 sg13_lv_pmos w=0.15u l=10u ng=1 (D PF2, G VSS, S PF3, B VDD); MPF4 sg13_lv_pmos w=0.15u l=10u ng=1 (D PF3, G VSS, S VDD, B VDD); MC1 sg13_lv_nmos w=0.3u l=1u ng=1 (D VM, G VX, S VT, B VSS); MC2 sg13_lv_nmos w=0.3u l=1u ng=1 (D VC, G VN, S VT, B VSS); MC3 sg13_lv_pmos w=0.3u l=1u ng=1 (D VM, G VM, S VDD, B VDD); MC4 sg13_lv_pmos w=0.3u l=1u ng=1 (D VC, G VM, S VDD, B VDD); MCT sg13_lv_nmos w=0.15u l=4u ng=1 (D VT, G VN, S VSS, B VSS); MO1N sg13_lv_nmos w=0.15u l=0.13u ng=1 (D VO1, G VC, S VSS, B VSS); MO1P sg13_lv_pmos w=0.3u l=0.13u ng=1 (D VO1, G VC, S VDD, B VDD); MO2N sg13_lv_nmos w=0.15u l=0.13u ng=1 (D VO2, G VO1, S VSS, B VSS); MO2P sg13_lv_pmos w=0.3u l=0.13u ng=1 (D VO2, G VO1, S VDD, B VDD); MO3N sg13_lv_nmos w=0.3u l=0.13u ng=1 (D OUT, G VO2, S VSS, B VSS); MO3P sg13_lv_pmos w=0.6u l=0.13u ng=1 (D OUT, G VO2, S VDD, B VDD)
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

| supply | inputs (IN VN) | model (OUT) | why |
|---|---|---|---|
| 1.2 V | 0 0 | x | VN falls: frast_pvtbias holds it at VDD / 2 in every state, it never moves (without it OUT is x) |
| 1.2 V | 0 1 | 0 | VN rises: frast_pvtbias holds it at VDD / 2 in every state, it never moves (without it OUT is x) |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- only contact of a VO2 gate finger removed (LVS): caught
- IN and VN swapped (LVS): caught
- inner-node labels VM and VC swapped (LVS names): caught
- inner node VN cut (LVS): caught
- LEF pin OUT moved off its shape (LEF check): caught
- OUT given DIRECTION INPUT, LEF re-committed (LEF attributes): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 2.6 |
| unique | 3.5 |
| signoff_gds | 3.5 |
| array | 3.7 |
| flat_schematic | 0.9 |
| pex | 43.7 |
| sims | 60.2 |
| sims_remeasure | 109.1 |
| drc | 188.8 |
| lvs | 206.5 |
| lvs_array | 225.2 |
| drc_array | 240.9 |
| damages | 356.2 |
| lef | 360.8 |
