# The driving stage's weighted paths

Written by `python3 -m frast.cells.frast_drvstage.derive` (its docstring gives the derivation). The paths and their codes: 2×VDD output buffer paper, Section II-C (slow corner: three paths, typical: two, a+b, fast: one, a) and Section II-D (the driving stage of Fig. 5). Schematic level: the hand-written frast_drvslice and frast_casbias, the kit's models, each MOS corner of cornerMOSlv.lib.

Strength 1 is the first frast_drvslice's (path a's schematic scaled down); every prediction's load is load.stated + load.pad_own = 5.25 pF.

## Chosen

| path | strength | on in |
|---|---|---|
| a | 15 | every code |
| b | 3 | typical and slow |
| c | 2 | slow |

Total 20 (today's stage: 3); the hold MIMs on GN3 and GP3 x 7 (frast_casbias's devices as they are), today's one to three (see Trackers below). Criterion: the least worst spread of the drive (I_eff x strength on) over the five corners at 27 C, taken over both sides and both VDDIO modes (one slice holds both stacks, so one a:b:c serves both): 1.223. The scale: a+b = 18, the least integer whose typical-code edges at mos_tt, 27 C, 2.4 V are 15% faster than the reference pad.

### The ratio each side asks for

| side | best a:b:c (continuous, a = 1) | its spread | best integers at this a+b | its spread | the chosen a:b:c's spread on this side |
|---|---|---|---|---|---|
| N (pull-down, NS NF) | 1 : 0.05 : 0.17 | 1.092 | 17 : 1 : 3 | 1.107 | 1.195 |
| P (pull-up, PS PF) | 1 : 0.14 : 0.29 | 1.143 | 14 : 4 : 2 | 1.146 | 1.223 |
| both | 1 : 0.07 : 0.27 | 1.210 | 15 : 3 : 2 | 1.223 | 1.223 |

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
| 2.4 V | N | 1.000 | 0.949 | 0.946 | 1.025 | 0.892 | 1.149 | 1.330 |
| 2.4 V | P | 1.000 | 0.885 | 1.082 | 0.949 | 0.988 | 1.223 | 1.631 |
| 1.2 V | N | 1.000 | 0.981 | 0.915 | 1.046 | 0.875 | 1.195 | 1.243 |
| 1.2 V | P | 1.000 | 0.907 | 1.067 | 0.939 | 1.004 | 1.177 | 1.569 |

## Scale

Reference: the kit's sg13g2_IOPadTriOut16mA (typ_1p2V_3p3V_25C Liberty) at 5 pF: rise 1.367 ns, fall 1.281 ns; the schematic's target, 15% faster for the layout's parasitics: 1.162 ns, 1.089 ns.

| fit at | trackers | rise | fall |
|---|---|---|---|
| one path of strength 3 | x 1 | 6.797 ns | 4.167 ns |
| one path of strength 24 | x 8 | 0.869 ns | 0.562 ns |

slew = k0 + k1 / S: rise: k0 0.023 ns, k1 20.32 ns, S >= 17.83; fall: k0 0.048 ns, k1 12.36 ns, S >= 11.87

The chosen paths at mos_tt, 27 C, 2.4 V, typical code (a+b): rise 1.147 ns, fall 0.725 ns. The rise sets the scale: the fall alone would ask a+b >= 11.9, so the N stack, at today's ratio of N to P width in a slice, is stronger than the target needs.

## Predicted edges

The stage (trackers, paths a, b, c) into the load, from its operating point pulled down: a rising edge, a hold, a falling edge; 10-90 % slew and 50 % delay from the inputs' 50 %, ns. code: the point's detector code; all: every path on.

### VDDIO = 2.4 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.307 | 0.831 | 0.884 | 0.770 | 0.978 | 0.632 | 0.704 | 0.649 |
| mos_ss | -40 C | 0100 | 1.341 | 0.965 | 0.947 | 0.898 | 1.206 | 0.733 | 0.872 | 0.754 |
| mos_ff | -40 C | 0101 | 1.023 | 0.723 | 0.699 | 0.656 | 0.766 | 0.550 | 0.559 | 0.552 |
| mos_sf | -40 C | 0101 | 1.153 | 0.895 | 0.806 | 0.795 | 0.863 | 0.678 | 0.648 | 0.663 |
| mos_fs | -40 C | 0110 | 1.090 | 0.774 | 0.762 | 0.747 | 1.090 | 0.591 | 0.763 | 0.635 |
| mos_tt | 27 C | 0000 | 1.147 | 0.725 | 0.804 | 0.721 | 1.031 | 0.657 | 0.741 | 0.679 |
| mos_ss | 27 C | 1010 | 1.280 | 0.766 | 0.924 | 0.796 | 1.280 | 0.766 | 0.924 | 0.796 |
| mos_ff | 27 C | 0101 | 1.073 | 0.759 | 0.734 | 0.685 | 0.802 | 0.578 | 0.588 | 0.578 |
| mos_sf | 27 C | 1001 | 1.212 | 0.705 | 0.848 | 0.692 | 0.907 | 0.705 | 0.681 | 0.692 |
| mos_fs | 27 C | 0110 | 1.153 | 0.809 | 0.806 | 0.784 | 1.153 | 0.619 | 0.807 | 0.667 |
| mos_tt | 125 C | 1000 | 1.180 | 0.736 | 0.838 | 0.735 | 1.061 | 0.736 | 0.773 | 0.735 |
| mos_ss | 125 C | 1010 | 1.319 | 0.855 | 0.964 | 0.865 | 1.319 | 0.855 | 0.964 | 0.865 |
| mos_ff | 125 C | 1001 | 1.103 | 0.658 | 0.763 | 0.628 | 0.825 | 0.657 | 0.615 | 0.628 |
| mos_sf | 125 C | 1000 | 1.039 | 0.788 | 0.768 | 0.750 | 0.934 | 0.788 | 0.712 | 0.750 |
| mos_fs | 125 C | 1010 | 1.187 | 0.700 | 0.841 | 0.725 | 1.187 | 0.700 | 0.841 | 0.725 |

### VDDIO = 1.2 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.216 | 0.598 | 0.766 | 0.565 | 0.932 | 0.457 | 0.630 | 0.490 |
| mos_ss | -40 C | 0100 | 1.427 | 0.665 | 0.947 | 0.650 | 1.302 | 0.509 | 0.883 | 0.564 |
| mos_ff | -40 C | 0101 | 0.908 | 0.542 | 0.572 | 0.484 | 0.692 | 0.413 | 0.473 | 0.419 |
| mos_sf | -40 C | 0101 | 1.058 | 0.632 | 0.684 | 0.569 | 0.808 | 0.479 | 0.568 | 0.489 |
| mos_fs | -40 C | 0110 | 1.024 | 0.565 | 0.678 | 0.557 | 1.024 | 0.436 | 0.680 | 0.488 |
| mos_tt | 27 C | 0000 | 1.004 | 0.534 | 0.657 | 0.541 | 0.908 | 0.484 | 0.613 | 0.515 |
| mos_ss | 27 C | 1010 | 1.135 | 0.540 | 0.775 | 0.598 | 1.135 | 0.540 | 0.775 | 0.598 |
| mos_ff | 27 C | 0101 | 0.938 | 0.583 | 0.589 | 0.510 | 0.712 | 0.445 | 0.488 | 0.441 |
| mos_sf | 27 C | 1001 | 1.065 | 0.511 | 0.686 | 0.515 | 0.809 | 0.508 | 0.569 | 0.514 |
| mos_fs | 27 C | 0110 | 0.998 | 0.604 | 0.658 | 0.589 | 0.998 | 0.466 | 0.659 | 0.515 |
| mos_tt | 125 C | 1000 | 1.037 | 0.564 | 0.684 | 0.559 | 0.937 | 0.563 | 0.639 | 0.559 |
| mos_ss | 125 C | 1010 | 1.149 | 0.623 | 0.792 | 0.650 | 1.149 | 0.623 | 0.792 | 0.650 |
| mos_ff | 125 C | 1001 | 0.970 | 0.529 | 0.614 | 0.484 | 0.735 | 0.527 | 0.509 | 0.484 |
| mos_sf | 125 C | 1000 | 0.924 | 0.591 | 0.633 | 0.561 | 0.835 | 0.590 | 0.593 | 0.561 |
| mos_fs | 125 C | 1010 | 1.033 | 0.546 | 0.688 | 0.560 | 1.033 | 0.546 | 0.688 | 0.560 |

## Spread (max/min of the slew over the corners at 27 C)

| VDDIO | edge | compensated (code) | uncompensated (all on) |
|---|---|---|---|
| 2.4 V | rise | 1.193 | 1.595 |
| 2.4 V | fall | 1.147 | 1.324 |
| 1.2 V | rise | 1.210 | 1.594 |
| 1.2 V | fall | 1.181 | 1.214 |

## Highest data rate

At 27 C with the point's code: each edge's 10-90 % within half a bit, so 1 / (2 x the slower edge's slew) (one bit per half period of the toggle, rate.bits_per_s).

| corner | VDDIO | rate | required |
|---|---|---|---|
| mos_tt | 2.4 V | 436 Mbit/s | 400 Mbit/s |
| mos_tt | 1.2 V | 498 Mbit/s | 400 Mbit/s |
| mos_ss | 2.4 V | 391 Mbit/s | 400 Mbit/s |
| mos_ss | 1.2 V | 440 Mbit/s | 400 Mbit/s |

## IOVDD at mos_tt, 27 C, the point's code

Peak current out of IOVDD and its energy per edge (over the edge's hold, 2000 steps, with the static current at the hold's end).

| VDDIO | edge | peak | energy | static at the end |
|---|---|---|---|---|
| 2.4 V | rise | 10.7 mA | 34.21 pJ | 8.98 uA |
| 2.4 V | fall | 1.5 mA | 0.46 pJ | 13.57 uA |
| 1.2 V | rise | 7.4 mA | 9.03 pJ | 7.04 uA |
| 1.2 V | fall | 1.5 mA | 0.23 pJ | 13.78 uA |

## Trackers

One today's frast_casbias drives GN3 and GP3 into three slices of strength 1; the paths here are 20. Through MN3's and MP3's gate-drain capacitance a PAD edge pulls GN3 and GP3 along; the trackers' hold MIMs (CGN3, CGP3) are what holds them. At mos_tt, 27 C, typical code, the chosen paths with the trackers' devices x d and hold MIMs x m: slews, ns, and GN3, GP3 (min, max) during the edges, V.

| VDDIO | d | m | rise | fall | GN3 | GP3 |
|---|---|---|---|---|---|---|
| 2.4 V | 1 | 1 | 1.481 | 0.843 | 1.014, 2.364 | -0.182, 1.483 |
| 2.4 V | 1 | 7 | 1.147 | 0.725 | 1.198, 2.011 | 0.405, 1.212 |
| 2.4 V | 7 | 7 | 1.203 | 0.757 | 1.178, 2.039 | 0.405, 1.216 |
| 1.2 V | 1 | 1 | 1.517 | 0.634 | 0.992, 1.615 | -0.509, 0.477 |
| 1.2 V | 1 | 7 | 1.004 | 0.534 | 1.161, 1.431 | -0.315, 0.182 |
| 1.2 V | 7 | 7 | 1.004 | 0.568 | 1.149, 1.400 | -0.229, 0.174 |

The trackers' outputs during the edges (min, max), V, at the nominal temperature, the point's code:

| corner | VDDIO | GN3 | GP3 |
|---|---|---|---|
| mos_tt | 2.4 V | 1.198, 2.011 | 0.405, 1.212 |
| mos_ss | 2.4 V | 1.198, 1.959 | 0.456, 1.210 |
| mos_ff | 2.4 V | 1.198, 2.058 | 0.358, 1.215 |
| mos_sf | 2.4 V | 1.198, 1.982 | 0.370, 1.211 |
| mos_fs | 2.4 V | 1.198, 2.038 | 0.442, 1.213 |
| mos_tt | 1.2 V | 1.161, 1.431 | -0.315, 0.182 |
| mos_ss | 1.2 V | 1.166, 1.425 | -0.308, 0.192 |
| mos_ff | 1.2 V | 1.155, 1.428 | -0.309, 0.181 |
| mos_sf | 1.2 V | 1.157, 1.409 | -0.332, 0.190 |
| mos_fs | 1.2 V | 1.164, 1.448 | -0.289, 0.173 |

Runs: 91 ngspice runs, one thread each.
