# A test input: one row of cell `c`, at 2.00 V against the spec's limit.

| key | target | measured (worst run) | why |
|---|---|---|---|
| `c: stress M1 DS` | <= 1.32 V | 2.00 V (2.4 V, mos_ss, 27 C, PU>PD) | test row |
