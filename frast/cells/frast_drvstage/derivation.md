# The driving stage's weighted paths

Written by `python3 -m frast.cells.frast_drvstage.derive` (its docstring gives the derivation). The paths and their codes: 2×VDD output buffer paper, Section II-C (slow corner: three paths, typical: two, a+b, fast: one, a) and Section II-D (the driving stage of Fig. 5). Schematic level: the hand-written frast_drvslice and frast_casbias, the kit's models, each MOS corner of cornerMOSlv.lib.

Strength 1 is the first frast_drvslice's (path a's schematic scaled down); every prediction's load is load.stated + load.pad_own = 5.25 pF.

## Chosen

| path | strength | on in |
|---|---|---|
| a | 17 | every code |
| b | 2 | typical and slow |
| c | 4 | slow |

Total 23 (today's stage: 3); the hold MIMs on GN3 and GP3 x 8 (from 4 frast_casbias and the stage's own MIMs), today's one to three (see Trackers below). Criterion: the least worst spread of the drive (I_eff x strength on) over the five corners at 27 C, taken over both sides and both VDDIO modes (one slice holds both stacks, so one a:b:c serves both): 1.213. The scale: a+b = 19, the least integer whose typical-code edges at mos_tt, 27 C, 2.4 V are 15% faster than the reference pad.

### The ratio each side asks for

| side | best a:b:c (continuous, a = 1) | its spread | best integers at this a+b | its spread | the chosen a:b:c's spread on this side |
|---|---|---|---|---|---|
| N (pull-down, NS NF) | 1 : 0.05 : 0.17 | 1.092 | 18 : 1 : 3 | 1.096 | 1.213 |
| P (pull-up, PS PF) | 1 : 0.14 : 0.29 | 1.143 | 16 : 3 : 4 | 1.153 | 1.205 |
| both | 1 : 0.07 : 0.27 | 1.210 | 17 : 2 : 4 | 1.213 | 1.213 |

The N side alone wants 1 : 0.05 : 0.17, the P side 1 : 0.14 : 0.29: the sides want different ratios. The shared paths cost each side its spread above (last column against the fifth column's own best); a path of a strength per side (drawn as two widths in one slice) would give each side its own row.

## Codes (NS NF PS PF)

As the PVT detectors read them at each point (their report, "The PVT variation detectors", its re-measured codes), not Table I's: the N side's paths follow NS/NF, the P side's PS/PF.

| corner | -40 C | 27 C | 125 C |
|---|---|---|---|
| mos_tt | 0101 (N a, P a) | 0000 (N a+b, P a+b) | 1000 (N a+b+c, P a+b) |
| mos_ss | 0100 (N a, P a+b) | 1010 (N a+b+c, P a+b+c) | 1010 (N a+b+c, P a+b+c) |
| mos_ff | 0101 (N a, P a) | 0101 (N a, P a) | 1001 (N a+b+c, P a) |
| mos_sf | 0101 (N a, P a) | 1001 (N a+b+c, P a) | 1000 (N a+b+c, P a+b) |
| mos_fs | 0110 (N a, P a+b+c) | 0110 (N a, P a+b+c) | 1010 (N a+b+c, P a+b+c) |

## Unit currents

One slice (strength 1) with the trackers, its inputs at their levels with one side on, PAD held by a source swept over 10-90 % of VDDIO: I_eff, the harmonic mean over the sweep (a linear load crosses 10-90 % in C dV / I_eff), and in brackets the current at VDDIO/2; mA.

### VDDIO = 2.4 V

| corner | pull-down -40 C | pull-down 27 C | pull-down 125 C | pull-up -40 C | pull-up 27 C | pull-up 125 C |
|---|---|---|---|---|---|---|
| mos_tt | 0.771 (0.695) | 0.757 (0.745) | 0.681 (0.680) | 0.479 (0.452) | 0.462 (0.468) | 0.455 (0.468) |
| mos_ss | 0.648 (0.531) | 0.647 (0.626) | 0.584 (0.578) | 0.374 (0.320) | 0.368 (0.363) | 0.362 (0.368) |
| mos_ff | 0.892 (0.857) | 0.860 (0.858) | 0.763 (0.773) | 0.623 (0.625) | 0.600 (0.616) | 0.592 (0.614) |
| mos_sf | 0.715 (0.673) | 0.698 (0.689) | 0.629 (0.628) | 0.544 (0.531) | 0.526 (0.536) | 0.518 (0.535) |
| mos_fs | 0.827 (0.763) | 0.810 (0.801) | 0.723 (0.727) | 0.429 (0.402) | 0.411 (0.417) | 0.404 (0.415) |

### VDDIO = 1.2 V

| corner | pull-down -40 C | pull-down 27 C | pull-down 125 C | pull-up -40 C | pull-up 27 C | pull-up 125 C |
|---|---|---|---|---|---|---|
| mos_tt | 0.617 (0.725) | 0.590 (0.705) | 0.516 (0.630) | 0.365 (0.452) | 0.345 (0.431) | 0.331 (0.421) |
| mos_ss | 0.544 (0.626) | 0.521 (0.606) | 0.458 (0.545) | 0.296 (0.363) | 0.281 (0.344) | 0.270 (0.338) |
| mos_ff | 0.687 (0.831) | 0.648 (0.796) | 0.559 (0.700) | 0.465 (0.582) | 0.441 (0.558) | 0.424 (0.544) |
| mos_sf | 0.581 (0.674) | 0.555 (0.654) | 0.487 (0.587) | 0.409 (0.513) | 0.388 (0.489) | 0.373 (0.477) |
| mos_fs | 0.650 (0.779) | 0.620 (0.752) | 0.538 (0.666) | 0.331 (0.405) | 0.311 (0.386) | 0.299 (0.377) |

Drive at 27 C relative to mos_tt (I_eff x strength on, the point's code; uncompensated: I_eff alone):

| VDDIO | side | mos_tt | mos_ss | mos_ff | mos_sf | mos_fs | spread | uncompensated spread |
|---|---|---|---|---|---|---|---|---|
| 2.4 V | N | 1.000 | 1.034 | 1.016 | 1.116 | 0.957 | 1.166 | 1.330 |
| 2.4 V | P | 1.000 | 0.964 | 1.162 | 1.019 | 1.076 | 1.205 | 1.631 |
| 1.2 V | N | 1.000 | 1.069 | 0.982 | 1.139 | 0.940 | 1.213 | 1.243 |
| 1.2 V | P | 1.000 | 0.988 | 1.146 | 1.008 | 1.094 | 1.160 | 1.569 |

## Scale

Reference: the kit's sg13g2_IOPadTriOut16mA (typ_1p2V_3p3V_25C Liberty) at 5 pF: rise 1.367 ns, fall 1.281 ns; the schematic's target, 15% faster for the layout's parasitics: 1.162 ns, 1.089 ns.

| fit at | trackers | rise | fall |
|---|---|---|---|
| one path of strength 3 | x 1 | 7.003 ns | 4.336 ns |
| one path of strength 24 | x 8 | 0.889 ns | 0.572 ns |

slew = k0 + k1 / S: rise: k0 0.016 ns, k1 20.96 ns, S >= 18.28; fall: k0 0.034 ns, k1 12.91 ns, S >= 12.23

The chosen paths at mos_tt, 27 C, 2.4 V, typical code (a+b): rise 1.125 ns, fall 0.709 ns. The rise sets the scale: the fall alone would ask a+b >= 12.2, so the N stack, at today's ratio of N to P width in a slice, is stronger than the target needs.

## Predicted edges

The stage (trackers, paths a, b, c) into the load, from its operating point pulled down: a rising edge, a hold, a falling edge; 10-90 % slew and 50 % delay from the inputs' 50 %, ns. code: the point's detector code; all: every path on.

### VDDIO = 2.4 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.192 | 0.758 | 0.814 | 0.724 | 0.876 | 0.569 | 0.643 | 0.609 |
| mos_ss | -40 C | 0100 | 1.310 | 0.878 | 0.923 | 0.842 | 1.079 | 0.658 | 0.797 | 0.706 |
| mos_ff | -40 C | 0101 | 0.935 | 0.663 | 0.645 | 0.617 | 0.687 | 0.497 | 0.513 | 0.519 |
| mos_sf | -40 C | 0101 | 1.049 | 0.818 | 0.745 | 0.745 | 0.772 | 0.611 | 0.595 | 0.619 |
| mos_fs | -40 C | 0110 | 0.979 | 0.706 | 0.695 | 0.705 | 0.979 | 0.533 | 0.696 | 0.598 |
| mos_tt | 27 C | 0000 | 1.125 | 0.709 | 0.785 | 0.709 | 0.925 | 0.593 | 0.679 | 0.638 |
| mos_ss | 27 C | 1010 | 1.147 | 0.689 | 0.844 | 0.747 | 1.147 | 0.689 | 0.844 | 0.747 |
| mos_ff | 27 C | 0101 | 0.983 | 0.697 | 0.677 | 0.645 | 0.722 | 0.523 | 0.540 | 0.543 |
| mos_sf | 27 C | 1001 | 1.105 | 0.636 | 0.784 | 0.647 | 0.813 | 0.636 | 0.626 | 0.648 |
| mos_fs | 27 C | 0110 | 1.037 | 0.739 | 0.735 | 0.740 | 1.037 | 0.559 | 0.736 | 0.629 |
| mos_tt | 125 C | 1000 | 1.162 | 0.666 | 0.819 | 0.690 | 0.955 | 0.666 | 0.710 | 0.690 |
| mos_ss | 125 C | 1010 | 1.184 | 0.771 | 0.883 | 0.811 | 1.184 | 0.771 | 0.883 | 0.811 |
| mos_ff | 125 C | 1001 | 1.015 | 0.597 | 0.707 | 0.589 | 0.745 | 0.597 | 0.567 | 0.590 |
| mos_sf | 125 C | 1000 | 1.019 | 0.713 | 0.752 | 0.701 | 0.839 | 0.713 | 0.657 | 0.702 |
| mos_fs | 125 C | 1010 | 1.071 | 0.633 | 0.770 | 0.683 | 1.071 | 0.633 | 0.770 | 0.683 |

### VDDIO = 1.2 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.041 | 0.559 | 0.683 | 0.543 | 0.785 | 0.422 | 0.558 | 0.470 |
| mos_ss | -40 C | 0100 | 1.261 | 0.620 | 0.873 | 0.623 | 1.064 | 0.469 | 0.769 | 0.539 |
| mos_ff | -40 C | 0101 | 0.801 | 0.509 | 0.526 | 0.467 | 0.601 | 0.383 | 0.432 | 0.402 |
| mos_sf | -40 C | 0101 | 0.922 | 0.591 | 0.621 | 0.547 | 0.694 | 0.443 | 0.513 | 0.468 |
| mos_fs | -40 C | 0110 | 0.842 | 0.526 | 0.584 | 0.536 | 0.842 | 0.402 | 0.585 | 0.468 |
| mos_tt | 27 C | 0000 | 0.958 | 0.535 | 0.641 | 0.541 | 0.799 | 0.448 | 0.567 | 0.495 |
| mos_ss | 27 C | 1010 | 0.985 | 0.497 | 0.706 | 0.573 | 0.985 | 0.497 | 0.706 | 0.573 |
| mos_ff | 27 C | 0101 | 0.839 | 0.548 | 0.550 | 0.493 | 0.628 | 0.413 | 0.453 | 0.424 |
| mos_sf | 27 C | 1001 | 0.953 | 0.474 | 0.641 | 0.494 | 0.715 | 0.470 | 0.529 | 0.493 |
| mos_fs | 27 C | 0110 | 0.877 | 0.563 | 0.607 | 0.567 | 0.876 | 0.431 | 0.608 | 0.496 |
| mos_tt | 125 C | 1000 | 0.993 | 0.524 | 0.669 | 0.538 | 0.827 | 0.522 | 0.592 | 0.538 |
| mos_ss | 125 C | 1010 | 1.013 | 0.576 | 0.734 | 0.623 | 1.013 | 0.576 | 0.734 | 0.623 |
| mos_ff | 125 C | 1001 | 0.869 | 0.492 | 0.574 | 0.467 | 0.650 | 0.489 | 0.473 | 0.466 |
| mos_sf | 125 C | 1000 | 0.888 | 0.549 | 0.621 | 0.539 | 0.740 | 0.547 | 0.553 | 0.539 |
| mos_fs | 125 C | 1010 | 0.908 | 0.505 | 0.636 | 0.539 | 0.908 | 0.505 | 0.636 | 0.539 |

## Spread (max/min of the slew over the corners at 27 C)

| VDDIO | edge | compensated (code) | uncompensated (all on) |
|---|---|---|---|
| 2.4 V | rise | 1.166 | 1.589 |
| 2.4 V | fall | 1.161 | 1.316 |
| 1.2 V | rise | 1.174 | 1.567 |
| 1.2 V | fall | 1.188 | 1.205 |

## Highest data rate

At 27 C with the point's code: each edge's 10-90 % within half a bit, so 1 / (2 x the slower edge's slew) (one bit per half period of the toggle, rate.bits_per_s).

| corner | VDDIO | rate | required |
|---|---|---|---|
| mos_tt | 2.4 V | 445 Mbit/s | 400 Mbit/s |
| mos_tt | 1.2 V | 522 Mbit/s | 400 Mbit/s |
| mos_ss | 2.4 V | 436 Mbit/s | 400 Mbit/s |
| mos_ss | 1.2 V | 508 Mbit/s | 400 Mbit/s |

## IOVDD at mos_tt, 27 C, the point's code

Peak current out of IOVDD and its energy per edge (over the edge's hold, 1200 steps, with the static current at the hold's end).

| VDDIO | edge | peak | energy | static at the end |
|---|---|---|---|---|
| 2.4 V | rise | 11.3 mA | 34.97 pJ | 10.34 uA |
| 2.4 V | fall | 1.6 mA | 0.46 pJ | 15.34 uA |
| 1.2 V | rise | 7.9 mA | 9.27 pJ | 6.19 uA |
| 1.2 V | fall | 1.6 mA | 0.23 pJ | 15.43 uA |

## Trackers

One today's frast_casbias drives GN3 and GP3 into three slices of strength 1; the paths here are 23. Through MN3's and MP3's gate-drain capacitance a PAD edge pulls GN3 and GP3 along; the trackers' hold MIMs (CGN3, CGP3) are what holds them. At mos_tt, 27 C, typical code, the chosen paths with the trackers' devices x d and hold MIMs x m: slews, ns, and GN3, GP3 (min, max) during the edges, V.

| VDDIO | d | m | rise | fall | GN3 | GP3 |
|---|---|---|---|---|---|---|
| 2.4 V | 1 | 1 | 1.478 | 0.774 | 1.019, 2.446 | -0.280, 1.520 |
| 2.4 V | 4 | 8 | 1.125 | 0.709 | 1.190, 2.028 | 0.405, 1.217 |
| 2.4 V | 8 | 8 | 1.154 | 0.728 | 1.177, 2.036 | 0.405, 1.216 |
| 1.2 V | 1 | 1 | 1.493 | 0.607 | 0.982, 1.634 | -0.532, 0.482 |
| 1.2 V | 4 | 8 | 0.958 | 0.535 | 1.151, 1.403 | -0.255, 0.166 |
| 1.2 V | 8 | 8 | 0.970 | 0.550 | 1.149, 1.403 | -0.232, 0.169 |

The trackers' outputs during the edges (min, max), V, at the nominal temperature, the point's code:

| corner | VDDIO | GN3 | GP3 |
|---|---|---|---|
| mos_tt | 2.4 V | 1.190, 2.028 | 0.405, 1.217 |
| mos_ss | 2.4 V | 1.195, 1.978 | 0.455, 1.215 |
| mos_ff | 2.4 V | 1.185, 2.071 | 0.359, 1.220 |
| mos_sf | 2.4 V | 1.189, 1.998 | 0.370, 1.217 |
| mos_fs | 2.4 V | 1.191, 2.056 | 0.442, 1.217 |
| mos_tt | 1.2 V | 1.151, 1.403 | -0.255, 0.166 |
| mos_ss | 1.2 V | 1.154, 1.412 | -0.259, 0.179 |
| mos_ff | 1.2 V | 1.149, 1.394 | -0.245, 0.164 |
| mos_sf | 1.2 V | 1.148, 1.380 | -0.282, 0.174 |
| mos_fs | 1.2 V | 1.154, 1.431 | -0.227, 0.169 |

Runs: 91 ngspice runs, one thread each.
