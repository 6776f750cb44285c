# The data rate's toggle: its number of bits

Written by `python3 studies/toggle_bits/study.py`: at every data-rate point, the toggle at the committed bit time (found) and 1 ps under it, with TOGGLE_BITS = 8 bits and with 16; each transition's 10-90 % time (a fall's 90-10 %) in ps. 'settled rise' is the first rise (from PAD settled low), 'toggled rise' and 'toggled fall' the slowest of the others.

| VDDIO | corner | paths | bit time (ps) | bits | verdict | settled rise | toggled rise | toggled fall | slowest, 16 less 8 bits |
|---|---|---|---|---|---|---|---|---|---|
| 2.4 V | mos_tt | code | 2404 | 8 | pass | 1190.52 | 1201.98 | 805.18 |  |
| 2.4 V | mos_tt | code | 2404 | 16 | fail | 1190.52 | 1202.01 | 805.20 | +0.024 |
| 2.4 V | mos_tt | code | 2403 | 8 | fail | 1190.52 | 1202.07 | 804.95 |  |
| 2.4 V | mos_tt | code | 2403 | 16 | fail | 1190.52 | 1202.07 | 804.97 | +0.000 |
| 2.4 V | mos_tt | all | 1986.5 | 8 | pass | 980.35 | 993.02 | 689.45 |  |
| 2.4 V | mos_tt | all | 1986.5 | 16 | pass | 980.35 | 993.08 | 689.45 | +0.065 |
| 2.4 V | mos_tt | all | 1985.5 | 8 | fail | 980.35 | 993.04 | 689.58 |  |
| 2.4 V | mos_tt | all | 1985.5 | 16 | fail | 980.35 | 993.09 | 689.58 | +0.052 |
| 2.4 V | mos_ss | code | 2459 | 8 | pass | 1214.50 | 1229.37 | 785.10 |  |
| 2.4 V | mos_ss | code | 2459 | 16 | pass | 1214.50 | 1229.47 | 785.31 | +0.094 |
| 2.4 V | mos_ss | code | 2458 | 8 | fail | 1214.50 | 1229.48 | 785.38 |  |
| 2.4 V | mos_ss | code | 2458 | 16 | fail | 1214.50 | 1229.48 | 785.39 | +0.004 |
| 2.4 V | mos_ss | all | 2459 | 8 | pass | 1214.50 | 1229.37 | 785.10 |  |
| 2.4 V | mos_ss | all | 2459 | 16 | pass | 1214.50 | 1229.47 | 785.31 | +0.094 |
| 2.4 V | mos_ss | all | 2458 | 8 | fail | 1214.50 | 1229.48 | 785.38 |  |
| 2.4 V | mos_ss | all | 2458 | 16 | fail | 1214.50 | 1229.48 | 785.39 | +0.004 |
| 1.2 V | mos_tt | code | 2133 | 8 | pass | 1066.26 | 923.06 | 608.15 |  |
| 1.2 V | mos_tt | code | 2133 | 16 | pass | 1066.26 | 923.67 | 608.15 | +0.000 |
| 1.2 V | mos_tt | code | 2132 | 8 | fail | 1066.26 | 923.89 | 608.24 |  |
| 1.2 V | mos_tt | code | 2132 | 16 | fail | 1066.26 | 923.95 | 608.24 | +0.000 |
| 1.2 V | mos_tt | all | 1779.5 | 8 | pass | 889.56 | 758.45 | 524.49 |  |
| 1.2 V | mos_tt | all | 1779.5 | 16 | pass | 889.56 | 758.45 | 524.49 | +0.000 |
| 1.2 V | mos_tt | all | 1778.5 | 8 | fail | 889.56 | 758.47 | 524.65 |  |
| 1.2 V | mos_tt | all | 1778.5 | 16 | fail | 889.56 | 758.47 | 524.65 | +0.000 |
| 1.2 V | mos_ss | code | 2234.5 | 8 | pass | 1117.08 | 908.49 | 567.73 |  |
| 1.2 V | mos_ss | code | 2234.5 | 16 | pass | 1117.08 | 908.49 | 567.73 | +0.000 |
| 1.2 V | mos_ss | code | 2233.5 | 8 | fail | 1117.08 | 908.25 | 567.83 |  |
| 1.2 V | mos_ss | code | 2233.5 | 16 | fail | 1117.08 | 908.25 | 567.83 | +0.000 |
| 1.2 V | mos_ss | all | 2234.5 | 8 | pass | 1117.08 | 908.49 | 567.73 |  |
| 1.2 V | mos_ss | all | 2234.5 | 16 | pass | 1117.08 | 908.49 | 567.73 | +0.000 |
| 1.2 V | mos_ss | all | 2233.5 | 8 | fail | 1117.08 | 908.25 | 567.83 |  |
| 1.2 V | mos_ss | all | 2233.5 | 16 | fail | 1117.08 | 908.25 | 567.83 | +0.000 |

With 16 bits the slowest transition is within half the bisection's resolution (0.25 ps) of the 8-bit toggle's at every point and bit time: yes, so more bits would move no rate by more than one step of the search (0.5 ps).

Verdicts that differ (the slowest transition within a step's half of half a bit):

- 2.4 V mos_tt code at 2404 ps: the slowest transition 1201.981 ps with 8 bits, 1202.005 ps with 16, half a bit 1202 ps

CPU of the runs (ngspice): 216 s (a shared machine).
