* vg1ls.cir: the candidate Vg1 generator of issue 17, pre-layout (hand-written;
* studies/vg1ls/study.py simulates this file as it stands and table.md holds its
* figures).  Paper: 2xVDD output buffer paper, Section II-D, 3) (Fig. 7): three
* level shifters, Vg1a/b/c from Pa/Pb/Pc.  Built for this project's stage
* (frast_drvstage): each output drives its slice's IN1 (the VG1 predriver MD1P,
* MD1N), swinging between VG2 (VDDIO - VDD in the 2xVDD mode, 0 in the 1xVDD
* mode) and VDDIO.
*
* Sense: non-inverting.  Px = 1 (VDD) gives Vg1x = VDDIO, the stage's IN1 = 1,
* which turns path x's pull-up on; Px = 0 gives Vg1x = VG2 (pull-up off), the
* level the stage's power_up() assumes while the core holds its outputs at 0.
*
* Why not the paper's circuit or a cascoded cross-coupled shifter: with VDDIO at
* 2.64 V, VG2 = 1.44 V and V09 = VDD = 1.2 V, a node at VG2 and a node at 0, or
* a node at VDDIO and a gate at V09, are 1.44 V apart; a cascode biased by V09
* or VG2 always leaves one device (its drain node left at VDDIO, or its source
* pulled to 0 under an output held at VG2) with more than 1.32 V.  Here the
* transfer is a current: the input side pulls a current through a stack of
* diodes and a V09 follower out of a pMOS diode at VDDIO, and pMOS mirrors
* carry it into the output's domain.  Every stack node is set by a current
* (a small keep-alive current in each branch at all times), never left
* floating at a rail.
*
* One drawing for the three paths: vg1ls_shifter is the same for a, b and c;
* only the last inverter (MB2P/MB2N) is sized per path, 0.5 um / 0.25 um per
* unit of the path's strength (frast/cells/frast_drvstage/paths.toml: a, b, c =
* 17, 2, 4), like the slices' own predriver, so each output drives its IN1
* (MD1P + MD1N: 25.5, 3 and 6 um of gate) at the same fanout.
* M cards: Mname D G S B model w=<total width> l=<L> ng=<fingers>.
* Isolated p-wells are the kit's isolbox (p-well, its nBuLay/NWell ring, the
* substrate IOVSS), as studies/drvstage/chosen.cir writes them; each ring on
* IOVDD but the A wells', on VDD (below).

* The keep-alive bias, one for the cell: a long pMOS from VDD into a diode
* nMOS; every branch mirrors it (MNK: about 1/13 of it always; MNWB: about
* 3/5 of it while its input selects the branch).  Costs VDD current once.
* Start-up: MBS pulls VB to VDD until X, a MOS capacitor charged through the
* long MXR, has risen after VDD.  At power-up with VDD
* first, V09 rises with VDD while IOVDD is still 0 and couples each branch's
* nodes up through MNCn's and MNBn's gates; the mirrored bias alone comes
* up far slower than a 10 ns VDD ramp (VB's gates charged by MBR alone), and the nodes forward-bias their isolated p-wells into their
* rings at IOVDD (0.41-0.47 V in this study without the start-up).  MXC is
* large so that MBS turning on (its channel's charge) does not pull X below
* IOVSS.
.SUBCKT vg1ls_bias VB VDD IOVSS
MBR VB IOVSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
MBD VB VB IOVSS IOVSS sg13_lv_nmos w=2u l=1u ng=1
MXR X IOVSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
MXC IOVSS X IOVSS IOVSS sg13_lv_nmos w=4u l=4u ng=1
MBS VB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS vg1ls_bias

* One shifter, P (0/VDD) to Q (the output inverted, VG2..VDDIO).
.SUBCKT vg1ls_shifter P Q VB VG2 V09 VDD IOVDD IOVSS
* core side (VDD domain): the input buffered (PB = not P, PP = P) and each
* delayed by an RC: a fast inverter through an always-on long pass pair into
* a MOS capacitor.  An RC rather than a chain of long inverters: a slow
* inverter fed a fast edge throws its output past VDD by its own channel
* charge (0.24 V in this study's first delay line).
MI1N PB P IOVSS IOVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MI1P PB P VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MI2N PP PB IOVSS IOVSS sg13_lv_nmos w=0.3u l=0.13u ng=1
MI2P PP PB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1
MRAN DA VDD PB IOVSS sg13_lv_nmos w=0.15u l=1u ng=1
MRAP DA IOVSS PB VDD sg13_lv_pmos w=0.15u l=1u ng=1
MCA IOVSS DA IOVSS IOVSS sg13_lv_nmos w=1.5u l=1.5u ng=1
MRBN DB VDD PP IOVSS sg13_lv_nmos w=0.15u l=1u ng=1
MRBP DB IOVSS PP VDD sg13_lv_pmos w=0.15u l=1u ng=1
MCB IOVSS DB IOVSS IOVSS sg13_lv_nmos w=1.5u l=1.5u ng=1
*
* Two branches, one per input level: branch 1 draws its current while P = 1,
* branch 2 while P = 0.  Each is, from VDDIO down:
*   MPDn  the pMOS diode whose gate MDn the mirrors copy;
*   MND1n, MND2n  two nMOS diodes, each bypassed by an nMOS on V09 (MNB1n,
*     MNB2n) that conducts only when the node below is under V09 - Vtn, i.e.
*     in the 1xVDD mode, where VDDIO has no room for two more thresholds;
*   MNCn  the V09 follower: An stays under V09 - Vtn, so the input devices
*     below never see more than VDD;
*   the input side: MNKn (keep-alive, always), MNWn + MNWBn (the selected
*     level's current), MNSn + MNTn (the edge's pulse: the input and its
*     inverted delayed copy in series, for the RC's time).
* The diodes take the drop VDDIO - V09 in the 2xVDD mode: with the keep-alive
* current each diode holds about a threshold, so En2 sits near VDDIO - 3 Vt
* and the follower MNCn, whose source falls to about V09 - Vt - ov when the
* pulse starts, never has more than VDD across it; the diodes themselves
* never carry more than Vt + ov.  Their p-wells are isolated, each on its
* device's source (E1n, E2n, An).  The E wells' rings are on IOVDD (E1n and
* E2n sit up to VDDIO - 2 Vt) and larger than the devices need (5 x 5 um):
* their capacitance to the ring holds them down while V09 rises before
* IOVDD at power-up.  The A wells' rings are on VDD: An never rises above
* V09 - Vtn, and a ring on IOVDD would couple An up with a fast VDDIO ramp
* (to 1.9 V in this study), past what the input devices below may see.
MPD1 MD1 MD1 IOVDD IOVDD sg13_lv_pmos w=2u l=0.3u ng=1
MND11 MD1 MD1 E11 E11 sg13_lv_nmos w=1u l=0.13u ng=1
MNB11 MD1 V09 E11 E11 sg13_lv_nmos w=0.5u l=0.13u ng=1
MND21 E11 E11 E21 E21 sg13_lv_nmos w=1u l=0.13u ng=1
MNB21 E11 V09 E21 E21 sg13_lv_nmos w=0.5u l=0.13u ng=1
MNC1 E21 V09 A1 A1 sg13_lv_nmos w=4u l=0.13u ng=1
MNK1 A1 VB IOVSS IOVSS sg13_lv_nmos w=0.15u l=1u ng=1
MNW1 A1 PP W1 IOVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNWB1 W1 VB IOVSS IOVSS sg13_lv_nmos w=1.2u l=1u ng=1
MNS1 A1 PP S1 IOVSS sg13_lv_nmos w=2u l=0.13u ng=1
MNT1 S1 DA IOVSS IOVSS sg13_lv_nmos w=2u l=0.13u ng=1
XISOE11 E11 IOVDD IOVSS isolbox l=5u w=5u
XISOE21 E21 IOVDD IOVSS isolbox l=5u w=5u
XISOA1 A1 VDD IOVSS isolbox l=3u w=3u
MPD2 MD2 MD2 IOVDD IOVDD sg13_lv_pmos w=2u l=0.3u ng=1
MND12 MD2 MD2 E12 E12 sg13_lv_nmos w=1u l=0.13u ng=1
MNB12 MD2 V09 E12 E12 sg13_lv_nmos w=0.5u l=0.13u ng=1
MND22 E12 E12 E22 E22 sg13_lv_nmos w=1u l=0.13u ng=1
MNB22 E12 V09 E22 E22 sg13_lv_nmos w=0.5u l=0.13u ng=1
MNC2 E22 V09 A2 A2 sg13_lv_nmos w=4u l=0.13u ng=1
MNK2 A2 VB IOVSS IOVSS sg13_lv_nmos w=0.15u l=1u ng=1
MNW2 A2 PB W2 IOVSS sg13_lv_nmos w=0.15u l=0.13u ng=1
MNWB2 W2 VB IOVSS IOVSS sg13_lv_nmos w=1.2u l=1u ng=1
MNS2 A2 PB S2 IOVSS sg13_lv_nmos w=2u l=0.13u ng=1
MNT2 S2 DB IOVSS IOVSS sg13_lv_nmos w=2u l=0.13u ng=1
XISOE12 E12 IOVDD IOVSS isolbox l=5u w=5u
XISOE22 E22 IOVDD IOVSS isolbox l=5u w=5u
XISOA2 A2 VDD IOVSS isolbox l=3u w=3u
*
* The output's domain (VG2..VDDIO): branch 1's mirror pushes O up, branch 2's
* mirror feeds a diode nMOS on VG2 whose mirror pulls O down.  The two
* currents are compared on O, no latch: the selected branch carries the
* keep-alive plus the selected level's current (about 9 times the
* keep-alive), so O has one DC state for each input level (none for the
* operating point to pick wrongly, at power-up or in a held state), and each
* edge's pulse moves O fast.  Both mirror gains are 2.  The nMOS mirror is
* 0.5 um long: at L = 0.13 um its drain-induced barrier lowering, with MNM2
* saturated at O - VG2 and its diode MNN2 at a threshold, raised the pull
* until it matched the push at mos_ff 125 C and O sat 0.38 V under VDDIO
* (MB1 then drew 15 uA through both its devices, each shifter).
MPM1 O MD1 IOVDD IOVDD sg13_lv_pmos w=4u l=0.3u ng=1
MPN2 N2 MD2 IOVDD IOVDD sg13_lv_pmos w=2u l=0.3u ng=1
MNN2 N2 N2 VG2 VG2 sg13_lv_nmos w=1u l=0.5u ng=1
MNM2 O N2 VG2 VG2 sg13_lv_nmos w=2u l=0.5u ng=1
* O to Q: an inverter in the output's domain, restoring O's levels
MB1P Q O IOVDD IOVDD sg13_lv_pmos w=2u l=0.13u ng=1
MB1N Q O VG2 VG2 sg13_lv_nmos w=1u l=0.13u ng=1
XISOG VG2 IOVDD IOVSS isolbox l=5u w=5u
.ENDS vg1ls_shifter

* The Vg1 generator: the bias, three shifters and each path's last inverter
* (VG2..VDDIO), 0.5 um pMOS and 0.25 um nMOS per unit of the path's strength.
.SUBCKT frast_vg1ls Pa Pb Pc Vg1a Vg1b Vg1c VG2 V09 VDD IOVDD IOVSS
XBI VB VDD IOVSS vg1ls_bias
Xa Pa Qa VB VG2 V09 VDD IOVDD IOVSS vg1ls_shifter
Xb Pb Qb VB VG2 V09 VDD IOVDD IOVSS vg1ls_shifter
Xc Pc Qc VB VG2 V09 VDD IOVDD IOVSS vg1ls_shifter
MB2Pa Vg1a Qa IOVDD IOVDD sg13_lv_pmos w=8.5u l=0.13u ng=17
MB2Na Vg1a Qa VG2 VG2 sg13_lv_nmos w=4.25u l=0.13u ng=17
MB2Pb Vg1b Qb IOVDD IOVDD sg13_lv_pmos w=1u l=0.13u ng=2
MB2Nb Vg1b Qb VG2 VG2 sg13_lv_nmos w=0.5u l=0.13u ng=2
MB2Pc Vg1c Qc IOVDD IOVDD sg13_lv_pmos w=2u l=0.13u ng=4
MB2Nc Vg1c Qc VG2 VG2 sg13_lv_nmos w=1u l=0.13u ng=4
XISOO VG2 IOVDD IOVSS isolbox l=5u w=5u
.ENDS frast_vg1ls
