* frast_vg1ls: the Vg1 generator (hand-written; the circuit of
* studies/vg1ls/vg1ls.cir, which says why each device is there).  Paper:
* 2xVDD output buffer paper, Section II-D, 3) (Fig. 7): three level shifters,
* Vg1a/b/c from Pa/Pb/Pc, non-inverting: Px = 1 (VDD) gives Vg1x = VDDIO,
* Px = 0 gives Vg1x = VG2.  VG2 and V09 are bias inputs from outside.
* As drawn: MNC1/MNC2 one finger of 4 um, MPM1 one finger of 4 um, the last
* inverters' fingers as cell.py B2_FINGERS gives them (a: 5 x 1.7 um
* pMOS, 5 x 0.85 um nMOS; b: 2 x 0.5, 1 x 0.5; c: 4 x 0.5, 2 x 0.5), the
* same widths and lengths as the study's.
* Isolated p-wells (isolbox: the p-well, its nBuLay tub, the substrate; the
* tub an inner net, as the kit's LVS extracts it) with the area and
* perimeter the kit's LVS measures of the drawn rings
* (frast.isolation.isolbox_ap): E11, E21, E12, E22 (rings on IOVDD), A1,
* A2 (rings on VDD) in each shifter; one VG2 well per path at the top level
* (MNN2, MNM2, MB1N and the path's MB2N; ring on IOVDD).

* The keep-alive bias, one for the cell, with its start-up (MBS, MXR, MXC).
.SUBCKT vg1ls_bias VB VDD IOVSS
MBR VB IOVSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
MBD VB VB IOVSS IOVSS sg13_lv_nmos w=2u l=1u ng=1
MXR X IOVSS VDD VDD sg13_lv_pmos w=0.15u l=10u ng=1
MXC IOVSS X IOVSS IOVSS sg13_lv_nmos w=4u l=4u ng=1
MBS VB X VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
.ENDS vg1ls_bias

* One shifter, P (0/VDD) to Q (the output inverted, VG2..VDDIO).
.SUBCKT vg1ls_shifter P Q VB VG2 V09 VDD IOVDD IOVSS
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
* branch 1 (draws its current while P = 1)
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
D11 E11 TUB11 IOVSS isolbox a=31.1186p p=22.66u
D21 E21 TUB21 IOVSS isolbox a=31.1186p p=22.66u
DA1 A1 TUBA1 IOVSS isolbox a=24.292p p=20.68u
* branch 2 (draws its current while P = 0)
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
D12 E12 TUB12 IOVSS isolbox a=31.1186p p=22.66u
D22 E22 TUB22 IOVSS isolbox a=31.1186p p=22.66u
DA2 A2 TUBA2 IOVSS isolbox a=24.292p p=20.68u
* the output's domain (VG2..VDDIO): the two currents compared on O, then
* an inverter restoring O's levels
MPM1 O MD1 IOVDD IOVDD sg13_lv_pmos w=4u l=0.3u ng=1
MPN2 N2 MD2 IOVDD IOVDD sg13_lv_pmos w=2u l=0.3u ng=1
MNN2 N2 N2 VG2 VG2 sg13_lv_nmos w=1u l=0.5u ng=1
MNM2 O N2 VG2 VG2 sg13_lv_nmos w=2u l=0.5u ng=1
MB1P Q O IOVDD IOVDD sg13_lv_pmos w=2u l=0.13u ng=1
MB1N Q O VG2 VG2 sg13_lv_nmos w=1u l=0.13u ng=1
.ENDS vg1ls_shifter

* The Vg1 generator: the bias, three shifters, each path's last inverter
* (0.5 um pMOS and 0.25 um nMOS per unit of the path's strength, paths.toml
* a, b, c = 17, 2, 4) and each path's VG2 well.
.SUBCKT frast_vg1ls Pa Pb Pc Vg1a Vg1b Vg1c VG2 V09 VDD IOVDD IOVSS
XBI VB VDD IOVSS vg1ls_bias
Xa Pa Qa VB VG2 V09 VDD IOVDD IOVSS vg1ls_shifter
Xb Pb Qb VB VG2 V09 VDD IOVDD IOVSS vg1ls_shifter
Xc Pc Qc VB VG2 V09 VDD IOVDD IOVSS vg1ls_shifter
MB2Pa Vg1a Qa IOVDD IOVDD sg13_lv_pmos w=8.5u l=0.13u ng=5
MB2Na Vg1a Qa VG2 VG2 sg13_lv_nmos w=4.25u l=0.13u ng=5
MB2Pb Vg1b Qb IOVDD IOVDD sg13_lv_pmos w=1u l=0.13u ng=2
MB2Nb Vg1b Qb VG2 VG2 sg13_lv_nmos w=0.5u l=0.13u ng=1
MB2Pc Vg1c Qc IOVDD IOVDD sg13_lv_pmos w=2u l=0.13u ng=4
MB2Nc Vg1c Qc VG2 VG2 sg13_lv_nmos w=1u l=0.13u ng=2
DGa VG2 TUBGa IOVSS isolbox a=84.1733p p=39.57u
DGb VG2 TUBGb IOVSS isolbox a=71.3665p p=35.53u
DGc VG2 TUBGc IOVSS isolbox a=74.5682p p=36.54u
.ENDS frast_vg1ls
