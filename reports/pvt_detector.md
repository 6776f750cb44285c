# The PVT variation detectors

Paper: ../shared/reference/000_4694ac11168ebfa7.txt, Section II-A, Fig. 2, Table I (reconstructed in frast/pvt/table1.toml). Written by `python3 -m frast.flow`; every simulation on kpex-extracted netlists of the cells below, the kit's flip-flops, inverter and delay gates from its own netlist.

## Cells

| cell | what | area (um) | devices |
|---|---|---|---|
| frast_pvtbias | VN or VP: two diode pMOS, bulks on their sources | 4.63 x 33.50 = 155 um2 | 2 MOS |
| frast_ndly | N-Delay Cell 1 (C_N1) | 26.85 x 33.50 = 899 um2 | 26 MOS, 2 cap_cmim |
| frast_ndly2 | N-Delay Cell 2 (C_N2) | 11.36 x 33.50 = 381 um2 | 26 MOS, 2 cap_cmim |
| frast_pdly | P-Delay Cell 1 (C_P1) | 21.49 x 33.50 = 720 um2 | 30 MOS, 2 cap_cmim |
| frast_pdly2 | P-Delay Cell 2 (C_P2) | 11.36 x 33.50 = 381 um2 | 30 MOS, 2 cap_cmim |

## Capacitors (frast/pvt/derivation.md in full)

| capacitor | MIM | C | range at cap_typ | range at cap_bcs | range at cap_wcs |
|---|---|---|---|---|---|
| C_N1 | 25.34 x 25.34 um | 967.2 fF | [889.9, 1051.4) fF | **outside** [988.2, 1167.5) fF | **outside** [809.4, 956.2) fF |
| C_N2 | 7.00 x 7.00 um | 74.6 fF | [-1.4, 149.4) fF | **outside** [105.3, 272.8) fF | **outside** [-88.8, 48.4) fF |
| C_P1 | 19.98 x 19.98 um | 602.0 fF | [519.7, 697.2) fF | [577.1, 774.2) fF | [472.7, 634.1) fF |
| C_P2 | 7.66 x 7.66 um | 89.2 fF | [-8.4, 178.4) fF | [57.2, 264.6) fF | [-62.1, 107.8) fF |

## Codes (NS NF PS PF) and the skewed inverters' currents

Currents relative to mos_tt at 27 C (I_NS for the N detector, I_PS for the P detector). Table I's code is the target at 27 C; elsewhere the code should follow the devices' speed (a current below the typical one reads slow).

| corner | temperature | start | codes, each period | Table I | I_NS / typical | I_PS / typical | |
|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | clock low | 0101 0101 0101 |  | 1.37 | 1.16 | ok |
| mos_ss | -40 C | clock low | 0100 0100 0100 |  | 1.12 | 0.93 | ok |
| mos_ff | -40 C | clock low | 0101 0101 0101 |  | 1.65 | 1.39 | ok |
| mos_sf | -40 C | clock low | 0101 0101 0101 |  | 1.13 | 1.46 | ok |
| mos_fs | -40 C | clock low | 0110 0110 0110 |  | 1.61 | 0.80 | ok |
| mos_tt | 27 C | clock high | 0000 0000 0000 | 0000 | 1.00 | 1.00 | ok |
| mos_tt | 27 C | clock low | 0000 0000 0000 | 0000 | 1.00 | 1.00 | ok |
| mos_ss | 27 C | clock high | 1010 1010 1010 | 1010 | 0.85 | 0.77 | ok |
| mos_ss | 27 C | clock low | 1010 1010 1010 | 1010 | 0.85 | 0.77 | ok |
| mos_ff | 27 C | clock high | 0101 0101 0101 | 0101 | 1.16 | 1.29 | ok |
| mos_ff | 27 C | clock low | 0101 0101 0101 | 0101 | 1.16 | 1.29 | ok |
| mos_sf | 27 C | clock high | 1001 1001 1001 | 1001 | 0.82 | 1.23 | ok |
| mos_sf | 27 C | clock low | 1001 1001 1001 | 1001 | 0.82 | 1.23 | ok |
| mos_fs | 27 C | clock high | 0110 0110 0110 | 0110 | 1.17 | 0.76 | ok |
| mos_fs | 27 C | clock low | 0110 0110 0110 | 0110 | 1.17 | 0.76 | ok |
| mos_tt | 125 C | clock low | 1000 1000 1000 |  | 0.60 | 0.93 | ok |
| mos_ss | 125 C | clock low | 1010 1010 1010 |  | 0.54 | 0.72 | ok |
| mos_ff | 125 C | clock low | 1001 1001 1001 |  | 0.63 | 1.14 | ok |
| mos_sf | 125 C | clock low | 1000 1000 1000 |  | 0.47 | 1.08 | ok |
| mos_fs | 125 C | clock low | 1010 1010 1010 |  | 0.72 | 0.77 | ok |

## Crossing times, supply current, comparators (27 C and the others, clock low start)

Time from each delay cell's input edge to its VX crossing its reference in the last period (us; '-': no crossing in the half period, the slow side of that cell); supply current from VDD (uA) with the clock held low (idle) and clocking (mean over the read periods); each comparator's switching point, VX minus its reference when OUT crosses VDD/2 (mV; window 20 mV).

| corner | temperature | VN1 | VN2 | VP1 | VP2 | idle | clocking | switching points |
|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 3.335 | 0.509 | 3.819 | 1.063 | 4.85 | 3.01 | frast_ndly -11.1, frast_ndly2 -12.3, frast_pdly -0.0, frast_pdly2 +2.1 |
| mos_ss | -40 C | 4.042 | 0.574 | 4.691 | - | 3.01 | 1.82 | frast_ndly -11.1, frast_ndly2 -14.4, frast_pdly +1.4 |
| mos_ff | -40 C | 2.807 | 0.461 | 3.202 | 0.921 | 7.25 | 4.71 | frast_ndly -11.7, frast_ndly2 -11.7, frast_pdly -1.8, frast_pdly2 -0.2 |
| mos_sf | -40 C | 4.004 | 0.586 | 3.023 | 0.837 | 3.97 | 2.69 | frast_ndly -11.0, frast_ndly2 -11.8, frast_pdly +0.8, frast_pdly2 +4.3 |
| mos_fs | -40 C | 2.868 | 0.456 | - | - | 5.79 | 3.29 | frast_ndly -11.0, frast_ndly2 -12.5 |
| mos_tt | 27 C | 4.575 | - | 4.427 | - | 4.39 | 2.76 | frast_ndly -11.8, frast_pdly -1.2 |
| mos_ss | 27 C | - | - | - | - | 2.88 | 1.68 |  |
| mos_ff | 27 C | 4.002 | 0.661 | 3.448 | 0.985 | 6.31 | 4.47 | frast_ndly -12.6, frast_ndly2 -11.5, frast_pdly -3.0, frast_pdly2 -1.1 |
| mos_sf | 27 C | - | - | 3.622 | 1.007 | 3.68 | 2.40 | frast_pdly -0.4, frast_pdly2 +2.8 |
| mos_fs | 27 C | 3.940 | 0.636 | - | - | 5.14 | 3.15 | frast_ndly -11.8, frast_ndly2 -12.0 |
| mos_tt | 125 C | - | - | 4.771 | - | 3.90 | 2.64 | frast_pdly -4.1 |
| mos_ss | 125 C | - | - | - | - | 2.70 | 1.62 |  |
| mos_ff | 125 C | - | - | 3.865 | 1.079 | 5.65 | 4.73 | frast_pdly -6.6, frast_pdly2 -4.7 |
| mos_sf | 125 C | - | - | 4.120 | - | 3.44 | 2.36 | frast_pdly -3.3 |
| mos_fs | 125 C | - | - | - | - | 4.46 | 2.92 |  |

## Re-measured by an independent deck (frast/pvt/remeasure.py)

| figure | bench | independent | |
|---|---|---|---|
| mos_tt codes | ['0000', '0000', '0000'] | ['0000', '0000', '0000'] | agrees |
| mos_tt frast_ndly crossing | 4.575 u | 4.676 u | agrees |
| mos_tt frast_ndly2 crossing | - | - | agrees |
| mos_tt frast_pdly crossing | 4.427 u | 4.442 u | agrees |
| mos_tt frast_pdly2 crossing | - | - | agrees |
| mos_tt clocking current | 2.765 u | 2.765 u | agrees |
| mos_tt C_N1 crossing predicted by the derivation | 4.630 u | 4.676 u | agrees |
| mos_tt C_P1 crossing predicted by the derivation | 4.406 u | 4.442 u | agrees |
| mos_ss codes | ['1010', '1010', '1010'] | ['1010', '1010', '1010'] | agrees |
| mos_ss frast_ndly crossing | - | - | agrees |
| mos_ss frast_ndly2 crossing | - | - | agrees |
| mos_ss frast_pdly crossing | - | - | agrees |
| mos_ss frast_pdly2 crossing | - | - | agrees |
| mos_ss clocking current | 1.683 u | 1.683 u | agrees |
| mos_ss C_N1 crossing predicted by the derivation | - | - | agrees |
| mos_ss C_P1 crossing predicted by the derivation | - | - | agrees |
| mos_ff codes | ['0101', '0101', '0101'] | ['0101', '0101', '0101'] | agrees |
| mos_ff frast_ndly crossing | 4.002 u | 4.092 u | agrees |
| mos_ff frast_ndly2 crossing | 0.661 u | 0.676 u | agrees |
| mos_ff frast_pdly crossing | 3.448 u | 3.465 u | agrees |
| mos_ff frast_pdly2 crossing | 0.985 u | 0.993 u | agrees |
| mos_ff clocking current | 4.471 u | 4.471 u | agrees |
| mos_ff C_N1 crossing predicted by the derivation | 4.057 u | 4.092 u | agrees |
| mos_ff C_P1 crossing predicted by the derivation | 3.439 u | 3.465 u | agrees |
| mos_sf codes | ['1001', '1001', '1001'] | ['1001', '1001', '1001'] | agrees |
| mos_sf frast_ndly crossing | - | - | agrees |
| mos_sf frast_ndly2 crossing | - | - | agrees |
| mos_sf frast_pdly crossing | 3.622 u | 3.626 u | agrees |
| mos_sf frast_pdly2 crossing | 1.007 u | 1.014 u | agrees |
| mos_sf clocking current | 2.402 u | 2.402 u | agrees |
| mos_sf C_N1 crossing predicted by the derivation | - | - | agrees |
| mos_sf C_P1 crossing predicted by the derivation | 3.579 u | 3.626 u | agrees |
| mos_fs codes | ['0110', '0110', '0110'] | ['0110', '0110', '0110'] | agrees |
| mos_fs frast_ndly crossing | 3.940 u | 4.024 u | agrees |
| mos_fs frast_ndly2 crossing | 0.636 u | 0.649 u | agrees |
| mos_fs frast_pdly crossing | - | - | agrees |
| mos_fs frast_pdly2 crossing | - | - | agrees |
| mos_fs clocking current | 3.145 u | 3.145 u | agrees |
| mos_fs C_N1 crossing predicted by the derivation | 3.973 u | 4.024 u | agrees |
| mos_fs C_P1 crossing predicted by the derivation | - | - | agrees |

## Damage

frast_ndly with its comparator's reference (VN) cut, extracted and run in the detector at the typical corner: codes 1000 1000 1000: caught (code 1000 (NS NF PS PF), Table I says 0000).

