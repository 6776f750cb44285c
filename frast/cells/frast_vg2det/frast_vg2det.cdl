* frast_vg2det: the Vg2 generator of the 2xVDD output pad (hand-written;
* the candidate of the schematic-level study studies/vg2det/, whose
* README.md says what was decided and why).  Paper: 2×VDD output buffer
* paper, Section II-D 2), Fig. 6 (the Vg2 Generator, a VDDIO detector),
* built for this project's driving stage (frast_drvstage).
*
* What it gives: VG2 = max(0, VDDIO - VDD) (spec [vg2]), in both modes and in
* between, with no switch: the stage's own power-up assumption.  A VG2 that
* jumps from 0 somewhere between the two VDDIO bands would leave the stage's
* IOVDD-to-VG2 pairs (MD1P, MBP, MD1N) at VDDIO until it jumps.
*
* How: VG2 is regulated so that a pMOS with its gate on VG2 and its source on
* IOVDD (MS) carries the current of a pMOS with its gate on IOVSS and its
* source on VDD (MR): equal currents, equal source-gate voltages, IOVDD - VG2
* = VDD.  Both drains sit an nMOS diode's Vgs above their low rail (MNB under
* MR, MNJ under MS), so MS and MR see the same drain-source voltage in either
* mode; both are 4 um long.  At U a copy of MR's current (MNB2, crossing up
* through MNBC/MNBC2 into the diode MPD1, mirrored by MPD2) meets a copy of
* MS's (MNJ2); what MS carries in excess flows in the diode MPU0 and is
* mirrored 100 times into VG2 by MPU.  MNK (with its cascode MNKC) sinks a
* constant 5 x MR's current from VG2.  With VDDIO below VDD, MS carries less
* than MR at any VG2 >= 0: MPU is off and MNK holds VG2 at a few 10 mV.  MS
* is 4 % narrower than MR: it takes back the copies' own error.
*
* Every device stays within one supply's width: those on VG2 and IOVDD
* between IOVDD and VG2; MR, MNB, MNB2, MNK between VDD or VG2 and IOVSS.
* The two nets that cross, H (from NC) and VG2 (from KC), each through an
* nMOS cascode in an isolated p-well on its source: MNKC gated by VDD; MNBC
* by VDD in parallel with MNBC2 by VG2, so that NC follows the higher of the
* two.  MNJ and MNJ2 sit in an isolated p-well on VG2.
*
* The decoupling: PAD's edges push and pull charge into VG2 through the stage
* within a nanosecond; MCDEC (pMOS, gate on VG2, channel and well on IOVDD)
* and CDECS (MIM to IOVSS: no gate oxide, VG2 reaches 1.44 V) hold VG2 while
* the regulator recovers, split between IOVDD and IOVSS so that a 10 ns
* VDDIO ramp, faster than the regulator, leaves VG2 near VDDIO / 2.  CDECS is
* what the pad slot's two lower iovss rail bands hold (six cap_cmim on the
* rail's Metal5, 5.7 pF at cap_typ); MCDEC is sized with it in the study's
* ratio (700 um2 of gate).
*
* w is the total width, ng the fingers (the layout's); the isolated p-wells
* are the kit's isolbox (p-well, its nBuLay tub, the substrate; a, p of the
* drawn nBuLay as the kit's LVS measures them, frast.isolation.isolbox_ap);
* the kit's LVS names no net on the tub, so each is an inner net here, its
* ring tied to IOVDD in the layout.
.SUBCKT frast_vg2det VG2 VDD IOVDD IOVSS
* the reference and its diode
MR    NB   IOVSS VDD   VDD   sg13_lv_pmos w=0.5u l=4u ng=1
MNB   NB   NB    IOVSS IOVSS sg13_lv_nmos w=4u l=1u ng=2
* MR's current up into the IOVDD..VG2 domain
MNB2  NC   NB    IOVSS IOVSS sg13_lv_nmos w=4u l=1u ng=2
MNBC  H    VDD   NC    NC    sg13_lv_nmos w=0.5u l=0.5u ng=1
MNBC2 H    VG2   NC    NC    sg13_lv_nmos w=0.5u l=0.5u ng=1
MPD1  H    H     IOVDD IOVDD sg13_lv_pmos w=8u l=1u ng=4
MPD2  U    H     IOVDD IOVDD sg13_lv_pmos w=8u l=1u ng=4
* the sense (4 % narrower than MR) and its diode
MS    J    VG2   IOVDD IOVDD sg13_lv_pmos w=0.48u l=4u ng=1
MNJ   J    J     VG2   VG2   sg13_lv_nmos w=4u l=1u ng=2
MNJ2  U    J     VG2   VG2   sg13_lv_nmos w=4u l=1u ng=2
* MS's excess over MR, mirrored 100 times into VG2
MPU0  U    U     IOVDD IOVDD sg13_lv_pmos w=0.3u l=0.13u ng=1
MPU   VG2  U     IOVDD IOVDD sg13_lv_pmos w=30u l=0.13u ng=10
* the constant sink, 5 x MR's current, cascoded
MNK   KC   NB    IOVSS IOVSS sg13_lv_nmos w=20u l=1u ng=10
MNKC  VG2  VDD   KC    KC    sg13_lv_nmos w=20u l=1u ng=10
* decoupling: MCDEC to IOVDD, CDECS (six MIMs on the iovss rail) to IOVSS
MCDEC IOVDD VG2  IOVDD IOVDD sg13_lv_pmos w=87.5u l=8u ng=7
CDECS VG2 IOVSS cap_cmim w=23.9u l=26.6u m=6
* isolated p-wells
DNC   NC   TUBNC IOVSS isolbox a=28.15035p p=21.99u
DJ    VG2  TUBJ  IOVSS isolbox a=59.72345p p=32.51u
DKC   KC   TUBKC IOVSS isolbox a=99.98675p p=46.37u
.ENDS frast_vg2det
