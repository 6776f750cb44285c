# A test input: one row of cell `c` naming the run its figure came from.

| key | target | measured (worst run) | why |
|---|---|---|---|
| `c: stress M1 DS` | <= 1.32 V | 2.00 V (run held/2.4V_mos_ss_27C_PU-PD) | test row |
