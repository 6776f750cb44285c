* frast_ndly2: N-Delay Cell 2 of the N-PVT variation detector, with C_N2
* (hand-written).  Paper: 2×VDD output buffer paper,
* Section II-A, Fig. 2: a high-skew inverter (weak pull-down), a capacitor, a
* comparator against VN and an inverter.  The N-Delay Cells 1 and 2 differ only in their
* capacitor (frast_ndly: C_N1, frast_ndly2: C_N2); its size is frast/assemblies/pvt/caps.toml's,
* from the derivation (python3 -m frast.assemblies.pvt.derive).  w is the total width.
.SUBCKT frast_ndly2 IN VN OUT VDD VSS
* the skewed inverter: IN high discharges VX through the long, narrow
* stack MNS (the devices whose speed is measured); MPF, always on, fights it
* (the skew ratio that widens the corners' spread, frast/assemblies/pvt/derive.py); MPR
* recharges VX while IN is low
MPR VX IN  VDD VDD sg13_lv_pmos w=0.15u l=1u ng=1
MNS1 VX   IN  NS1  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS2 NS1  IN  NS2  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS3 NS2  IN  NS3  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS4 NS3  IN  NS4  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS5 NS4  IN  NS5  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS6 NS5  IN  NS6  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS7 NS6  IN  NS7  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS8 NS7  IN  NS8  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS9 NS8  IN  NS9  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNS10 NS9  IN  VSS  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MPF1 VX   VSS PF1  VDD sg13_lv_pmos w=0.15u l=10u ng=1
MPF2 PF1  VSS PF2  VDD sg13_lv_pmos w=0.15u l=10u ng=1
MPF3 PF2  VSS PF3  VDD sg13_lv_pmos w=0.15u l=10u ng=1
MPF4 PF3  VSS VDD  VDD sg13_lv_pmos w=0.15u l=10u ng=1
* C_N2: MIM (cap_cmim: top plate first), from VX to VSS
CX VX VSS cap_cmim w=7.00u l=7.00u m=1
* the comparator: an nMOS pair (VX against the reference), a pMOS mirror,
* a tail biased from the reference itself; VC is high while VX is above it
MC1 VM VX  VT  VSS sg13_lv_nmos w=0.3u l=1u ng=1
MC2 VC VN  VT  VSS sg13_lv_nmos w=0.3u l=1u ng=1
MC3 VM VM  VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MC4 VC VM  VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MCT VT VN  VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
* the output inverter, three stages: the comparator's slow VC becomes a clean
* edge for the next delay cell and the flip-flop (OUT = not VC)
MO1N VO1 VC  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MO1P VO1 VC  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MO2N VO2 VO1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MO2P VO2 VO1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MO3N OUT VO2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MO3P OUT VO2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ENDS frast_ndly2
