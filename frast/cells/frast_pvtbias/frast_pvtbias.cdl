* frast_pvtbias: the PVT detectors' bias circuit (hand-written).  Paper:
* 2×VDD output buffer paper, Section II-A: two
* diode-connected pMOS, each bulk on its own source, divide VDD in two equal
* halves; VREF is the detector's reference (VN for the N detector's delay
* cells, VP for the P detector's: one bias cell each, as in Fig. 2).
* Long and narrow, so the divider takes little current.
.SUBCKT frast_pvtbias VREF VDD VSS
MB1 VREF VREF VDD  VDD  sg13_lv_pmos w=0.15u l=10u ng=1
MB2 VSS  VSS  VREF VREF sg13_lv_pmos w=0.15u l=10u ng=1
.ENDS frast_pvtbias
