* frast_vg2det: the Vg2 generator of the 2xVDD output pad (hand-written
* candidate of the schematic-level study studies/vg2det/: README.md says
* what was decided and why, table.md has the figures).  Paper: 2×VDD output
* buffer paper, Section II-D 2), Fig. 6 (the Vg2 Generator, a VDDIO
* detector), built for this project's driving stage (frast_drvstage), whose
* benches hold VG2 at VDDIO - VDD in the 2 x VDD mode, at 0 in the 1 x VDD
* mode and at clamp(VDDIO - VDD, 0, VDD) while the supplies ramp
* (frast/cells/frast_drvstage/cell.py levels(), power_up()).
*
* What it gives: VG2 = max(0, VDDIO - VDD), the stage's own power-up
* assumption, in both modes and in between, with no switch.  A VG2 that
* jumps from 0 somewhere between the two VDDIO bands would leave the
* stage's IOVDD-to-VG2 pairs (MD1P, MBP, MD1N) at VDDIO until it jumps,
* and VG2 = 0 at VDDIO 1.32 V already puts MD1P at 1.35 V (table.md).
*
* How: VG2 is regulated so that a pMOS with its gate on VG2 and its source
* on IOVDD (MS) carries the current of a pMOS with its gate on IOVSS and its
* source on VDD (MR): equal currents, equal source-gate voltages, IOVDD -
* VG2 = VDD.  Both drains sit an nMOS diode's Vgs above their low rail (MNB
* under MR, MNJ under MS, the same size and current), so MS and MR see the
* same drain-source voltage in either mode; both are long (4 um) so that
* what is left matters little.  At U a copy of MR's current (MNB2, crossing
* up through MNBC/MNBC2 into the diode MPD1, mirrored by MPD2) meets a copy
* of MS's (MNJ2); what MS carries in excess flows in the diode MPU0 and is
* mirrored 100 times into VG2 by MPU: a VG2 below its level pulls up hard.
* MNK (with its cascode MNKC) sinks a constant 5 x MR's current from VG2:
* the quiescent current MPU supplies (so that U's diode is never starved)
* and VG2's pull-down.  With VDDIO below VDD, MS carries less than MR at any
* VG2 >= 0: MPU is off and MNK holds VG2 at a few 10 mV.  MS is 4 % narrower
* than MR: it takes back the copies' own error (MPD2's, MNB2's and MNJ2's
* drains sit elsewhere than their diodes'), which left VG2 some 30 mV high.
*
* Every device stays within one supply's width: those on VG2 and IOVDD (MS,
* MPD1, MPD2, MPU0, MPU, MNJ, MNJ2, MCDEC) between IOVDD and VG2, VDD apart;
* MR, MNB, MNB2, MNK between VDD or VG2 and IOVSS.  The two nets that cross,
* H (from NC) and VG2 (from KC), each through an nMOS cascode in an isolated
* p-well on its source: MNKC gated by VDD; MNBC by VDD in parallel with
* MNBC2 by VG2, so that NC follows the higher of the two and MNBC's drain
* (H, IOVDD - 0.5 V) stays within the limit at VDDIO 2.64 V (VG2 1.44 V).
* MNBC, MNBC2 are small: VDD's own ramp couples little into NC's p-well
* while its ring (IOVDD) is still at 0.  MNJ and MNJ2 sit in an isolated
* p-well on VG2 (their source; their drains reach VDDIO).
*
* The decoupling: PAD's edges push and pull up to 1.3 pC through the stage
* (GP3's hold MIMs on VG2, MHP, MD1N discharging VG1) within a nanosecond;
* MCDEC (pMOS, gate on VG2, channel and well on IOVDD: VDD across it in the
* 2 x VDD mode, VDDIO in the 1 x VDD mode) and CDECS (MIM to IOVSS: no gate
* oxide, VG2 reaches VDDIO - VDD = 1.44 V at VDDIO 2.64 V) hold VG2 within
* 70 mV while the regulator recovers.  Split between IOVDD and IOVSS so
* that a 10 ns VDDIO ramp, faster than the regulator, moves VG2 by about
* half of it (the MOS half is the larger: it is weak until its channel
* forms).
*
* w is the total width, ng the fingers; isolated p-wells are the kit's
* isolbox (p-well, its nBuLay tub, the substrate; a, p of the nBuLay, not
* yet drawn: the study's sizes; the kit's LVS names no net on the tub, so
* each is an inner net here, tied to IOVDD by its ring as the stage's are).
.SUBCKT frast_vg2det VG2 VDD IOVDD IOVSS
* the reference: a pMOS at source-gate VDD, and its current as the nMOS
* diode MNB's gate NB
MR    NB   IOVSS VDD   VDD   sg13_lv_pmos w=0.5u l=4u ng=1
MNB   NB   NB    IOVSS IOVSS sg13_lv_nmos w=4u l=1u ng=2
* MR's current up into the IOVDD..VG2 domain; the crossing MNBC, MNBC2:
* NC follows the higher of VDD and VG2
MNB2  NC   NB    IOVSS IOVSS sg13_lv_nmos w=4u l=1u ng=2
MNBC  H    VDD   NC    NC    sg13_lv_nmos w=0.5u l=0.5u ng=1
MNBC2 H    VG2   NC    NC    sg13_lv_nmos w=0.5u l=0.5u ng=1
MPD1  H    H     IOVDD IOVDD sg13_lv_pmos w=8u l=1u ng=4
MPD2  U    H     IOVDD IOVDD sg13_lv_pmos w=8u l=1u ng=4
* the sense: a pMOS at source-gate IOVDD - VG2, its drain held as MR's
* (0.48 um: 4 % narrower than MR)
MS    J    VG2   IOVDD IOVDD sg13_lv_pmos w=0.48u l=4u ng=1
MNJ   J    J     VG2   VG2   sg13_lv_nmos w=4u l=1u ng=2
MNJ2  U    J     VG2   VG2   sg13_lv_nmos w=4u l=1u ng=2
* U: MS's excess over MR, mirrored 100 times into VG2 (MPU 100 x MPU0)
MPU0  U    U     IOVDD IOVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MPU   VG2  U     IOVDD IOVDD sg13_lv_pmos w=30u l=0.13u ng=10
* the constant sink, 5 x MR's current (MNK 5 x MNB), cascoded (VG2 reaches 1.44 V)
MNK   KC   NB    IOVSS IOVSS sg13_lv_nmos w=20u l=1u ng=10
MNKC  VG2  VDD   KC    KC    sg13_lv_nmos w=20u l=1u ng=10
* decoupling: MCDEC (about 11 pF) to IOVDD, CDECS (MIM, 7.35 pF at
* cap_typ) to IOVSS
MCDEC IOVDD VG2  IOVDD IOVDD sg13_lv_pmos w=90u l=10u ng=9
CDECS VG2  IOVSS cap_cmim w=70u l=70u m=1
* isolated p-wells
DNC   NC   TUBNC IOVSS isolbox a=25p p=20u
DJ    VG2  TUBJ  IOVSS isolbox a=49p p=28u
DKC   KC   TUBKC IOVSS isolbox a=49p p=28u
.ENDS frast_vg2det
