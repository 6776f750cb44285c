# The driving stage's weighted paths

Written by `python3 -m frast.cells.frast_drvstage.derive` (its docstring gives the derivation). The paths and their codes: 2×VDD output buffer paper, Section II-C (slow corner: three paths, typical: two, a+b, fast: one, a) and Section II-D (the driving stage of Fig. 5). Schematic level: the hand-written frast_drvslice and frast_casbias, the kit's models, each MOS corner of cornerMOSlv.lib.

Strength 1 is one of today's frast_drvslice; every prediction's load is load.stated + load.pad_own = 5.25 pF.

## Chosen

| path | strength | on in |
|---|---|---|
| a | 17 | every code |
| b | 2 | typical and slow |
| c | 4 | slow |

Total 23 (today's stage: 3); the trackers (frast_casbias, its devices and its hold MIMs) x 8, today's one to three (see Trackers below). Criterion: the least worst spread of the drive (I_eff x strength on) over the five corners at 27 C, taken over both sides and both VDDIO modes (one slice holds both stacks, so one a:b:c serves both): 1.207. The scale: a+b = 19, the least integer whose typical-code edges at mos_tt, 27 C, 2.4 V are 15% faster than the reference pad.

### The ratio each side asks for

| side | best a:b:c (continuous, a = 1) | its spread | best integers at this a+b | its spread | the chosen a:b:c's spread on this side |
|---|---|---|---|---|---|
| N (pull-down, NS NF) | 1 : 0.09 : 0.14 | 1.097 | 17 : 2 : 2 | 1.098 | 1.200 |
| P (pull-up, PS PF) | 1 : 0.14 : 0.29 | 1.144 | 16 : 3 : 4 | 1.151 | 1.207 |
| both | 1 : 0.12 : 0.24 | 1.204 | 17 : 2 : 4 | 1.207 | 1.207 |

The N side alone wants 1 : 0.09 : 0.14, the P side 1 : 0.14 : 0.29: the sides want different ratios. The shared paths cost each side its spread above (last column against the fifth column's own best); a path of a strength per side (drawn as two widths in one slice) would give each side its own row.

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
| mos_tt | 0.713 (0.644) | 0.704 (0.692) | 0.636 (0.635) | 0.486 (0.459) | 0.469 (0.476) | 0.463 (0.476) |
| mos_ss | 0.593 (0.487) | 0.596 (0.577) | 0.542 (0.536) | 0.380 (0.324) | 0.374 (0.369) | 0.369 (0.375) |
| mos_ff | 0.835 (0.804) | 0.809 (0.806) | 0.720 (0.728) | 0.633 (0.636) | 0.611 (0.627) | 0.604 (0.627) |
| mos_sf | 0.658 (0.621) | 0.647 (0.637) | 0.586 (0.584) | 0.553 (0.539) | 0.535 (0.545) | 0.528 (0.546) |
| mos_fs | 0.770 (0.711) | 0.758 (0.747) | 0.680 (0.682) | 0.435 (0.408) | 0.417 (0.424) | 0.412 (0.423) |

### VDDIO = 1.2 V

| corner | pull-down -40 C | pull-down 27 C | pull-down 125 C | pull-up -40 C | pull-up 27 C | pull-up 125 C |
|---|---|---|---|---|---|---|
| mos_tt | 0.571 (0.669) | 0.550 (0.654) | 0.484 (0.588) | 0.371 (0.459) | 0.351 (0.438) | 0.337 (0.429) |
| mos_ss | 0.499 (0.571) | 0.481 (0.557) | 0.426 (0.505) | 0.300 (0.368) | 0.286 (0.350) | 0.276 (0.344) |
| mos_ff | 0.645 (0.777) | 0.611 (0.748) | 0.529 (0.661) | 0.474 (0.593) | 0.450 (0.568) | 0.433 (0.555) |
| mos_sf | 0.535 (0.619) | 0.515 (0.604) | 0.455 (0.546) | 0.416 (0.521) | 0.396 (0.498) | 0.380 (0.487) |
| mos_fs | 0.607 (0.723) | 0.581 (0.702) | 0.507 (0.625) | 0.337 (0.411) | 0.317 (0.392) | 0.305 (0.385) |

Drive at 27 C relative to mos_tt (I_eff x strength on, the point's code; uncompensated: I_eff alone):

| VDDIO | side | mos_tt | mos_ss | mos_ff | mos_sf | mos_fs | spread | uncompensated spread |
|---|---|---|---|---|---|---|---|---|
| 2.4 V | N | 1.000 | 1.025 | 1.027 | 1.111 | 0.963 | 1.154 | 1.356 |
| 2.4 V | P | 1.000 | 0.964 | 1.164 | 1.020 | 1.076 | 1.207 | 1.633 |
| 1.2 V | N | 1.000 | 1.059 | 0.994 | 1.134 | 0.945 | 1.200 | 1.270 |
| 1.2 V | P | 1.000 | 0.987 | 1.148 | 1.009 | 1.094 | 1.163 | 1.573 |

## Scale

Reference: the kit's sg13g2_IOPadTriOut16mA (typ_1p2V_3p3V_25C Liberty) at 5 pF: rise 1.367 ns, fall 1.282 ns; the schematic's target, 15% faster for the layout's parasitics: 1.162 ns, 1.090 ns.

| fit at | trackers | rise | fall |
|---|---|---|---|
| one path of strength 3 | x 1 | 6.693 ns | 4.482 ns |
| one path of strength 24 | x 8 | 0.901 ns | 0.632 ns |

slew = k0 + k1 / S: rise: k0 0.074 ns, k1 19.86 ns, S >= 18.24; fall: k0 0.082 ns, k1 13.20 ns, S >= 13.11

The chosen paths at mos_tt, 27 C, 2.4 V, typical code (a+b): rise 1.140 ns, fall 0.786 ns. The rise sets the scale: the fall alone would ask a+b >= 13.1, so the N stack, at today's ratio of N to P width in a slice, is stronger than the target needs.

## Predicted edges

The stage (trackers, paths a, b, c) into the load, from its operating point pulled down: a rising edge, a hold, a falling edge; 10-90 % slew and 50 % delay from the inputs' 50 %, ns. code: the point's detector code; all: every path on.

### VDDIO = 2.4 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.211 | 0.846 | 0.833 | 0.805 | 0.890 | 0.634 | 0.661 | 0.679 |
| mos_ss | -40 C | 0100 | 1.331 | 0.985 | 0.947 | 0.943 | 1.096 | 0.737 | 0.819 | 0.792 |
| mos_ff | -40 C | 0101 | 0.949 | 0.733 | 0.659 | 0.680 | 0.697 | 0.549 | 0.526 | 0.573 |
| mos_sf | -40 C | 0101 | 1.063 | 0.918 | 0.763 | 0.830 | 0.782 | 0.684 | 0.612 | 0.692 |
| mos_fs | -40 C | 0110 | 0.995 | 0.781 | 0.712 | 0.781 | 0.995 | 0.589 | 0.713 | 0.664 |
| mos_tt | 27 C | 0000 | 1.140 | 0.786 | 0.803 | 0.787 | 0.937 | 0.656 | 0.696 | 0.709 |
| mos_ss | 27 C | 1010 | 1.161 | 0.766 | 0.866 | 0.835 | 1.161 | 0.766 | 0.866 | 0.835 |
| mos_ff | 27 C | 0101 | 0.996 | 0.768 | 0.691 | 0.710 | 0.731 | 0.575 | 0.553 | 0.599 |
| mos_sf | 27 C | 1001 | 1.118 | 0.709 | 0.802 | 0.721 | 0.822 | 0.708 | 0.643 | 0.722 |
| mos_fs | 27 C | 0110 | 1.052 | 0.814 | 0.752 | 0.819 | 1.052 | 0.615 | 0.753 | 0.698 |
| mos_tt | 125 C | 1000 | 1.176 | 0.736 | 0.837 | 0.765 | 0.967 | 0.735 | 0.727 | 0.765 |
| mos_ss | 125 C | 1010 | 1.194 | 0.853 | 0.902 | 0.904 | 1.194 | 0.853 | 0.902 | 0.904 |
| mos_ff | 125 C | 1001 | 1.028 | 0.656 | 0.721 | 0.649 | 0.754 | 0.656 | 0.581 | 0.650 |
| mos_sf | 125 C | 1000 | 1.031 | 0.792 | 0.770 | 0.779 | 0.849 | 0.792 | 0.674 | 0.780 |
| mos_fs | 125 C | 1010 | 1.083 | 0.694 | 0.786 | 0.756 | 1.083 | 0.694 | 0.786 | 0.756 |

### VDDIO = 1.2 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.032 | 0.624 | 0.696 | 0.610 | 0.776 | 0.470 | 0.570 | 0.528 |
| mos_ss | -40 C | 0100 | 1.232 | 0.697 | 0.882 | 0.703 | 1.037 | 0.527 | 0.778 | 0.609 |
| mos_ff | -40 C | 0101 | 0.801 | 0.562 | 0.541 | 0.520 | 0.601 | 0.423 | 0.447 | 0.449 |
| mos_sf | -40 C | 0101 | 0.918 | 0.663 | 0.638 | 0.616 | 0.691 | 0.497 | 0.529 | 0.528 |
| mos_fs | -40 C | 0110 | 0.838 | 0.583 | 0.599 | 0.599 | 0.838 | 0.445 | 0.601 | 0.524 |
| mos_tt | 27 C | 0000 | 0.961 | 0.594 | 0.663 | 0.607 | 0.801 | 0.498 | 0.587 | 0.556 |
| mos_ss | 27 C | 1010 | 0.987 | 0.557 | 0.732 | 0.647 | 0.987 | 0.557 | 0.732 | 0.647 |
| mos_ff | 27 C | 0101 | 0.839 | 0.603 | 0.567 | 0.550 | 0.628 | 0.456 | 0.469 | 0.475 |
| mos_sf | 27 C | 1001 | 0.955 | 0.530 | 0.663 | 0.557 | 0.717 | 0.526 | 0.549 | 0.556 |
| mos_fs | 27 C | 0110 | 0.878 | 0.622 | 0.628 | 0.634 | 0.878 | 0.476 | 0.629 | 0.555 |
| mos_tt | 125 C | 1000 | 0.993 | 0.583 | 0.691 | 0.608 | 0.827 | 0.582 | 0.613 | 0.608 |
| mos_ss | 125 C | 1010 | 1.013 | 0.642 | 0.761 | 0.704 | 1.013 | 0.642 | 0.761 | 0.704 |
| mos_ff | 125 C | 1001 | 0.868 | 0.544 | 0.591 | 0.527 | 0.649 | 0.543 | 0.489 | 0.527 |
| mos_sf | 125 C | 1000 | 0.888 | 0.614 | 0.642 | 0.612 | 0.740 | 0.613 | 0.573 | 0.612 |
| mos_fs | 125 C | 1010 | 0.907 | 0.559 | 0.656 | 0.605 | 0.907 | 0.559 | 0.656 | 0.605 |

## Spread (max/min of the slew over the corners at 27 C)

| VDDIO | edge | compensated (code) | uncompensated (all on) |
|---|---|---|---|
| 2.4 V | rise | 1.166 | 1.589 |
| 2.4 V | fall | 1.148 | 1.332 |
| 1.2 V | rise | 1.177 | 1.571 |
| 1.2 V | fall | 1.175 | 1.221 |

## Highest data rate

At 27 C with the point's code: each edge's 10-90 % within half a bit, so 1 / (2 x the slower edge's slew) (one bit per half period of the toggle, rate.bits_per_s).

| corner | VDDIO | rate | required |
|---|---|---|---|
| mos_tt | 2.4 V | 439 Mbit/s | 400 Mbit/s |
| mos_tt | 1.2 V | 521 Mbit/s | 400 Mbit/s |
| mos_ss | 2.4 V | 431 Mbit/s | 400 Mbit/s |
| mos_ss | 1.2 V | 507 Mbit/s | 400 Mbit/s |

## IOVDD at mos_tt, 27 C, the point's code

Peak current out of IOVDD and its energy per edge (over the edge's hold, 2000 steps, with the static current at the hold's end).

| VDDIO | edge | peak | energy | static at the end |
|---|---|---|---|---|
| 2.4 V | rise | 11.5 mA | 35.93 pJ | 14.17 uA |
| 2.4 V | fall | 1.7 mA | 0.53 pJ | -1.48 uA |
| 1.2 V | rise | 8.0 mA | 9.59 pJ | 5.33 uA |
| 1.2 V | fall | 1.7 mA | 0.26 pJ | -1.61 uA |

## Trackers

One today's frast_casbias drives GN3 and GP3 into three slices of strength 1; the paths here are 23. Through MN3's and MP3's gate-drain capacitance a PAD edge pulls GN3 and GP3 along; the trackers' hold MIMs (CGN3, CGP3) are what holds them. At mos_tt, 27 C, typical code, the chosen paths with the trackers' devices x d and hold MIMs x m: slews, ns, and GN3, GP3 (min, max) during the edges, V.

| VDDIO | d | m | rise | fall | GN3 | GP3 |
|---|---|---|---|---|---|---|
| 2.4 V | 1 | 1 | 1.486 | 0.879 | 0.988, 2.479 | -0.273, 1.535 |
| 2.4 V | 1 | 8 | 1.083 | 0.750 | 1.198, 2.006 | 0.405, 1.211 |
| 2.4 V | 8 | 8 | 1.140 | 0.786 | 1.176, 2.039 | 0.405, 1.217 |
| 1.2 V | 1 | 1 | 1.500 | 0.677 | 0.968, 1.641 | -0.525, 0.487 |
| 1.2 V | 1 | 8 | 0.959 | 0.554 | 1.162, 1.449 | -0.327, 0.190 |
| 1.2 V | 8 | 8 | 0.961 | 0.594 | 1.149, 1.409 | -0.232, 0.173 |

The trackers' outputs during the edges (min, max), V, at the nominal temperature, the point's code:

| corner | VDDIO | GN3 | GP3 |
|---|---|---|---|
| mos_tt | 2.4 V | 1.176, 2.039 | 0.405, 1.217 |
| mos_ss | 2.4 V | 1.179, 1.996 | 0.455, 1.215 |
| mos_ff | 2.4 V | 1.175, 2.077 | 0.359, 1.219 |
| mos_sf | 2.4 V | 1.175, 2.008 | 0.370, 1.217 |
| mos_fs | 2.4 V | 1.178, 2.067 | 0.442, 1.217 |
| mos_tt | 1.2 V | 1.149, 1.409 | -0.232, 0.173 |
| mos_ss | 1.2 V | 1.150, 1.425 | -0.242, 0.187 |
| mos_ff | 1.2 V | 1.147, 1.393 | -0.218, 0.169 |
| mos_sf | 1.2 V | 1.147, 1.383 | -0.260, 0.179 |
| mos_fs | 1.2 V | 1.151, 1.440 | -0.204, 0.176 |

Runs: 91 ngspice runs, one thread each.
