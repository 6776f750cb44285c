# Frast

A cell library for the IHP SG13G2 open kit. Its first product is `frast_txpad`, a slew-compensated, mixed-voltage (VDDIO 1.2 V or 2.4 V) tri-state output pad built from 1.2 V core devices (`sg13_lv_nmos`/`sg13_lv_pmos`). The pad ports the 2×VDD buffer in `../shared/reference/000_4694ac11168ebfa7.txt`.

A cell counts only when it is clean in the kit's own DRC and LVS, works after extraction, abuts, and routes. Each cell is one Python file of parameters and drawing (`frast/cells/<cell>.py`). Beside it are its hand-written schematic (`.cdl`), its Verilog model (`.v`), the vector source for its benches (`_vectors.v`) and its committed LEF view (`.lef`).

## On a fresh machine

```sh
make          # build and sign off every cell; report in reports/<cell>.md
make test     # the tests: the same stages, each a test that fails CI on a miss
```

Both commands install what they need first (`make setup`):
- the pip packages in `requirements.txt`;
- klayout-pex 0.6.12 in its own Python 3.12 venv (`.venv-kpex`).

The kit is found at `$PDK_ROOT/ihp-sg13g2`; `PDK_ROOT` defaults to `/opt/pdk`. Without the kit, both commands stop and print `nokit <path>`. CI runs `.ci/run`, which calls `make test`.

## How a cell is made and signed off

Each stage runs in its own folder, `build/<cell>/<stage>/`.

| stage | what | tool |
|---|---|---|
| layout | Python writes Tcl for Magic's sg13g2 device generators (batch). klayout.db reads the devices back from GDS, then places and wires them. | `frast/magic_devgen.py`, `frast/build.py`, `frast/cells/<cell>.py` |
| drc | `run_drc.py --no_density` on the cell, and on 3 slices abutted (every second one mirrored) | `frast/signoff/drc.py` |
| lvs | `run_lvs.py` against the hand-written `.cdl` | `frast/signoff/lvs.py` |
| pex + sims | klayout-pex 2.5D RC. ngspice runs with one thread at mos_tt and mos_ss, at VDDIO 2.4 V and 1.2 V. Vectors come from the Verilog model in Icarus. | `frast/signoff/pex.py`, `frast/signoff/sim.py` |
| stress | the largest \|V\| over each terminal pair of each device | `frast/signoff/sim.py` |
| lef | Magic `lef write`. The result must equal the committed LEF, and every pin must lie on its own net's metal. | `frast/signoff/lef.py` |
| unique | KLayout XOR of Activ/GatPoly/Metal1 against every sg13g2_stdcell and sg13g2_io cell | `frast/signoff/unique.py` |
| damages | Damaged copies of the cell. Each must be caught by the step named. | `frast/damage.py` |

Rule values and layer numbers are read from the kit's own files (`frast/rules.py`, `frast/layers.py`).

Figures not yet met are listed in `UNMET.md`, the one list. CI prints it on every run, and no release is cut while it holds a row.
