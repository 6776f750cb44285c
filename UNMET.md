# Not yet built, not yet met

The one list. `.ci/run` prints it on every run; it is empty only when every
deliverable is built and every figure met, and no release is cut while it
holds a row.  Nothing else is skipped, waived or left out.

**Not met.**  A row keyed `<owner>: <figure key>` names a figure the flow
measures: of a cell (a key of its `figures.json`), of an assembly (`pvt: ...`,
the PVT detector's capacitors and codes, `frast/assemblies/pvt/assembly.py`)
or of CI's time (`ci: wall on <n> cores`, measured in `reports/ci-cost.md`).
Its target is the spec's limit (stress and forward bias), a cell's own gate
(the stage's `gates()`: at the typical corner with its code, the data rate
its simulated toggle reaches at least the spec's and its slew within the
kit's reference pad's, its compensated slew spread no larger than the
uncompensated, none of it under the pad slot's rails), or what the assembly says its figure must be; its
measured value is the flow's measurement (within 0.01 V or 1 %; a code
exactly), followed, where the figure names the run it came from, by that
run: `(run <sweep>/<run folder>)`.  One checker (frast/unmet.py) holds every
row: a figure that misses with no row fails CI, and so does a row whose
figure is met, whose key names no measured figure, or whose value, target or
run is not the measured one.

**Not built.**  A row keyed `build: <deliverable>` names a deliverable of
`deliverables.toml` (a cell, a view, a block, an acceptance figure, a named
fault, the next release) whose evidence is not in the project yet
(frast/deliverables.py): a deliverable not built with no row fails CI, and
so does a row for one that is built, or for none.

## Not met

| key | target | measured (worst run) | why, and what would meet it |
|---|---|---|---|
| `frast_drvstage: floorplan outside the slot` | <= 0 um2 | 1431.42 um2 | Placed in the pad slot (centred, from y = 5 um, `slot_place`), the stage is 113.76 um wide against the slot's 80 um: its four frast_casbias (46.1 um, studies/trackers/) and the paths at a, b, c = 17, 2, 4 (67.7 um) side by side. Two rows of cells (the trackers above the paths, the frame's tracks shared through a Metal2 column) or taller paths (S = 4, half the fingers) would fit it; the frame is 42.4 um of the slot's 163 um (y 5 to 168) that the kit's pads use. |
| `frast_drvstage: floorplan under rails` | <= 0 um2 | 2022.31 um2 | The ring's rails cross the slot on Metal3 to TopMetal2 (the kit's sg13g2_io LEF): the stage's Metal3 tracks (frast/frame.py: VDD, V09, GN3, PAD, GP3, VG2, the full width), frast_casbias's Metal4 lanes and the hold MIMs (Metal5, TopMetal1: frast_casbias's and CGN3X/CGP3X) lie under them. Met by the tracks on Metal2 (the slices' vertical Metal2 straps and lanes then stop below and above them) and the MIMs built from the rails' own Metal5 (kit-notes: a rail's Metal5 as the bottom plate), which the pad's floor plan must settle. |
| `frast_drvstage: forward MFN_T1 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_Z1-PD) | The tracker's diode MFN (PAD to GN3) sits in an isolated p-well on NR = min(PAD, GN3), made by MRN and MRN2. When the stage or the outside driver pulls PAD down fast from VDDIO, MRN conducts only once PAD is a threshold below GN3, and the well (55.9 um2 of nBuLay, its junction to the ring) cannot follow, so PAD's n+ drain in NR's well forward-biases. studies/wells/: packing the well (37.5 um2, the smallest the rules draw) gives 0.50 V, MRN and MRN2 x 4 0.35 V; NR coupled to PAD by a 40 fF MIM meets it at schematic level (0.17 V), not yet drawn. |
| `frast_drvstage: forward MRN_T1 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_Z1-PD) | MRN of frast_casbias T1: the same junction (PAD's n+ in NR's well) as MFN_T1's row. |
| `frast_drvstage: forward MFN_T2 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_Z1-PD) | MFN of frast_casbias T2: the same junction (PAD's n+ in NR's well) as MFN_T1's row. |
| `frast_drvstage: forward MRN_T2 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_Z1-PD) | MRN of frast_casbias T2: the same junction (PAD's n+ in NR's well) as MFN_T1's row. |
| `frast_drvstage: forward MFN_T3 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_Z1-PD) | MFN of frast_casbias T3: the same junction (PAD's n+ in NR's well) as MFN_T1's row. |
| `frast_drvstage: forward MRN_T3 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_Z1-PD) | MRN of frast_casbias T3: the same junction (PAD's n+ in NR's well) as MFN_T1's row. |
| `frast_drvstage: forward MFN_T4 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_PU1-PD) | MFN of frast_casbias T4: the same junction (PAD's n+ in NR's well) as MFN_T1's row. |
| `frast_drvstage: forward MRN_T4 DB` | <= 0.3 V | 0.635 V (run held/2.4V_mos_ss_-40C_PU1-PD) | MRN of frast_casbias T4: the same junction (PAD's n+ in NR's well) as MFN_T1's row. |
| `frast_drvstage: forward MLP_T1 DB` | <= 0.3 V | 0.345 V (run held/1.2V_mos_ss_-40C_PD1-PU) | The GP3 leaker MLP sits with MHP in the isolated p-well tied to GP3; its drain is VG2. When PAD rises from outside in the 1.2 V mode, GP3 is kicked above VG2 before MHP (gated by PAD) pulls it back, forward-biasing VG2's n+ into GP3's well. studies/wells/: MHP x 4 gives 0.32 V, GP3's hold MIMs doubled 0.28 V but MP3's gate oxide 1.56 V; not met yet. |
| `frast_drvstage: forward MHP_T1 SB` | <= 0.3 V | 0.345 V (run held/1.2V_mos_ss_-40C_PD1-PU) | MHP's source (VG2) in the same GP3 well as MLP's drain: the same junction as MLP_T1's row. |
| `frast_drvstage: forward MN3_b DB` | <= 0.3 V | 0.304 V (run held/2.4V_mos_sf_125C_Z1-PD1) | MN3's well is tied to its source NN2. When the stage lets go of a high PAD and the outside driver pulls it to 0 (Z1>PD1: path a then pulls), NN2 of the paths left off discharges through MN3 only once PAD is a threshold below GN3, so PAD's n+ drain forward-biases into NN2's well (4 mV over, within the benches' convergence tolerance of 10 mV: studies/step_control/ puts the step control's error at 6 mV at most, so the verdict is the measured value's, not a margin's). studies/wells/: NN2 coupled to PAD by 5 fF a unit of strength gives 0.16 V at schematic level. |
| `frast_drvstage: forward MN3_c DB` | <= 0.3 V | 0.304 V (run held/2.4V_mos_sf_125C_Z1-PD1) | Path c's MN3: the same junction as MN3_b's (4 mV over, within the convergence tolerance as MN3_b's). |
| `frast_drvstage: forward isolbox NN1_a PW-NW` | <= 0.3 V | 0.414 V (run power_up/mos_sf_-40C_VDD_first_10ns) | At power-up with VDD first and VDDIO ramped in 10 ns, the isolated p-wells' NWell rings sit on IOVDD, still near 0, while V09 and GN3 rise with VDD and couple the p-wells (NN1, NN2: MN2's and MN3's sources; NR) up through the big stacks' gates: each p-well forward-biases into its ring until IOVDD catches up. With the 10 us ramp it stays within the limit. The value is where these runs stop (the row `stop power-up VDD first 10ns`): ngspice 45 gives up at the p-well's fc*php charge step, 0.4136 V at -40 C; with the charge continuous the peaks are up to 0.429 V (-40 C), 0.413 V (27 C) and 0.376 V (125 C) (studies/powerup/, a reference, not a sign-off). Met by rings that rise with VDD (a ring on the higher of VDD and IOVDD) or by the pad's power-on sequence holding V09 until VDDIO is up. |
| `frast_drvstage: forward isolbox NN1_b PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NN1_b into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NN1_c PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NN1_c into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NN2_a PW-NW` | <= 0.3 V | 0.414 V (run power_up/mos_fs_-40C_VDD_first_10ns) | The isolated p-well NN2_a into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NN2_b PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NN2_b into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NN2_c PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NN2_c into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NR_T1 PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NR_T1 into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NR_T2 PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NR_T2 into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NR_T3 PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NR_T3 into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: forward isolbox NR_T4 PW-NW` | <= 0.3 V | 0.413 V (run power_up/mos_sf_-40C_VDD_first_10ns) | The isolated p-well NR_T4 into its ring at the same power-up: the same junction as isolbox NN1_a's row. |
| `frast_drvstage: stop power-up VDD first 10ns` | every run to its end | 7.743 ns (run power_up/mos_fs_125C_VDD_first_10ns) | 14 of the 15 corner/temperature runs of the power-up with VDD first and VDDIO ramped in 10 ns stop with ngspice's 'Timestep too small' (7.7 to 14.4 ns of 33 ns, before the VDDIO ramp): an isolated p-well, forward-biased into its ring while IOVDD is still 0 V, reaches the voltage fc*php (0.4136 / 0.3518 / 0.2556 V at -40 / 27 / 125 C) where ngspice 45's level-1 diode steps the kit isolbox's junction-capacitance charge (its sidewall charge above fc*php is written with the bottom junction's grading; studies/powerup/ shows it on the isolbox alone and in the stage). Their stress and forward-bias maxima are those of the waveforms up to there (a lower bound; the independent deck stops at the same time). No step control or solver option tried (21, studies/powerup/) ends all 15 runs; a simulator that writes the sidewall's own charge would, or a pad that keeps the p-wells below their rings at power-up (the forward-bias rows of the isolated p-wells), which also keeps them off the step. |
| `frast_vg1ls: stop power-up VDD first 10ns` | every run to its end | 9.474 ns (run power_up/mos_ss_125C_VDD_first_10ns) | One of the 15 corner/temperature runs of the power-up with VDD first and VDDIO ramped in 10 ns (mos_ss, 125 C) stops with ngspice's 'Timestep too small' at 9.47 ns of 33 ns, on node A1_b (path b's A1 p-well, an isolbox whose ring is on VDD), while VDD and V09 rise and IOVDD is still 0 V: taken to be the kit isolbox's junction-charge step in ngspice 45's level-1 diode that stops the driving stage's runs (its row `frast_drvstage: stop power-up VDD first 10ns`, studies/powerup/), not studied here further. Its stress and forward-bias maxima are those of the waveforms up to there (a lower bound; the worst forward bias of the power-up, 0.293 V at mos_ss -40 C, comes from a run that ends). Met by a simulator that writes the sidewall's own charge, or by p-wells kept below their rings at power-up. |
| `frast_drvstage: stress MP3_a DS` | <= 1.32 V | 1.353 V (run held/2.4V_mos_ss_-40C_5.25pF_Z0-pattern2) | With the data pattern at 400 Mbit/s into the stated load at mos_ss, -40 C (2.4 V), a rising edge of every path one bit after a single PD1 bit (PU1 or PU, PD1, PU: the pattern holds every ordered triple of the drive states, studies/pattern_order/) leaves NP2 (MP3's source) at VDDIO while PAD is still low: MP3's drain and source carry 33 mV past the limit (the held-state edges alone stay within it). studies/trackers/ (with the ten-bit pattern before, which found 1.347 V): the trackers' devices x 7 bring it to 1.323 V; a GP3 that follows PAD faster on the rise (MFP stronger) or MP3 wider (less overdrive for the same current, as the first stage's MP3 was doubled for) would meet it. |
| `frast_drvstage: stress MP3_a DB` | <= 1.32 V | 1.353 V (run held/2.4V_mos_ss_-40C_5.25pF_Z0-pattern2) | MP3's bulk is its source NP2: the same pair as MP3_a D-S. |
| `frast_drvstage: stress MP3_b DS` | <= 1.32 V | 1.331 V (run held/2.4V_mos_ss_-40C_5.25pF_Z0-pattern2) | Path b's MP3 at the same edge of the data pattern (PU, PD1, PU): the same pair as MP3_a's D-S row, 11 mV past the limit (the ten-bit pattern before found 1.321 V). |
| `frast_drvstage: stress MP3_b DB` | <= 1.32 V | 1.331 V (run held/2.4V_mos_ss_-40C_5.25pF_Z0-pattern2) | Path b's MP3's bulk is its source NP2: the same pair as its D-S. |
| `frast_drvstage: stress MP3_c DS` | <= 1.32 V | 1.344 V (run held/2.4V_mos_ss_-40C_5.25pF_Z0-pattern2) | Path c's MP3 at the same edge of the data pattern (PU, PD1, PU): the same pair as MP3_a's D-S row. |
| `frast_drvstage: stress MP3_c DB` | <= 1.32 V | 1.344 V (run held/2.4V_mos_ss_-40C_5.25pF_Z0-pattern2) | Path c's MP3's bulk is its source NP2: the same pair as its D-S. |
| `ci: wall on 2 cores` | <= 40 min | 44.2 min | The clean-clone CI of 2217398 pinned to 2 cores (`taskset -c 0-1`, reports/ci-cost.md): install 35 s, tests 2620 s, 4983 CPU-s; within the mission's hour, 4.2 min past the goal. c84a6e2 took 36.8 min (4280 CPU-s); issue 26 added the data pattern's every-triple runs to the stage's fixed list (its re-measure 101 runs), the toggle runs and four LVS runs a cell (a gate one grid step shorter, a schematic length just past and just inside the LVS tolerance, ports swapped in the array). Where its CPU went (reports/ci-cost.md): the detector's independent re-measure, its five re-simulations with the kit's flip-flops at the 1 ns step they need, 1009 CPU-s; the stage's fixed list re-measured, 373; the damages of every cell, 770, and the stage 20 % narrower (its own extraction and fixed list), 588; the kit's DRC of every cell alone and abutted, 610 (the deck takes 14 s on frast_pvtbias, two devices, run alone); every extraction, 674. Not measured again since: CI of 9bdd355 on 8 cores charged 7768 CPU-s against 6361 at 2217398; at that commit's ratio of 8-core to 2-core CPU (1.28) it would take about 53 min on 2 cores (estimated, not run), within the mission's hour and past the goal. |
| `ci: wall on 8 cores` | <= 12 min | 18.7 min | The clean-clone CI of 9bdd355 on all 8 cores (reports/ci-cost.md): install 34 s, tests 1090 s, 7768 CPU-s (7.15 cores busy on average: the CPU sets the wall). 2217398 took 16.0 min (6361 CPU-s); issue 17 added frast_vg2det (about 420 CPU-s with its damaged copies: its DC sweep's 15 runs, its held state's fixed list) and frast_vg1ls (about 1,340 CPU-s: a 49-device cell's DRC, LVS, extraction, damages, and its narrowed copy's own extraction and fixed list). To meet 12 min the tests must charge about 5,500 CPU-s or less under that load, about 2,300 fewer: see the 2-core row for where the CPU goes. |
| `pvt: C_N1 at cap_bcs` | inside its range | 967.2 fF (range [988.2, 1167.5) fF) | The N detector's C_N1 range (crossing criterion (4'), frast/assemblies/pvt/derivation.md) is 1.18 wide (upper end over lower end); cap_cmim's own corners scale every MIM by 0.90 and 1.10 (cornerCAP.lib), a spread of 1.22, so no single C_N1 sits inside the range at both. At cap_bcs a tt die would read slow, at cap_wcs an sf die typical. The nMOS spread between tt and the slow corners is what it is (1.15x at minimum size, less for the long stacks that keep the MIMs small); the fight stack (skew ratio) widened the range from 1.08 to 1.18, more fight brings VX's stall point up to VN. The P detector's range (1.34) holds at both cap corners. A range that tracks the MIM (a reference current set by a MIM, or a ratio of two delay cells) would meet it. |
| `pvt: C_N1 at cap_wcs` | inside its range | 967.2 fF (range [809.4, 956.2) fF) | The same range as the row above, at the other cap corner. |
| `pvt: C_N2 at cap_bcs` | inside its range | 74.6 fF (range [105.3, 272.8) fF) | C_N2's range follows C_N1 (VNS's pulse, (5)): with C_N1 10 % small a tt die's VNS pulse is long enough for N-Delay Cell 2 to cross. Met with C_N1's row. |
| `pvt: C_N2 at cap_wcs` | inside its range | 74.6 fF (range [-88.8, 48.4) fF) | The mirror of the row above: with C_N1 10 % large a fast die's VNS pulse is too short for N-Delay Cell 2. Met with C_N1's row. |

## Not built

| key | target | measured | what |
|---|---|---|---|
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
| `build: frast_rxschmitt` | built | not built | next release: a Schmitt-trigger receiver for the pad (VDDIO 1.2 V or 2.4 V at 1.2 V devices) |
| `build: frast_biopad` | built | not built | next release: a bidirectional pad: frast_txpad with the receiver |
| `build: frast_txpad33` | built | not built | next release: a 3.3 V variant of frast_txpad with sg13_hv devices |
