* frast_casbias: the PAD trackers of the driving stage (hand-written).
* From the study's chosen netlist (studies/drvstage/chosen.cir, candidate
* c18; studies/drvstage/table.md): GN3 = max(VDD, PAD - Vtn) for the slices'
* MN3 gates, GP3 = min(VG2, PAD + |Vtp|) for their MP3 gates.  w is the total
* width; the finger counts are the layout's.  MHN and MLN sit in an NWell on
* GN3; MFN, MRN, MRN2 in an isolated p-well on NR; MHP and MLP in an
* isolated p-well on GP3; MFP, MRP, MRP2 in an NWell on NRP.
.SUBCKT frast_casbias PAD VDD VG2 GN3 GP3 IOVDD IOVSS
MHN  GN3 PAD VDD GN3 sg13_lv_pmos w=4u l=0.13u ng=2
MFN  PAD PAD GN3 NR  sg13_lv_nmos w=3u l=0.13u ng=1
MRN  PAD GN3 NR  NR  sg13_lv_nmos w=6u l=0.13u ng=2
MRN2 GN3 PAD NR  NR  sg13_lv_nmos w=6u l=0.13u ng=2
MHP  GP3 PAD VG2 GP3 sg13_lv_nmos w=4u l=0.13u ng=2
MFP  PAD PAD GP3 NRP sg13_lv_pmos w=6u l=0.13u ng=3
MRP  PAD GP3 NRP NRP sg13_lv_pmos w=3u l=0.13u ng=2
MRP2 GP3 PAD NRP NRP sg13_lv_pmos w=3u l=0.13u ng=2
* leakers: long and narrow
MLN  VDD VDD GN3 GN3 sg13_lv_pmos w=0.15u l=2u ng=1
MLP  VG2 VG2 GP3 GP3 sg13_lv_nmos w=0.15u l=2u ng=1
* the isolated p-wells (isolbox: p-well, its nBuLay tub, the substrate; the
* kit's LVS names no net on the tub, so each is an inner net here); a, p as
* the kit's LVS measures them (frast.isolation.isolbox_ap)
D1 NR  TUB1 IOVSS isolbox a=55.9295p p=30.32u
D2 GP3 TUB2 IOVSS isolbox a=47.1381p p=28.04u
* hold capacitors: MIM (cap_cmim: top plate first), 80 fF and 100 fF at the
* kit's 1.5 fF/um2 + 0.04 fF/um
CGN3 GN3 VDD cap_cmim w=10.02u l=5.24u m=1
CGP3 GP3 VG2 cap_cmim w=10.02u l=6.57u m=1
.ENDS frast_casbias
