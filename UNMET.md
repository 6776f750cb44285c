# Not yet built, not yet met

The one list. `.ci/run` prints it on every run; it is empty only when every
deliverable is built and every figure met, and no release is cut while it
holds a row.  Nothing else is skipped, waived or left out.

**Not met.**  A row keyed `<owner>: <figure key>` names a figure the flow
measures: of a cell (a key of its `figures.json`), of an assembly (`pvt: ...`,
the PVT detector's capacitors and codes, `frast/assemblies/pvt/assembly.py`)
or of CI's time (`ci: wall on <n> cores`, measured in `reports/ci-cost.md`).
Its target is the spec's limit (stress and forward bias), a cell's own gate
(the stage's `gates()`: its slew at the typical corner with its code within
half a bit of the data rate and within the kit's reference pad's, its
compensated slew spread no larger than the uncompensated, none of it under
the pad slot's rails), or what the assembly says its figure must be; its
measured value is the flow's measurement (within 0.01 V or 1 %; a code
exactly).  One checker (frast/unmet.py) holds every row: a figure
that misses with no row fails CI, and so does a row whose figure is met,
whose key names no measured figure, or whose value or target is not the
measured one.

**Not built.**  A row keyed `build: <deliverable>` names a deliverable of
`deliverables.toml` (a cell, a view, a block, an acceptance figure, a named
fault, the next release) whose evidence is not in the project yet
(frast/deliverables.py): a deliverable not built with no row fails CI, and
so does a row for one that is built, or for none.

## Not met

| key | target | measured (worst run) | why, and what would meet it |
|---|---|---|---|
| `frast_drvstage: forward MFN_T DB` | <= 0.3 V | 0.662 V (2.4 V, mos_ss, -40 C, PU1>Z0) | The tracker's diode MFN (PAD to GN3) sits in an isolated p-well on NR = min(PAD, GN3), made by MRN and MRN2. When the outside driver or the stage pulls PAD down fast from VDDIO, MRN conducts only once PAD is a threshold below GN3, and the well (55.9 um2 of nBuLay, its junction to the ring) cannot follow, so PAD's n+ drain in NR's well forward-biases. The study (studies/drvstage/table.md, c18) met 0.295 V with a 9 um2 isolbox model; drawn, the well is six times larger. A smaller well (MFN, MRN, MRN2 packed tighter, gate contacts on the bars) or a stronger, earlier NR pull-down (a selector gated by PAD's fall) would meet it. |
| `frast_drvstage: forward MRN_T DB` | <= 0.3 V | 0.662 V (2.4 V, mos_ss, -40 C, PU1>Z0) | MRN shares MFN's well and drain (PAD): the same junction as the row above. |
| `frast_drvstage: forward MN3_a DB` | <= 0.3 V | 0.382 V (2.4 V, mos_ss, 125 C, PU1>Z0) | MN3's well is tied to its source NN2. When the stage lets go of a high PAD and the outside driver pulls it to 0 in 100 ps (PU1>Z0, PU>Z0) NN2 discharges through MN3 only once PAD is a threshold below GN3, so PAD's n+ drain forward-biases into NN2's well. A 50 % wider MN3 changed it by 5 mV (tried); the study's 0.282 V assumed a 16 um2 isolbox, drawn 25.8 um2. A well that follows the lower of PAD and NN2 (a selector, the study's c6/c7) made it worse at schematic level; a slower bus edge would meet it. |
| `frast_drvstage: forward MN3_b DB` | <= 0.3 V | 0.382 V (2.4 V, mos_ss, 125 C, PU1>Z0) | Path b's MN3: the same junction as MN3_a's. |
| `frast_drvstage: forward MN3_c DB` | <= 0.3 V | 0.382 V (2.4 V, mos_ss, 125 C, PU1>Z0) | Path c's MN3: the same junction as MN3_a's. |
| `frast_drvstage: forward MLP_T DB` | <= 0.3 V | 0.332 V (1.2 V, mos_ss, -40 C, PD1>PU) | The GP3 leaker MLP sits with MHP in the isolated p-well tied to GP3; its drain is VG2. When PAD rises, GP3 is kicked above VG2 before MHP (gated by PAD) pulls it back, forward-biasing VG2's n+ into GP3's well. The mirror of the rows above; a smaller well or a stronger MHP would meet it. |
| `frast_drvstage: forward MHP_T SB` | <= 0.3 V | 0.332 V (1.2 V, mos_ss, -40 C, PD1>PU) | MHP's source (VG2) in the same GP3 well as MLP's drain: the same junction. |
| `frast_drvstage: forward MFP_T DB` | <= 0.3 V | 0.305 V (1.2 V, mos_ss, 27 C, PD1>Z1) | MFP (the pMOS diode PAD to GP3) sits in the NWell on NRP = max(PAD, GP3); PAD's p+ drain forward-biases into it when PAD rises faster than NRP follows (1.2 V mode). 3 mV over; the mirror of MFN's row. |
| `frast_drvstage: forward MRP_T DB` | <= 0.3 V | 0.305 V (1.2 V, mos_ss, 27 C, PD1>Z1) | MRP shares MFP's NWell and drain (PAD): the same junction. |
| `pvt: C_N1 at cap_bcs` | inside its range | 967.2 fF (range [988.2, 1167.5) fF) | The N detector's C_N1 range (crossing criterion (4'), frast/assemblies/pvt/derivation.md) is 1.18 wide (upper end over lower end); cap_cmim's own corners scale every MIM by 0.90 and 1.10 (cornerCAP.lib), a spread of 1.22, so no single C_N1 sits inside the range at both. At cap_bcs a tt die would read slow, at cap_wcs an sf die typical. The nMOS spread between tt and the slow corners is what it is (1.15x at minimum size, less for the long stacks that keep the MIMs small); the fight stack (skew ratio) widened the range from 1.08 to 1.18, more fight brings VX's stall point up to VN. The P detector's range (1.34) holds at both cap corners. A range that tracks the MIM (a reference current set by a MIM, or a ratio of two delay cells) would meet it. |
| `pvt: C_N1 at cap_wcs` | inside its range | 967.2 fF (range [809.4, 956.2) fF) | The same range as the row above, at the other cap corner. |
| `pvt: C_N2 at cap_bcs` | inside its range | 74.6 fF (range [105.3, 272.8) fF) | C_N2's range follows C_N1 (VNS's pulse, (5)): with C_N1 10 % small a tt die's VNS pulse is long enough for N-Delay Cell 2 to cross. Met with C_N1's row. |
| `pvt: C_N2 at cap_wcs` | inside its range | 74.6 fF (range [-88.8, 48.4) fF) | The mirror of the row above: with C_N1 10 % large a fast die's VNS pulse is too short for N-Delay Cell 2. Met with C_N1's row. |
| `pvt: shuffled netlists mos_ff -40 C clock low` | the same figures as the canonical order | ngspice stopped at 20.03 us of 40 us (Timestep too small) | The detector bench on the cells' netlists with their elements shuffled (seed 1) stops where the canonical order runs to the end: a Newton attempt at a delay cell's output edge fails and every retry fails too, down to 1e-21 s (studies/detector_step/table.md; 2 of 5 orders at this point). Inferred, not seen inside ngspice: the PSP (OSDI) devices linearise each retry at the failed attempt's last iterate, not at the last accepted point as ngspice's own models do, so one bad attempt spoils every retry. No solver option tried removes it (cshunt, KLU, trtol, pivrel, itl4, reltol, trap each move it to another order or point). The canonical order (pex.canonical) keeps every run reproducible; a retry that restarts from the last accepted point (an ngspice change) or a detector whose edges do not regenerate within one step would meet it. |
| `ci: wall on 2 cores` | <= 60 min | 77.9 min (clean clone, `taskset -c 0-1`; the tests 77.3 min) | The pool keeps both cores busy (1.99 of 2 on average): the run is its CPU, 9205 s, of which the detector bench (20 runs of about 200 CPU s at its 1 ns step, which its codes need: studies/detector_step/) and the stage's 900 held-state runs (about 3 CPU s at 10 ps, which its peaks need: studies/held_step/) are two thirds. This shared machine runs the same work at different speeds: the same 1956 tool runs took 10796 CPU s in one all-core run and 6709 in the next (reports/ci-cost.md); at the faster rate the 2-core run would be about 57 min, too close to call. Met for sure by a faster simulation of the same circuits: fewer devices per run (the kit's four flip-flops are 58 % of a detector run), or an ngspice whose OSDI devices cost less per step. |

## Not built

| key | target | measured | what |
|---|---|---|---|
| `build: frast_vg2det` | built | not built | cell: the Vg2 VDDIO detector: Vg2 at 0 for VDDIO = VDD and at VDD for VDDIO = 2 x VDD (2×VDD output buffer paper, Section II-D, 2), Fig. 6) |
| `build: frast_vg1ls` | built | not built | cell: the Vg1 level-shift generator: the pull-up gate Vg1 between VDDIO - VDD and VDDIO (2×VDD output buffer paper, Section II-D, 3), Fig. 7) |
| `build: frast_pdrv_oe` | built | not built | cell: the tri-state predriver: Ncode, Pcode, data and output enable to the six paths' IN1/IN4, break before make (2×VDD output buffer paper, Section II-D, Fig. 5) |
| `build: frast_leakred` | built | not built | cell: the leakage-reduction circuit: VPL and VNL from VPAD through a Schmitt trigger, safe at VDDIO = 2 x VDD (2×VDD output buffer paper, Section II-B, Fig. 3) |
| `build: frast_codelogic` | built | not built | block: the code logic: Table II reconstructed (NS NF PS PF VNL VPL En RstPVT RstL to Ncode[3:1], Pcode[3:1]; 2×VDD output buffer paper, Section II-C) in Verilog, Yosys on sg13g2_stdcell, OpenROAD inside the pad footprint, DRC and LVS |
| `build: frast_mux2` | built | not built | cell: frast_mux2: a row cell (3.78 um rows, 0.48 um sites) with an asymmetric select, drawn beside the kit's sg13g2_stdcell |
| `build: frast_mux2 Liberty` | built | not built | view: frast_mux2's Liberty at three corners (typical, slow, fast), from a characteriser of the project's, each entry re-measured by a plain ngspice .meas deck |
| `build: frast_rowblock` | built | not built | block: a routed OpenROAD block using every row cell, timed by OpenSTA with the project's Liberty and the kit's, DRC and LVS clean |
| `build: frast_txpad` | built | not built | cell: frast_txpad: height and pitch read from the sg13g2_io LEF, power on the ring's rails, its LEF as a block |
| `build: frast_txpad Liberty` | built | not built | view: frast_txpad's Liberty at three corners (core pins to PAD), for the ring's timing |
| `build: frast_ring` | built | not built | block: a ring segment of sg13g2_io cells with two frast_txpad, DRC and LVS clean |
| `build: datasheet` | built | not built | view: frast_txpad's datasheet: swing, slew, delay, supply current and maximum rate at VDDIO 1.2 V and 2.4 V, at the stated load |
| `build: acceptance: data rate` | built | not built | acceptance: frast_txpad's data rate at the typical and the slow corner, with and without compensation |
| `build: acceptance: slew spread` | built | not built | acceptance: frast_txpad's slew spread over the corners, compensated smaller than uncompensated |
| `build: acceptance: leakage reduction` | built | not built | acceptance: the dynamic leakage with the leakage reduction against without it (2×VDD output buffer paper, Section II-B, Fig. 4) |
| `build: fault: mux select and data swapped` | built | not built | fault: frast_mux2 with its select and a data input swapped: LVS must catch it |
| `build: fault: Vg2 contact removed` | built | not built | fault: the Vg2 node's only contact removed in frast_vg2det: LVS must catch it |
| `build: frast_rxschmitt` | built | not built | next release: a Schmitt-trigger receiver for the pad (VDDIO 1.2 V or 2.4 V at 1.2 V devices) |
| `build: frast_biopad` | built | not built | next release: a bidirectional pad: frast_txpad with the receiver |
| `build: frast_txpad33` | built | not built | next release: a 3.3 V variant of frast_txpad with sg13_hv devices |
