* frast_pdly: P-Delay Cell 1 of the P-PVT variation detector, with C_P1
* (hand-written).  Paper: 2×VDD output buffer paper,
* Section II-A, Fig. 2: a low-skew inverter (weak pull-up), a capacitor, a
* comparator against VP and an inverter.  The P-Delay Cells 1 and 2 differ only in their
* capacitor (frast_pdly: C_P1, frast_pdly2: C_P2); its size is frast/assemblies/pvt/caps.toml's,
* from the derivation (python3 -m frast.assemblies.pvt.derive).  w is the total width.
.SUBCKT frast_pdly IN VP OUT VDD VSS
* the skewed inverter: IN low charges VX through the long, narrow stack
* MPS (the devices whose speed is measured); MNF, always on, fights it (the
* skew ratio that widens the corners' spread, frast/assemblies/pvt/derive.py); MNR
* discharges VX while IN is high
MNR VX IN  VSS VSS sg13_lv_nmos w=0.15u l=1u ng=1
MPS1 VX   IN  PS1  VDD sg13_lv_pmos w=0.15u l=10u ng=1
MPS2 PS1  IN  PS2  VDD sg13_lv_pmos w=0.15u l=10u ng=1
MPS3 PS2  IN  VDD  VDD sg13_lv_pmos w=0.15u l=10u ng=1
MNF1 VX   VDD NF1  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF2 NF1  VDD NF2  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF3 NF2  VDD NF3  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF4 NF3  VDD NF4  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF5 NF4  VDD NF5  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF6 NF5  VDD NF6  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF7 NF6  VDD NF7  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF8 NF7  VDD NF8  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF9 NF8  VDD NF9  VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF10 NF9  VDD NF10 VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF11 NF10 VDD NF11 VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF12 NF11 VDD NF12 VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF13 NF12 VDD NF13 VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF14 NF13 VDD NF14 VSS sg13_lv_nmos w=0.15u l=10u ng=1
MNF15 NF14 VDD VSS  VSS sg13_lv_nmos w=0.15u l=10u ng=1
* C_P1: MIM (cap_cmim: top plate first), from VX to VSS
CX VX VSS cap_cmim w=19.98u l=19.98u m=1
* the comparator: an nMOS pair (VX against the reference), a pMOS mirror,
* a tail biased from the reference itself; VC is high while VX is above it
MC1 VM VX  VT  VSS sg13_lv_nmos w=0.3u l=1u ng=1
MC2 VC VP  VT  VSS sg13_lv_nmos w=0.3u l=1u ng=1
MC3 VM VM  VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MC4 VC VM  VDD VDD sg13_lv_pmos w=0.3u l=1u ng=1
MCT VT VP  VSS VSS sg13_lv_nmos w=0.15u l=4u ng=1
* the output inverter, three stages: the comparator's slow VC becomes a clean
* edge for the next delay cell and the flip-flop (OUT = not VC)
MO1N VO1 VC  VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MO1P VO1 VC  VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MO2N VO2 VO1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MO2P VO2 VO1 VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MO3N OUT VO2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MO3P OUT VO2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
.ENDS frast_pdly
