# The delay cells' model-following bench: its largest step

Written by `python3 studies/follow_step/study.py`: the four delay cells at both timing corners, the core supply, every step 1 ns long against a largest step of 10 ns (the print step 1 ns in both); the output level at every vector's end.

| cell | corner | vectors | failures (1 ns / 10 ns) | verdicts equal | largest level difference |
|---|---|---|---|---|---|
| frast_ndly | mos_tt | 4 | 0 / 0 | yes | 1.30e-17 V |
| frast_ndly | mos_ss | 4 | 0 / 0 | yes | 4.48e-16 V |
| frast_ndly2 | mos_tt | 4 | 0 / 0 | yes | 2.75e-16 V |
| frast_ndly2 | mos_ss | 4 | 0 / 0 | yes | 1.31e-16 V |
| frast_pdly | mos_tt | 4 | 0 / 0 | yes | 2.61e-16 V |
| frast_pdly | mos_ss | 4 | 0 / 0 | yes | 4.23e-16 V |
| frast_pdly2 | mos_tt | 4 | 0 / 0 | yes | 1.65e-16 V |
| frast_pdly2 | mos_ss | 4 | 0 / 0 | yes | 2.87e-16 V |

CPU of the runs (ngspice): largest step 10 ns / every step 1 ns = 0.12 (a shared machine: the ratio, not the seconds).
