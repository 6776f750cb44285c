# A test input: a row whose target is not the spec's limit.

| key | target | measured (worst run) | why |
|---|---|---|---|
| `c: stress M1 DS` | <= 1.33 V | 2.00 V (2.4 V, mos_ss, 27 C, PU>PD) | test row |
