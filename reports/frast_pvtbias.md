# frast_pvtbias

frast_pvtbias: the bias of the PVT variation detectors, VREF = VDD / 2.

- Area: 4.63 x 33.50 um = 155.1 um2 (prBoundary).
- Devices (hand-written schematic): MB1 sg13_lv_pmos w=0.15u l=10u ng=1 (D VREF, G VREF, S VDD, B VDD); MB2 sg13_lv_pmos w=0.15u l=10u ng=1 (D VSS, G VSS, S VREF, B VREF)
- DRC (kit run_drc.py --no_density): cell clean, 3-cell mirrored abutment array clean.
- LVS (kit run_lvs.py): match; the 3-cell array against its hand-written netlist (both flat): match.
- LEF (Magic lef write): equals the committed view; pins on their shapes: yes; DIRECTION and USE as the model and schematic say: yes.
- Unique: no kit cell equal in Activ/GatPoly/Metal1 among 130 sg13g2_stdcell and sg13g2_io cells

## Post-layout model-following bench (kpex 2.5D, capacitance only, ngspice, one thread, 27 C)

Vectors from the Verilog model in Icarus, each held 500 steps of 10 ps. Loads: VREF 100 fF.

| supply | corner | vectors simulated (not simulated) | verdict | independent deck (levels and verdicts) |
|---|---|---|---|---|
| 1.2 V | mos_tt | 1 (0) | follows the model | 1 levels, largest difference 0.000 mV, agrees |
| 1.2 V | mos_ss | 1 (0) | follows the model | 1 levels, largest difference 0.000 mV, agrees |

## Damaged copies (each must be caught; a control must pass)

- control: flattened, undamaged copy passes LVS: passes
- control: undamaged array from the flattened copy passes array LVS: passes
- Metal1 spacing below M1.b (DRC): caught
- LEF pin VREF moved off its shape (LEF check): caught
- NWell VREF widened to the right edge (array LVS): caught
- VREF given DIRECTION INPUT, LEF re-committed (LEF attributes): caught

## Stage times

| stage | seconds |
|---|---|
| layout | 1.4 |
| signoff_gds | 1.4 |
| unique | 1.8 |
| array | 2.3 |
| flat_schematic | 1.6 |
| pex | 16.5 |
| drc | 21.7 |
| sims | 28.6 |
| sims_remeasure | 37.1 |
| lvs | 171.9 |
| drc_array | 183.2 |
| lvs_array | 194.7 |
| damages | 355.2 |
| lef | 359.9 |
