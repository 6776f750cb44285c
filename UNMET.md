# Figures not yet met

The one list. `.ci/run` prints it on every run; no release is cut while it
holds a row. A row's key (first column) names a figure the flow measures (a
key of the cell's `figures.json`); its target is the spec's limit and its
measured value the flow's measurement (within 0.01 V or 1 %). A figure that
misses with no row fails CI, and so does a row whose figure is met, whose key
names no measured figure, or whose value or target is not the measured one.

| key | target | measured (worst run) | why, and what would meet it |
|---|---|---|---|
| `frast_drvslice: stress MN2 DB` | <= 1.32 V | 2.414 V (2.4 V, mos_ff, -40 C, PU>PD) | MN2's drain is PAD and its bulk the p-substrate (IOVSS): at 2 x VDD the junction holds VDDIO in every state with PAD high. Meeting it needs MN2 in an isolated p-well tied to NN (issue 6). |
| `frast_drvslice: stress MN2 DS` | <= 1.32 V | 2.195 V (2.4 V, mos_ss, -40 C, PU>PD) | On a falling edge MN2 conducts only once NN < V09 - Vtn, while PAD is still at VDDIO, so a two-high stack with its cascode gate at VDD sees about VDDIO - VDD + Vtn across D-S (the paper's stage, Section II-D, does the same). No sizing of this topology meets it; a third stacked device or a cascode gate that tracks PAD does (issue 6). |
| `frast_drvslice: stress MP2 DB` | <= 1.32 V | 2.130 V (2.4 V, mos_ss, -40 C, PD>PU) | MP2's NWell is tied to NP. On a rising edge NP reaches VDDIO before PAD leaves 0 V. The same mechanism as MP2 D-S (issue 6). |
| `frast_drvslice: stress MP2 DS` | <= 1.32 V | 2.128 V (2.4 V, mos_ss, -40 C, PD>PU) | MP2 conducts only once NP > VG2 + abs(Vtp), so on a rising edge D-S reaches about VDDIO - VDD + abs(Vtp). The mirror of MN2 D-S (issue 6). |
