# The driving stage's weighted paths

Written by `python3 -m frast.cells.frast_drvstage.derive` (its docstring gives the derivation). The paths and their codes: 2×VDD output buffer paper, Section II-C (slow corner: three paths, typical: two, a+b, fast: one, a) and Section II-D (the driving stage of Fig. 5). Schematic level: the hand-written frast_drvslice and frast_casbias, the kit's models, each MOS corner of cornerMOSlv.lib.

Strength 1 is one of today's frast_drvslice; every prediction's load is load.stated + load.pad_own = 5.25 pF.

## Chosen

| path | strength | on in |
|---|---|---|
| a | 14 | every code |
| b | 4 | typical and slow |
| c | 1 | slow |

Total 19 (today's stage: 3); the hold MIMs on GN3 and GP3 x 7 (frast_casbias's devices as they are), today's one to three (see Trackers below). Criterion: the least worst spread of the drive (I_eff x strength on) over the five corners at 27 C, taken over both sides and both VDDIO modes (one slice holds both stacks, so one a:b:c serves both): 1.217. The scale: a+b = 18, the least integer whose typical-code edges at mos_tt, 27 C, 2.4 V are 15% faster than the reference pad.

### The ratio each side asks for

| side | best a:b:c (continuous, a = 1) | its spread | best integers at this a+b | its spread | the chosen a:b:c's spread on this side |
|---|---|---|---|---|---|
| N (pull-down, NS NF) | 1 : 0.09 : 0.14 | 1.097 | 17 : 1 : 3 | 1.098 | 1.217 |
| P (pull-up, PS PF) | 1 : 0.14 : 0.29 | 1.144 | 14 : 4 : 2 | 1.144 | 1.204 |
| both | 1 : 0.12 : 0.24 | 1.204 | 14 : 4 : 1 | 1.217 | 1.217 |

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
| 2.4 V | N | 1.000 | 0.894 | 0.893 | 0.969 | 0.837 | 1.195 | 1.356 |
| 2.4 V | P | 1.000 | 0.841 | 1.012 | 0.887 | 0.939 | 1.204 | 1.633 |
| 1.2 V | N | 1.000 | 0.923 | 0.864 | 0.989 | 0.822 | 1.217 | 1.270 |
| 1.2 V | P | 1.000 | 0.861 | 0.998 | 0.877 | 0.954 | 1.161 | 1.573 |

## Scale

Reference: the kit's sg13g2_IOPadTriOut16mA (typ_1p2V_3p3V_25C Liberty) at 5 pF: rise 1.367 ns, fall 1.282 ns; the schematic's target, 15% faster for the layout's parasitics: 1.162 ns, 1.090 ns.

| fit at | trackers | rise | fall |
|---|---|---|---|
| one path of strength 3 | x 1 | 6.693 ns | 4.482 ns |
| one path of strength 24 | x 8 | 0.860 ns | 0.607 ns |

slew = k0 + k1 / S: rise: k0 0.026 ns, k1 20.00 ns, S >= 17.60; fall: k0 0.053 ns, k1 13.29 ns, S >= 12.82

The chosen paths at mos_tt, 27 C, 2.4 V, typical code (a+b): rise 1.128 ns, fall 0.778 ns. The rise sets the scale: the fall alone would ask a+b >= 12.8, so the N stack, at today's ratio of N to P width in a slice, is stronger than the target needs.

## Predicted edges

The stage (trackers, paths a, b, c) into the load, from its operating point pulled down: a rising edge, a hold, a falling edge; 10-90 % slew and 50 % delay from the inputs' 50 %, ns. code: the point's detector code; all: every path on.

### VDDIO = 2.4 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.382 | 0.958 | 0.939 | 0.881 | 1.015 | 0.716 | 0.738 | 0.734 |
| mos_ss | -40 C | 0100 | 1.323 | 1.123 | 0.953 | 1.035 | 1.252 | 0.838 | 0.915 | 0.858 |
| mos_ff | -40 C | 0101 | 1.079 | 0.825 | 0.741 | 0.743 | 0.793 | 0.616 | 0.585 | 0.618 |
| mos_sf | -40 C | 0101 | 1.217 | 1.038 | 0.856 | 0.913 | 0.895 | 0.772 | 0.680 | 0.752 |
| mos_fs | -40 C | 0110 | 1.132 | 0.887 | 0.798 | 0.850 | 1.132 | 0.666 | 0.799 | 0.714 |
| mos_tt | 27 C | 0000 | 1.128 | 0.778 | 0.809 | 0.789 | 1.068 | 0.740 | 0.776 | 0.765 |
| mos_ss | 27 C | 1010 | 1.325 | 0.870 | 0.967 | 0.904 | 1.325 | 0.870 | 0.967 | 0.904 |
| mos_ff | 27 C | 0101 | 1.129 | 0.862 | 0.776 | 0.774 | 0.829 | 0.645 | 0.614 | 0.646 |
| mos_sf | 27 C | 1001 | 1.277 | 0.798 | 0.899 | 0.782 | 0.939 | 0.798 | 0.714 | 0.783 |
| mos_fs | 27 C | 0110 | 1.194 | 0.922 | 0.842 | 0.890 | 1.194 | 0.694 | 0.844 | 0.750 |
| mos_tt | 125 C | 1000 | 1.158 | 0.826 | 0.842 | 0.827 | 1.096 | 0.826 | 0.809 | 0.827 |
| mos_ss | 125 C | 1010 | 1.359 | 0.966 | 1.005 | 0.979 | 1.359 | 0.966 | 1.005 | 0.979 |
| mos_ff | 125 C | 1001 | 1.159 | 0.731 | 0.807 | 0.701 | 0.852 | 0.730 | 0.643 | 0.702 |
| mos_sf | 125 C | 1000 | 1.019 | 0.887 | 0.774 | 0.846 | 0.965 | 0.887 | 0.745 | 0.846 |
| mos_fs | 125 C | 1010 | 1.225 | 0.781 | 0.878 | 0.813 | 1.225 | 0.781 | 0.878 | 0.813 |

### VDDIO = 1.2 V

| corner | temperature | code | rise (code) | fall (code) | delay rise (code) | delay fall (code) | rise (all) | fall (all) | delay rise (all) | delay fall (all) |
|---|---|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 0101 | 1.273 | 0.689 | 0.808 | 0.646 | 0.959 | 0.516 | 0.657 | 0.555 |
| mos_ss | -40 C | 0100 | 1.407 | 0.772 | 0.953 | 0.748 | 1.342 | 0.581 | 0.921 | 0.643 |
| mos_ff | -40 C | 0101 | 0.951 | 0.617 | 0.602 | 0.548 | 0.712 | 0.462 | 0.493 | 0.470 |
| mos_sf | -40 C | 0101 | 1.108 | 0.731 | 0.722 | 0.654 | 0.832 | 0.545 | 0.593 | 0.556 |
| mos_fs | -40 C | 0110 | 1.053 | 0.645 | 0.705 | 0.634 | 1.053 | 0.489 | 0.707 | 0.550 |
| mos_tt | 27 C | 0000 | 0.985 | 0.572 | 0.663 | 0.597 | 0.936 | 0.544 | 0.640 | 0.582 |
| mos_ss | 27 C | 1010 | 1.170 | 0.612 | 0.810 | 0.681 | 1.170 | 0.612 | 0.810 | 0.681 |
| mos_ff | 27 C | 0101 | 0.982 | 0.660 | 0.621 | 0.577 | 0.733 | 0.495 | 0.509 | 0.495 |
| mos_sf | 27 C | 1001 | 1.115 | 0.578 | 0.725 | 0.584 | 0.833 | 0.574 | 0.595 | 0.583 |
| mos_fs | 27 C | 0110 | 1.029 | 0.686 | 0.687 | 0.669 | 1.029 | 0.521 | 0.688 | 0.581 |
| mos_tt | 125 C | 1000 | 1.017 | 0.631 | 0.691 | 0.632 | 0.965 | 0.630 | 0.667 | 0.632 |
| mos_ss | 125 C | 1010 | 1.184 | 0.703 | 0.828 | 0.739 | 1.184 | 0.703 | 0.828 | 0.739 |
| mos_ff | 125 C | 1001 | 1.015 | 0.587 | 0.648 | 0.542 | 0.756 | 0.585 | 0.531 | 0.542 |
| mos_sf | 125 C | 1000 | 0.905 | 0.664 | 0.641 | 0.635 | 0.859 | 0.663 | 0.620 | 0.635 |
| mos_fs | 125 C | 1010 | 1.064 | 0.608 | 0.718 | 0.630 | 1.064 | 0.608 | 0.718 | 0.630 |

## Spread (max/min of the slew over the corners at 27 C)

| VDDIO | edge | compensated (code) | uncompensated (all on) |
|---|---|---|---|
| 2.4 V | rise | 1.175 | 1.598 |
| 2.4 V | fall | 1.185 | 1.349 |
| 1.2 V | rise | 1.192 | 1.597 |
| 1.2 V | fall | 1.198 | 1.237 |

## Highest data rate

At 27 C with the point's code: each edge's 10-90 % within half a bit, so 1 / (2 x the slower edge's slew) (one bit per half period of the toggle, rate.bits_per_s).

| corner | VDDIO | rate | required |
|---|---|---|---|
| mos_tt | 2.4 V | 443 Mbit/s | 400 Mbit/s |
| mos_tt | 1.2 V | 508 Mbit/s | 400 Mbit/s |
| mos_ss | 2.4 V | 377 Mbit/s | 400 Mbit/s |
| mos_ss | 1.2 V | 427 Mbit/s | 400 Mbit/s |

## IOVDD at mos_tt, 27 C, the point's code

Peak current out of IOVDD and its energy per edge (over the edge's hold, 2000 steps, with the static current at the hold's end).

| VDDIO | edge | peak | energy | static at the end |
|---|---|---|---|---|
| 2.4 V | rise | 10.9 mA | 34.22 pJ | 7.96 uA |
| 2.4 V | fall | 1.6 mA | 0.49 pJ | -1.38 uA |
| 1.2 V | rise | 7.5 mA | 9.03 pJ | 5.59 uA |
| 1.2 V | fall | 1.6 mA | 0.24 pJ | -1.44 uA |

## Trackers

One today's frast_casbias drives GN3 and GP3 into three slices of strength 1; the paths here are 19. Through MN3's and MP3's gate-drain capacitance a PAD edge pulls GN3 and GP3 along; the trackers' hold MIMs (CGN3, CGP3) are what holds them. At mos_tt, 27 C, typical code, the chosen paths with the trackers' devices x d and hold MIMs x m: slews, ns, and GN3, GP3 (min, max) during the edges, V.

| VDDIO | d | m | rise | fall | GN3 | GP3 |
|---|---|---|---|---|---|---|
| 2.4 V | 1 | 1 | 1.462 | 0.915 | 1.017, 2.372 | -0.152, 1.487 |
| 2.4 V | 1 | 7 | 1.128 | 0.778 | 1.198, 2.011 | 0.405, 1.211 |
| 2.4 V | 7 | 7 | 1.182 | 0.814 | 1.178, 2.039 | 0.405, 1.216 |
| 1.2 V | 1 | 1 | 1.521 | 0.686 | 0.993, 1.616 | -0.498, 0.485 |
| 1.2 V | 1 | 7 | 0.985 | 0.572 | 1.162, 1.432 | -0.306, 0.183 |
| 1.2 V | 7 | 7 | 0.986 | 0.609 | 1.151, 1.402 | -0.223, 0.176 |

The trackers' outputs during the edges (min, max), V, at the nominal temperature, the point's code:

| corner | VDDIO | GN3 | GP3 |
|---|---|---|---|
| mos_tt | 2.4 V | 1.198, 2.011 | 0.405, 1.211 |
| mos_ss | 2.4 V | 1.198, 1.958 | 0.456, 1.210 |
| mos_ff | 2.4 V | 1.198, 2.057 | 0.358, 1.215 |
| mos_sf | 2.4 V | 1.198, 1.981 | 0.370, 1.211 |
| mos_fs | 2.4 V | 1.198, 2.038 | 0.442, 1.213 |
| mos_tt | 1.2 V | 1.162, 1.432 | -0.306, 0.183 |
| mos_ss | 1.2 V | 1.166, 1.424 | -0.297, 0.189 |
| mos_ff | 1.2 V | 1.156, 1.426 | -0.296, 0.177 |
| mos_sf | 1.2 V | 1.158, 1.407 | -0.320, 0.186 |
| mos_fs | 1.2 V | 1.165, 1.447 | -0.276, 0.171 |

Runs: 91 ngspice runs, one thread each.
