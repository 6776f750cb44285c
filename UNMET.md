# Figures not yet met

The one list. `.ci/run` prints it on every run; no release is cut while it
holds a row. A row's key (first column) names a figure the flow measures (a
key of the cell's `figures.json`); its target is the spec's limit and its
measured value the flow's measurement (within 0.01 V or 1 %). A figure that
misses with no row fails CI, and so does a row whose figure is met, whose key
names no measured figure, or whose value or target is not the measured one.

| key | target | measured (worst run) | why, and what would meet it |
|---|---|---|---|
| `frast_drvstage: forward MFN_B DB` | <= 0.3 V | 0.652 V (2.4 V, mos_ss, -40 C, Z1>Z0) | The tracker's diode MFN (PAD to GN3) sits in an isolated p-well on NR = min(PAD, GN3), made by MRN and MRN2. When the outside driver or the stage pulls PAD down fast from VDDIO, MRN conducts only once PAD is a threshold below GN3, and the well (55.9 um2 of nBuLay, its junction to the ring) cannot follow, so PAD's n+ drain in NR's well forward-biases. The study (studies/drvstage/table.md, c18) met 0.295 V with a 9 um2 isolbox model; drawn, the well is six times larger. A smaller well (MFN, MRN, MRN2 packed tighter, gate contacts on the bars) or a stronger, earlier NR pull-down (a selector gated by PAD's fall) would meet it. |
| `frast_drvstage: forward MRN_B DB` | <= 0.3 V | 0.652 V (2.4 V, mos_ss, -40 C, Z1>Z0) | MRN shares MFN's well and drain (PAD): the same junction as the row above. |
| `frast_drvstage: forward MN3_0 DB` | <= 0.3 V | 0.395 V (2.4 V, mos_ss, 125 C, PU1>Z0) | MN3's well is tied to its source NN2. When the stage lets go of a high PAD and the outside driver pulls it to 0 in 100 ps (PU1>Z0, PU>Z0) NN2 discharges through MN3 only once PAD is a threshold below GN3, so PAD's n+ drain forward-biases into NN2's well. A 50 % wider MN3 changed it by 5 mV (tried); the study's 0.282 V assumed a 16 um2 isolbox, drawn 25.8 um2. A well that follows the lower of PAD and NN2 (a selector, the study's c6/c7) made it worse at schematic level; a slower bus edge would meet it. |
| `frast_drvstage: forward MN3_1 DB` | <= 0.3 V | 0.395 V (2.4 V, mos_ss, 125 C, PU1>Z0) | Slice 1's MN3: the same junction as MN3_0's. |
| `frast_drvstage: forward MN3_2 DB` | <= 0.3 V | 0.395 V (2.4 V, mos_ss, 125 C, PU1>Z0) | Slice 2's MN3: the same junction as MN3_0's. |
| `frast_drvstage: forward MLP_B DB` | <= 0.3 V | 0.332 V (1.2 V, mos_ss, -40 C, PD1>PU) | The GP3 leaker MLP sits with MHP in the isolated p-well tied to GP3; its drain is VG2. When PAD rises, GP3 is kicked above VG2 before MHP (gated by PAD) pulls it back, forward-biasing VG2's n+ into GP3's well. The mirror of the rows above; a smaller well or a stronger MHP would meet it. |
| `frast_drvstage: forward MHP_B SB` | <= 0.3 V | 0.332 V (1.2 V, mos_ss, -40 C, PD1>PU) | MHP's source (VG2) in the same GP3 well as MLP's drain: the same junction. |
| `frast_drvstage: forward MFP_B DB` | <= 0.3 V | 0.303 V (1.2 V, mos_ss, 27 C, PD1>Z1) | MFP (the pMOS diode PAD to GP3) sits in the NWell on NRP = max(PAD, GP3); PAD's p+ drain forward-biases into it when PAD rises faster than NRP follows (1.2 V mode). 3 mV over; the mirror of MFN's row. |
| `frast_drvstage: forward MRP_B DB` | <= 0.3 V | 0.303 V (1.2 V, mos_ss, 27 C, PD1>Z1) | MRP shares MFP's NWell and drain (PAD): the same junction. |
