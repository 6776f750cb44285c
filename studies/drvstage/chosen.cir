* chosen.cir: the driving-stage slice and cascode-gate tracker chosen by the
* schematic-level study (studies/drvstage/study.py, candidate c18: c16 with faster turn-on (weak devices L = 0.3 um)).
* M cards: Mname D G S B model w=<total width> l=<L> ng=<fingers>.
* Isolated p-wells are kit isolbox devices (isolbox isosub NWell bn; libs.tech/ngspice/
* models/diodes.lib via cornerDIO.lib dio_tt): terminal 1 the p-well net (named below),
* 2 its nBuLay/NWell ring (on IOVDD), 3 the substrate (IOVSS).
* The stage is 3 frast_drvslice in parallel sharing one frast_casbias.
* The hold capacitors CGN3/CGP3 are ideal here; a MIM capacitor (cap_cmim) in the layout.
* frast_drvslice (candidate c18): 3-high stack per side, top gates GN3/GP3 from the tracker,
* middle gates static (V09 = VDD, VG2 = VDDIO - VDD).
* Isolated p-well PWN2 (nBuLay + NWell ring on IOVDD): MN2 only, tied to NN1 (MN2's source).
* Isolated p-well PWN3 (nBuLay + NWell ring on IOVDD): MN3 only, tied to NN2 (MN3's source).
* MP1 NWell on IOVDD; MP2 NWell tied to NP1 (its source); MP3 NWell tied to NP2 (its source).
.SUBCKT frast_drvslice IN1 IN4 VG2 V09 GN3 GP3 PAD IOVDD VDD IOVSS
MP1 NP1 VG1 IOVDD IOVDD sg13_lv_pmos w=6u l=0.13u ng=6
MP2 NP2 VG2 NP1 NP1 sg13_lv_pmos w=6u l=0.13u ng=6
MP3 PAD GP3 NP2 NP2 sg13_lv_pmos w=6u l=0.13u ng=6
MN3 PAD GN3 NN2 NN2 sg13_lv_nmos w=6u l=0.13u ng=6
MN2 NN2 V09 NN1 NN1 sg13_lv_nmos w=4u l=0.13u ng=4
MN1 NN1 VG4 IOVSS IOVSS sg13_lv_nmos w=4u l=0.13u ng=4
XISO_PWN2 NN1 IOVDD IOVSS isolbox l=4u w=4u
XISO_PWN3 NN2 IOVDD IOVSS isolbox l=4u w=4u
* Bleeders: a small static current down the inner nodes so the held states have
* defined inner voltages (NN1 ~ VDD - Vtn, NN2 ~ GN3 - Vtn; NP1 ~ VG2 + |Vtp|, NP2 ~ GP3 + |Vtp|)
* instead of whatever the well and subthreshold leakages make of them.
MBN NN1 V09 IOVSS IOVSS sg13_lv_nmos w=0.15u l=10u ng=1
MBP NP1 VG2 IOVDD IOVDD sg13_lv_pmos w=0.15u l=10u ng=1
* Last predriver stages, slew-limited turn-on: weak in the direction that turns
* the output device on, strong in the direction that turns it off.
* VG4 driver (VDD..IOVSS): IN4 low turns MN1 on through the weak pull-up (MD4P, or MD4P+MD4R).
MD4N VG4 IN4 IOVSS IOVSS sg13_lv_nmos w=0.5u l=0.13u ng=1
* The weak side is a normal switch in series with an always-on long-L device, so the
* input edge does not kick the output through the weak device's large gate.
MD4P X4 IN4 VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
* MD4R has its own NWell tied to X4 (its source), so VG4 kicked below IOVSS does not
* stress it against VDD.
MD4R VG4 IOVSS X4 X4 sg13_lv_pmos w=0.3u l=0.3u ng=1
* VG1 driver (IOVDD..VG2): IN1 high turns MP1 on through the weak pull-down (MD1N, or MD1N+MD1R).
* Isolated p-well PWD1 (nBuLay + NWell ring on IOVDD): MD1N only, tied to VG2 (its source).
MD1P VG1 IN1 IOVDD IOVDD sg13_lv_pmos w=1u l=0.13u ng=1
MD1N X1 IN1 VG2 VG2 sg13_lv_nmos w=0.5u l=0.13u ng=1
* Isolated p-well PWX1 (nBuLay + NWell ring on IOVDD): MD1R only, tied to X1 (its source).
MD1R VG1 IOVDD X1 X1 sg13_lv_nmos w=0.3u l=0.3u ng=1
XISO_PWX1 X1 IOVDD IOVSS isolbox l=3u w=3u
XISO_PWD1 VG2 IOVDD IOVSS isolbox l=3u w=3u
.ENDS frast_drvslice

* frast_casbias: the cascode-gate trackers shared by the three slices.
* GN3 = max(VDD, PAD - Vtn): MHN holds GN3 at VDD while PAD is low; the nMOS diode
* MFN pulls GN3 up to PAD - Vtn; MRN makes MFN's well NR = min(PAD, GN3 - Vtn)
* (with MRN2, when sel: NR = min(PAD, GN3), the lower of MFN's drain and source).
* Isolated p-well PWR (nBuLay + NWell ring on IOVDD): MFN, MRN (and MRN2), tied to NR.
* GP3 = min(VG2, PAD + |Vtp|): MHP holds GP3 at VG2 while PAD is high; the pMOS
* diode MFP pulls GP3 down to PAD + |Vtp|; MRP makes MFP's NWell NRP = max(PAD, GP3 + |Vtp|)
* (with MRP2, when sel: NRP = max(PAD, GP3)).
* Isolated p-well PWH (nBuLay + NWell ring on IOVDD): MHP (and the leaker MLP), tied to GP3.
* MHN (and the leaker MLN) NWell tied to GN3; MFP, MRP (and MRP2) share one NWell tied to NRP.
.SUBCKT frast_casbias PAD VDD VG2 GN3 GP3 IOVDD IOVSS
MHN GN3 PAD VDD GN3 sg13_lv_pmos w=4u l=0.13u ng=1
MFN PAD PAD GN3 NR sg13_lv_nmos w=3u l=0.13u ng=3
MRN PAD GN3 NR NR sg13_lv_nmos w=6u l=0.13u ng=1
MRN2 GN3 PAD NR NR sg13_lv_nmos w=6u l=0.13u ng=1
XISO_PWR NR IOVDD IOVSS isolbox l=3u w=3u
MHP GP3 PAD VG2 GP3 sg13_lv_nmos w=4u l=0.13u ng=1
XISO_PWH GP3 IOVDD IOVSS isolbox l=3u w=3u
MFP PAD PAD GP3 NRP sg13_lv_pmos w=6u l=0.13u ng=6
MRP PAD GP3 NRP NRP sg13_lv_pmos w=3u l=0.13u ng=1
MRP2 GP3 PAD NRP NRP sg13_lv_pmos w=3u l=0.13u ng=1
* Leakers: set the diodes' current so GN3 cannot creep up to PAD (nor GP3 down to PAD)
* by subthreshold current; each conducts only beyond a threshold from its rail.
* MLN: pMOS GN3 -> VDD, gate VDD, NWell GN3 (shares MHN's NWell).
MLN VDD VDD GN3 GN3 sg13_lv_pmos w=0.15u l=2u ng=1
* MLP: nMOS VG2 -> GP3, gate VG2, in PWH with MHP (bulk GP3).
MLP VG2 VG2 GP3 GP3 sg13_lv_nmos w=0.15u l=2u ng=1
* Hold capacitors (MIM, cap_cmim in the layout; ideal here): set how far the MN3/MP3
* gate charge drags GN3/GP3 when PAD is driven across from outside.
CGN3 GN3 VDD 80f
CGP3 GP3 VG2 100f
.ENDS frast_casbias
