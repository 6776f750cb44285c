# The PVT variation detectors

Paper: 2×VDD output buffer paper, Section II-A, Fig. 2, Table I (reconstructed in frast/assemblies/pvt/table1.toml). Written by `python3 -m frast.flow`; every simulation on kpex-extracted netlists of the cells below and the kit's two delay gates on the clock (from its own netlist). The bench's flip-flops are ideal (XSPICE adc_bridge, d_dff, dac_bridge; largest step 10 ns, studies/detector_ideal/); the independent deck re-simulates the nominal temperature's corners with the kit's sg13g2_dfrbp_1 and inverter (largest step 1 ns), which must capture the same codes.

## Cells

| cell | what | area (um) | devices |
|---|---|---|---|
| frast_pvtbias | VN or VP: two diode pMOS, bulks on their sources | 4.63 x 33.50 = 155 um2 | 2 MOS |
| frast_ndly | N-Delay Cell 1 (C_N1) | 26.85 x 33.50 = 899 um2 | 26 MOS, 2 cap_cmim |
| frast_ndly2 | N-Delay Cell 2 (C_N2) | 11.36 x 33.50 = 381 um2 | 26 MOS, 2 cap_cmim |
| frast_pdly | P-Delay Cell 1 (C_P1) | 21.49 x 33.50 = 720 um2 | 30 MOS, 2 cap_cmim |
| frast_pdly2 | P-Delay Cell 2 (C_P2) | 11.36 x 33.50 = 381 um2 | 30 MOS, 2 cap_cmim |

## Capacitors (frast/assemblies/pvt/derivation.md in full)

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

Time from each delay cell's input edge to its VX crossing its reference in the last period (us; '-': no crossing in the half period, the slow side of that cell); supply current from VDD (uA) with the clock held low (idle) and clocking (mean over the read periods): the detector without its flip-flops (the bias, the delay cells, the clock's two delay gates; the kit flip-flops' share is the next table's); each comparator's switching point, VX minus its reference when OUT crosses VDD/2 (mV; window 20 mV).

| corner | temperature | VN1 | VN2 | VP1 | VP2 | idle | clocking | switching points |
|---|---|---|---|---|---|---|---|---|
| mos_tt | -40 C | 3.335 | 0.509 | 3.819 | 1.063 | 4.85 | 3.00 | frast_ndly -11.0, frast_ndly2 -12.4, frast_pdly -0.0, frast_pdly2 +2.0 |
| mos_ss | -40 C | 4.042 | 0.574 | 4.691 | - | 3.01 | 1.80 | frast_ndly -11.1, frast_ndly2 -14.4, frast_pdly +1.4 |
| mos_ff | -40 C | 2.807 | 0.461 | 3.202 | 0.921 | 7.24 | 4.70 | frast_ndly -11.6, frast_ndly2 -11.8, frast_pdly -1.8, frast_pdly2 -0.3 |
| mos_sf | -40 C | 4.004 | 0.586 | 3.023 | 0.837 | 3.97 | 2.67 | frast_ndly -11.0, frast_ndly2 -11.9, frast_pdly +0.8, frast_pdly2 +4.2 |
| mos_fs | -40 C | 2.868 | 0.456 | - | - | 5.79 | 3.28 | frast_ndly -11.0, frast_ndly2 -12.6 |
| mos_tt | 27 C | 4.575 | - | 4.427 | - | 4.38 | 2.75 | frast_ndly -11.8, frast_pdly -1.2 |
| mos_ss | 27 C | - | - | - | - | 2.88 | 1.67 |  |
| mos_ff | 27 C | 4.002 | 0.661 | 3.448 | 0.985 | 6.30 | 4.44 | frast_ndly -12.6, frast_ndly2 -11.5, frast_pdly -3.0, frast_pdly2 -1.2 |
| mos_sf | 27 C | - | - | 3.622 | 1.007 | 3.67 | 2.39 | frast_pdly -0.5, frast_pdly2 +2.8 |
| mos_fs | 27 C | 3.940 | 0.636 | - | - | 5.14 | 3.13 | frast_ndly -11.8, frast_ndly2 -12.0 |
| mos_tt | 125 C | - | - | 4.771 | - | 3.85 | 2.56 | frast_pdly -4.1 |
| mos_ss | 125 C | - | - | - | - | 2.70 | 1.60 |  |
| mos_ff | 125 C | - | - | 3.865 | 1.079 | 5.38 | 4.38 | frast_pdly -6.6, frast_pdly2 -4.8 |
| mos_sf | 125 C | - | - | 4.120 | - | 3.34 | 2.23 | frast_pdly -3.3 |
| mos_fs | 125 C | - | - | - | - | 4.41 | 2.85 |  |

## The kit flip-flops' share (27 C, the independent deck)

The four sg13g2_dfrbp_1 and the kit inverter on the N flip-flops' clock, on a supply of their own (VFF) in the independent deck's re-simulation: what the detector's current adds with the kit's flip-flops in place of the bench's ideal ones (nA).

| corner | clocking | idle |
|---|---|---|
| mos_tt | 14.88 | 1.74 |
| mos_ss | 9.18 | 0.36 |
| mos_ff | 33.19 | 10.74 |
| mos_sf | 15.06 | 3.09 |
| mos_fs | 16.03 | 1.85 |

## Re-measured by an independent deck (frast/assemblies/pvt/remeasure.py)

| figure | bench | independent | |
|---|---|---|---|
| mos_tt -40 C codes | 0101 0101 0101 | 0101 0101 0101 | agrees |
| mos_tt -40 C frast_ndly crossing | 3.335 us | 3.405 us | agrees |
| mos_tt -40 C frast_ndly2 crossing | 0.509 us | 0.520 us | agrees |
| mos_tt -40 C frast_pdly crossing | 3.819 us | 3.828 us | agrees |
| mos_tt -40 C frast_pdly2 crossing | 1.063 us | 1.072 us | agrees |
| mos_tt -40 C frast_ndly switching point | -11.0 mV | -11.0 mV | agrees |
| mos_tt -40 C frast_ndly2 switching point | -12.4 mV | -12.4 mV | agrees |
| mos_tt -40 C frast_pdly switching point | -0.0 mV | -0.0 mV | agrees |
| mos_tt -40 C frast_pdly2 switching point | +2.0 mV | +2.0 mV | agrees |
| mos_tt -40 C clocking current | 2.997 uA | 2.997 uA | agrees |
| mos_tt -40 C idle current | 4.854 uA | 4.854 uA | agrees |
| mos_ss -40 C codes | 0100 0100 0100 | 0100 0100 0100 | agrees |
| mos_ss -40 C frast_ndly crossing | 4.042 us | 4.128 us | agrees |
| mos_ss -40 C frast_ndly2 crossing | 0.574 us | 0.585 us | agrees |
| mos_ss -40 C frast_pdly crossing | 4.691 us | 4.716 us | agrees |
| mos_ss -40 C frast_pdly2 crossing | - | - | agrees |
| mos_ss -40 C frast_ndly switching point | -11.1 mV | -11.1 mV | agrees |
| mos_ss -40 C frast_ndly2 switching point | -14.4 mV | -14.4 mV | agrees |
| mos_ss -40 C frast_pdly switching point | +1.4 mV | +1.4 mV | agrees |
| mos_ss -40 C frast_pdly2 switching point | - | - | agrees |
| mos_ss -40 C clocking current | 1.804 uA | 1.804 uA | agrees |
| mos_ss -40 C idle current | 3.007 uA | 3.007 uA | agrees |
| mos_ff -40 C codes | 0101 0101 0101 | 0101 0101 0101 | agrees |
| mos_ff -40 C frast_ndly crossing | 2.807 us | 2.865 us | agrees |
| mos_ff -40 C frast_ndly2 crossing | 0.461 us | 0.470 us | agrees |
| mos_ff -40 C frast_pdly crossing | 3.202 us | 3.217 us | agrees |
| mos_ff -40 C frast_pdly2 crossing | 0.921 us | 0.928 us | agrees |
| mos_ff -40 C frast_ndly switching point | -11.6 mV | -11.6 mV | agrees |
| mos_ff -40 C frast_ndly2 switching point | -11.8 mV | -11.8 mV | agrees |
| mos_ff -40 C frast_pdly switching point | -1.8 mV | -1.8 mV | agrees |
| mos_ff -40 C frast_pdly2 switching point | -0.3 mV | -0.3 mV | agrees |
| mos_ff -40 C clocking current | 4.696 uA | 4.696 uA | agrees |
| mos_ff -40 C idle current | 7.245 uA | 7.245 uA | agrees |
| mos_sf -40 C codes | 0101 0101 0101 | 0101 0101 0101 | agrees |
| mos_sf -40 C frast_ndly crossing | 4.004 us | 4.094 us | agrees |
| mos_sf -40 C frast_ndly2 crossing | 0.586 us | 0.598 us | agrees |
| mos_sf -40 C frast_pdly crossing | 3.023 us | 3.037 us | agrees |
| mos_sf -40 C frast_pdly2 crossing | 0.837 us | 0.844 us | agrees |
| mos_sf -40 C frast_ndly switching point | -11.0 mV | -11.0 mV | agrees |
| mos_sf -40 C frast_ndly2 switching point | -11.9 mV | -11.9 mV | agrees |
| mos_sf -40 C frast_pdly switching point | +0.8 mV | +0.8 mV | agrees |
| mos_sf -40 C frast_pdly2 switching point | +4.2 mV | +4.2 mV | agrees |
| mos_sf -40 C clocking current | 2.673 uA | 2.673 uA | agrees |
| mos_sf -40 C idle current | 3.966 uA | 3.966 uA | agrees |
| mos_fs -40 C codes | 0110 0110 0110 | 0110 0110 0110 | agrees |
| mos_fs -40 C frast_ndly crossing | 2.868 us | 2.927 us | agrees |
| mos_fs -40 C frast_ndly2 crossing | 0.456 us | 0.465 us | agrees |
| mos_fs -40 C frast_pdly crossing | - | - | agrees |
| mos_fs -40 C frast_pdly2 crossing | - | - | agrees |
| mos_fs -40 C frast_ndly switching point | -11.0 mV | -11.0 mV | agrees |
| mos_fs -40 C frast_ndly2 switching point | -12.6 mV | -12.6 mV | agrees |
| mos_fs -40 C frast_pdly switching point | - | - | agrees |
| mos_fs -40 C frast_pdly2 switching point | - | - | agrees |
| mos_fs -40 C clocking current | 3.277 uA | 3.277 uA | agrees |
| mos_fs -40 C idle current | 5.787 uA | 5.787 uA | agrees |
| mos_tt 27 C codes | 0000 0000 0000 | 0000 0000 0000 | agrees |
| mos_tt 27 C frast_ndly crossing | 4.575 us | 4.676 us | agrees |
| mos_tt 27 C frast_ndly2 crossing | - | - | agrees |
| mos_tt 27 C frast_pdly crossing | 4.427 us | 4.442 us | agrees |
| mos_tt 27 C frast_pdly2 crossing | - | - | agrees |
| mos_tt 27 C frast_ndly switching point | -11.8 mV | -11.8 mV | agrees |
| mos_tt 27 C frast_ndly2 switching point | - | - | agrees |
| mos_tt 27 C frast_pdly switching point | -1.2 mV | -1.2 mV | agrees |
| mos_tt 27 C frast_pdly2 switching point | - | - | agrees |
| mos_tt 27 C clocking current | 2.750 uA | 2.750 uA | agrees |
| mos_tt 27 C codes (re-simulated) | 0000 0000 0000 | 0000 0000 0000 | agrees |
| mos_tt 27 C frast_ndly crossing (re-simulated) | 4.575 us | 4.676 us | agrees |
| mos_tt 27 C frast_ndly2 crossing (re-simulated) | - | - | agrees |
| mos_tt 27 C frast_pdly crossing (re-simulated) | 4.427 us | 4.442 us | agrees |
| mos_tt 27 C frast_pdly2 crossing (re-simulated) | - | - | agrees |
| mos_tt 27 C frast_ndly switching point (re-simulated) | -11.8 mV | -11.8 mV | agrees |
| mos_tt 27 C frast_ndly2 switching point (re-simulated) | - | - | agrees |
| mos_tt 27 C frast_pdly switching point (re-simulated) | -1.2 mV | -1.2 mV | agrees |
| mos_tt 27 C frast_pdly2 switching point (re-simulated) | - | - | agrees |
| mos_tt 27 C clocking current (re-simulated) | 2.750 uA | 2.750 uA | agrees |
| mos_tt 27 C idle current | 4.384 uA | 4.384 uA | agrees |
| mos_tt 27 C C_N1 crossing predicted by the derivation | 4.630 us | 4.676 us | agrees |
| mos_tt 27 C C_P1 crossing predicted by the derivation | 4.406 us | 4.442 us | agrees |
| mos_ss 27 C codes | 1010 1010 1010 | 1010 1010 1010 | agrees |
| mos_ss 27 C frast_ndly crossing | - | - | agrees |
| mos_ss 27 C frast_ndly2 crossing | - | - | agrees |
| mos_ss 27 C frast_pdly crossing | - | - | agrees |
| mos_ss 27 C frast_pdly2 crossing | - | - | agrees |
| mos_ss 27 C frast_ndly switching point | - | - | agrees |
| mos_ss 27 C frast_ndly2 switching point | - | - | agrees |
| mos_ss 27 C frast_pdly switching point | - | - | agrees |
| mos_ss 27 C frast_pdly2 switching point | - | - | agrees |
| mos_ss 27 C clocking current | 1.674 uA | 1.674 uA | agrees |
| mos_ss 27 C codes (re-simulated) | 1010 1010 1010 | 1010 1010 1010 | agrees |
| mos_ss 27 C frast_ndly crossing (re-simulated) | - | - | agrees |
| mos_ss 27 C frast_ndly2 crossing (re-simulated) | - | - | agrees |
| mos_ss 27 C frast_pdly crossing (re-simulated) | - | - | agrees |
| mos_ss 27 C frast_pdly2 crossing (re-simulated) | - | - | agrees |
| mos_ss 27 C frast_ndly switching point (re-simulated) | - | - | agrees |
| mos_ss 27 C frast_ndly2 switching point (re-simulated) | - | - | agrees |
| mos_ss 27 C frast_pdly switching point (re-simulated) | - | - | agrees |
| mos_ss 27 C frast_pdly2 switching point (re-simulated) | - | - | agrees |
| mos_ss 27 C clocking current (re-simulated) | 1.674 uA | 1.674 uA | agrees |
| mos_ss 27 C idle current | 2.880 uA | 2.880 uA | agrees |
| mos_ss 27 C C_N1 crossing predicted by the derivation | - | - | agrees |
| mos_ss 27 C C_P1 crossing predicted by the derivation | - | - | agrees |
| mos_ff 27 C codes | 0101 0101 0101 | 0101 0101 0101 | agrees |
| mos_ff 27 C frast_ndly crossing | 4.002 us | 4.092 us | agrees |
| mos_ff 27 C frast_ndly2 crossing | 0.661 us | 0.676 us | agrees |
| mos_ff 27 C frast_pdly crossing | 3.448 us | 3.465 us | agrees |
| mos_ff 27 C frast_pdly2 crossing | 0.985 us | 0.993 us | agrees |
| mos_ff 27 C frast_ndly switching point | -12.6 mV | -12.6 mV | agrees |
| mos_ff 27 C frast_ndly2 switching point | -11.5 mV | -11.5 mV | agrees |
| mos_ff 27 C frast_pdly switching point | -3.0 mV | -3.0 mV | agrees |
| mos_ff 27 C frast_pdly2 switching point | -1.2 mV | -1.2 mV | agrees |
| mos_ff 27 C clocking current | 4.438 uA | 4.438 uA | agrees |
| mos_ff 27 C codes (re-simulated) | 0101 0101 0101 | 0101 0101 0101 | agrees |
| mos_ff 27 C frast_ndly crossing (re-simulated) | 4.002 us | 4.092 us | agrees |
| mos_ff 27 C frast_ndly2 crossing (re-simulated) | 0.661 us | 0.676 us | agrees |
| mos_ff 27 C frast_pdly crossing (re-simulated) | 3.448 us | 3.465 us | agrees |
| mos_ff 27 C frast_pdly2 crossing (re-simulated) | 0.985 us | 0.993 us | agrees |
| mos_ff 27 C frast_ndly switching point (re-simulated) | -12.6 mV | -12.6 mV | agrees |
| mos_ff 27 C frast_ndly2 switching point (re-simulated) | -11.5 mV | -11.6 mV | agrees |
| mos_ff 27 C frast_pdly switching point (re-simulated) | -3.0 mV | -3.0 mV | agrees |
| mos_ff 27 C frast_pdly2 switching point (re-simulated) | -1.2 mV | -1.1 mV | agrees |
| mos_ff 27 C clocking current (re-simulated) | 4.438 uA | 4.437 uA | agrees |
| mos_ff 27 C idle current | 6.296 uA | 6.296 uA | agrees |
| mos_ff 27 C C_N1 crossing predicted by the derivation | 4.057 us | 4.092 us | agrees |
| mos_ff 27 C C_P1 crossing predicted by the derivation | 3.439 us | 3.465 us | agrees |
| mos_sf 27 C codes | 1001 1001 1001 | 1001 1001 1001 | agrees |
| mos_sf 27 C frast_ndly crossing | - | - | agrees |
| mos_sf 27 C frast_ndly2 crossing | - | - | agrees |
| mos_sf 27 C frast_pdly crossing | 3.622 us | 3.626 us | agrees |
| mos_sf 27 C frast_pdly2 crossing | 1.007 us | 1.014 us | agrees |
| mos_sf 27 C frast_ndly switching point | - | - | agrees |
| mos_sf 27 C frast_ndly2 switching point | - | - | agrees |
| mos_sf 27 C frast_pdly switching point | -0.5 mV | -0.5 mV | agrees |
| mos_sf 27 C frast_pdly2 switching point | +2.8 mV | +2.8 mV | agrees |
| mos_sf 27 C clocking current | 2.387 uA | 2.387 uA | agrees |
| mos_sf 27 C codes (re-simulated) | 1001 1001 1001 | 1001 1001 1001 | agrees |
| mos_sf 27 C frast_ndly crossing (re-simulated) | - | - | agrees |
| mos_sf 27 C frast_ndly2 crossing (re-simulated) | - | - | agrees |
| mos_sf 27 C frast_pdly crossing (re-simulated) | 3.622 us | 3.626 us | agrees |
| mos_sf 27 C frast_pdly2 crossing (re-simulated) | 1.007 us | 1.014 us | agrees |
| mos_sf 27 C frast_ndly switching point (re-simulated) | - | - | agrees |
| mos_sf 27 C frast_ndly2 switching point (re-simulated) | - | - | agrees |
| mos_sf 27 C frast_pdly switching point (re-simulated) | -0.5 mV | -0.4 mV | agrees |
| mos_sf 27 C frast_pdly2 switching point (re-simulated) | +2.8 mV | +2.8 mV | agrees |
| mos_sf 27 C clocking current (re-simulated) | 2.387 uA | 2.387 uA | agrees |
| mos_sf 27 C idle current | 3.675 uA | 3.675 uA | agrees |
| mos_sf 27 C C_N1 crossing predicted by the derivation | - | - | agrees |
| mos_sf 27 C C_P1 crossing predicted by the derivation | 3.579 us | 3.626 us | agrees |
| mos_fs 27 C codes | 0110 0110 0110 | 0110 0110 0110 | agrees |
| mos_fs 27 C frast_ndly crossing | 3.940 us | 4.024 us | agrees |
| mos_fs 27 C frast_ndly2 crossing | 0.636 us | 0.649 us | agrees |
| mos_fs 27 C frast_pdly crossing | - | - | agrees |
| mos_fs 27 C frast_pdly2 crossing | - | - | agrees |
| mos_fs 27 C frast_ndly switching point | -11.8 mV | -11.8 mV | agrees |
| mos_fs 27 C frast_ndly2 switching point | -12.0 mV | -12.0 mV | agrees |
| mos_fs 27 C frast_pdly switching point | - | - | agrees |
| mos_fs 27 C frast_pdly2 switching point | - | - | agrees |
| mos_fs 27 C clocking current | 3.129 uA | 3.129 uA | agrees |
| mos_fs 27 C codes (re-simulated) | 0110 0110 0110 | 0110 0110 0110 | agrees |
| mos_fs 27 C frast_ndly crossing (re-simulated) | 3.940 us | 4.024 us | agrees |
| mos_fs 27 C frast_ndly2 crossing (re-simulated) | 0.636 us | 0.649 us | agrees |
| mos_fs 27 C frast_pdly crossing (re-simulated) | - | - | agrees |
| mos_fs 27 C frast_pdly2 crossing (re-simulated) | - | - | agrees |
| mos_fs 27 C frast_ndly switching point (re-simulated) | -11.8 mV | -11.8 mV | agrees |
| mos_fs 27 C frast_ndly2 switching point (re-simulated) | -12.0 mV | -12.0 mV | agrees |
| mos_fs 27 C frast_pdly switching point (re-simulated) | - | - | agrees |
| mos_fs 27 C frast_pdly2 switching point (re-simulated) | - | - | agrees |
| mos_fs 27 C clocking current (re-simulated) | 3.129 uA | 3.129 uA | agrees |
| mos_fs 27 C idle current | 5.135 uA | 5.135 uA | agrees |
| mos_fs 27 C C_N1 crossing predicted by the derivation | 3.973 us | 4.024 us | agrees |
| mos_fs 27 C C_P1 crossing predicted by the derivation | - | - | agrees |
| mos_tt 125 C codes | 1000 1000 1000 | 1000 1000 1000 | agrees |
| mos_tt 125 C frast_ndly crossing | - | - | agrees |
| mos_tt 125 C frast_ndly2 crossing | - | - | agrees |
| mos_tt 125 C frast_pdly crossing | 4.771 us | 4.794 us | agrees |
| mos_tt 125 C frast_pdly2 crossing | - | - | agrees |
| mos_tt 125 C frast_ndly switching point | - | - | agrees |
| mos_tt 125 C frast_ndly2 switching point | - | - | agrees |
| mos_tt 125 C frast_pdly switching point | -4.1 mV | -4.1 mV | agrees |
| mos_tt 125 C frast_pdly2 switching point | - | - | agrees |
| mos_tt 125 C clocking current | 2.558 uA | 2.558 uA | agrees |
| mos_tt 125 C idle current | 3.850 uA | 3.850 uA | agrees |
| mos_ss 125 C codes | 1010 1010 1010 | 1010 1010 1010 | agrees |
| mos_ss 125 C frast_ndly crossing | - | - | agrees |
| mos_ss 125 C frast_ndly2 crossing | - | - | agrees |
| mos_ss 125 C frast_pdly crossing | - | - | agrees |
| mos_ss 125 C frast_pdly2 crossing | - | - | agrees |
| mos_ss 125 C frast_ndly switching point | - | - | agrees |
| mos_ss 125 C frast_ndly2 switching point | - | - | agrees |
| mos_ss 125 C frast_pdly switching point | - | - | agrees |
| mos_ss 125 C frast_pdly2 switching point | - | - | agrees |
| mos_ss 125 C clocking current | 1.596 uA | 1.596 uA | agrees |
| mos_ss 125 C idle current | 2.695 uA | 2.695 uA | agrees |
| mos_ff 125 C codes | 1001 1001 1001 | 1001 1001 1001 | agrees |
| mos_ff 125 C frast_ndly crossing | - | - | agrees |
| mos_ff 125 C frast_ndly2 crossing | - | - | agrees |
| mos_ff 125 C frast_pdly crossing | 3.865 us | 3.921 us | agrees |
| mos_ff 125 C frast_pdly2 crossing | 1.079 us | 1.089 us | agrees |
| mos_ff 125 C frast_ndly switching point | - | - | agrees |
| mos_ff 125 C frast_ndly2 switching point | - | - | agrees |
| mos_ff 125 C frast_pdly switching point | -6.6 mV | -6.6 mV | agrees |
| mos_ff 125 C frast_pdly2 switching point | -4.8 mV | -4.8 mV | agrees |
| mos_ff 125 C clocking current | 4.380 uA | 4.380 uA | agrees |
| mos_ff 125 C idle current | 5.379 uA | 5.379 uA | agrees |
| mos_sf 125 C codes | 1000 1000 1000 | 1000 1000 1000 | agrees |
| mos_sf 125 C frast_ndly crossing | - | - | agrees |
| mos_sf 125 C frast_ndly2 crossing | - | - | agrees |
| mos_sf 125 C frast_pdly crossing | 4.120 us | 4.136 us | agrees |
| mos_sf 125 C frast_pdly2 crossing | - | - | agrees |
| mos_sf 125 C frast_ndly switching point | - | - | agrees |
| mos_sf 125 C frast_ndly2 switching point | - | - | agrees |
| mos_sf 125 C frast_pdly switching point | -3.3 mV | -3.3 mV | agrees |
| mos_sf 125 C frast_pdly2 switching point | - | - | agrees |
| mos_sf 125 C clocking current | 2.226 uA | 2.226 uA | agrees |
| mos_sf 125 C idle current | 3.343 uA | 3.343 uA | agrees |
| mos_fs 125 C codes | 1010 1010 1010 | 1010 1010 1010 | agrees |
| mos_fs 125 C frast_ndly crossing | - | - | agrees |
| mos_fs 125 C frast_ndly2 crossing | - | - | agrees |
| mos_fs 125 C frast_pdly crossing | - | - | agrees |
| mos_fs 125 C frast_pdly2 crossing | - | - | agrees |
| mos_fs 125 C frast_ndly switching point | - | - | agrees |
| mos_fs 125 C frast_ndly2 switching point | - | - | agrees |
| mos_fs 125 C frast_pdly switching point | - | - | agrees |
| mos_fs 125 C frast_pdly2 switching point | - | - | agrees |
| mos_fs 125 C clocking current | 2.851 uA | 2.851 uA | agrees |
| mos_fs 125 C idle current | 4.414 uA | 4.414 uA | agrees |

## The bench on shuffled netlists

The cells' extracted netlists with their elements shuffled (seed 1), the bench at mos_ff, -40 C, from the clock low: every figure as on the canonical netlists.


## Damage

frast_ndly with its comparator's reference (VN) cut, extracted and run in the detector at the typical corner: codes 1000 1000 1000: caught (code 1000 (NS NF PS PF), Table I says 0000).

