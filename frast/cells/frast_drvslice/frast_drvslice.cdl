* frast_drvslice: one stacked driver path of the driving stage (hand-written).
* Paper: ../shared/reference/000_4694ac11168ebfa7.txt, Section II-D, Fig. 5.
* MP1 NWell on IOVDD; MP2 NWell tied to its own source NP; MN2, MN1 in the
* p-substrate (IOVSS).  w is the total width (2 fingers x 1.0 um).
.SUBCKT frast_drvslice VG1 VG2 V09 VG4 PAD IOVDD IOVSS
MP1 NP  VG1 IOVDD IOVDD sg13_lv_pmos w=2u l=0.13u ng=2
MP2 PAD VG2 NP    NP    sg13_lv_pmos w=2u l=0.13u ng=2
MN2 PAD V09 NN    IOVSS sg13_lv_nmos w=2u l=0.13u ng=2
MN1 NN  VG4 IOVSS IOVSS sg13_lv_nmos w=2u l=0.13u ng=2
.ENDS frast_drvslice
