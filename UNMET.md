# Figures not yet met

The one list. `.ci/run` prints it on every run; no release is cut while it
holds a row. A row's key (first column) is what the checks look for: a figure
that misses with no row fails CI, and so does a row whose figure is met.

| key | target | measured (worst run) | why, and what would meet it |
|---|---|---|---|
| `frast_drvslice: stress MN2 DB` | <= 1.32 V | 2.41 V (VDDIO 2.4 V) | MN2's drain is PAD and its bulk the p-substrate (IOVSS): at 2 x VDD the junction holds VDDIO. The issue foresaw it. Meeting it needs MN2 in an isolated p-well tied to NN. |
| `frast_drvslice: stress MN2 DS` | <= 1.32 V | 2.18 V (VDDIO 2.4 V, transient) | On a falling edge MN2 conducts only once NN < V09 - Vtn, while PAD is still at VDDIO, so a two-high stack with its cascode gate at VDD sees about VDDIO - VDD + Vtn across D-S (the paper's stage, Section II-D, does the same). At 1.2 V, coupling onto the floating NN gives 1.46 V. Meeting it needs another stacked device or a dynamic cascode bias. The issue's text makes D-S a hard fail. This is a row because no sizing of this topology can meet it: see the note of issue 2. |
| `frast_drvslice: stress MP2 DB` | <= 1.32 V | 2.12 V (VDDIO 2.4 V, transient) | MP2's NWell is tied to NP. On a rising edge NP reaches VDDIO before PAD leaves 0 V, and in hold NP rests near VG2 + abs(Vtp). This is the same mechanism as MP2 D-S. |
| `frast_drvslice: stress MP2 DS` | <= 1.32 V | 2.12 V (VDDIO 2.4 V, transient) | MP2 conducts only once NP > VG2 + abs(Vtp), so on a rising edge D-S reaches about VDDIO - VDD + abs(Vtp). It is the mirror of MN2 DS. |
