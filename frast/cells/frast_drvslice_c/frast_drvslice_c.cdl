* frast_drvslice_c: path c of the driving stage, strength 4 (hand-written): a
* three-high stacked path, its bleeders and the last, slew-limited predriver
* stage of each side.  Paper: 2×VDD output buffer paper, Section II-D,
* Fig. 5, the paths weighted as in Section II-C.  The third device per side,
* the PAD-tracking top gates (GP3, GN3, from frast_casbias), the bleeders
* and the slow turn-on: the study's chosen candidate c18
* (studies/drvstage/table.md, chosen.cir).  Strength 4: the stack and the
* last predriver stages 4 times the first slice's (frast/cells/
* frast_drvstage/paths.toml; frast/cells/frast_drvstage/slice.py says how
* they are drawn); the bleeders as in every path.  w is the total width
* (fingers x width per finger), ng the fingers.  MP3 is twice the study's
* width: one path pulling up alone overstressed it (slice.py says why).
.SUBCKT frast_drvslice_c IN1 IN4 VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS
* the stack: every bulk is its device's own source.  MP3 and MP2 in NWells
* tied to NP2 and NP1, MP1 in the IOVDD NWell, MN1 in the substrate.
MP1  NP1  VG1   IOVDD IOVDD sg13_lv_pmos w=24u l=0.13u ng=8
MP2  NP2  VG2   NP1   NP1   sg13_lv_pmos w=24u l=0.13u ng=8
MP3  PAD  GP3   NP2   NP2   sg13_lv_pmos w=48u l=0.13u ng=8
MN3  PAD  GN3   NN2   NN2   sg13_lv_nmos w=24u l=0.13u ng=8
MN2  NN2  V09   NN1   NN1   sg13_lv_nmos w=16u l=0.13u ng=8
MN1  NN1  VG4   IOVSS IOVSS sg13_lv_nmos w=16u l=0.13u ng=8
* bleeders: a small static current through the inner nodes, so a held
* state's NN1 and NP1 sit where the study put them, not where leakage drifts
MBN  NN1  V09   IOVSS IOVSS sg13_lv_nmos w=0.15u l=10u ng=1
MBP  NP1  VG2   IOVDD IOVDD sg13_lv_pmos w=0.15u l=10u ng=1
* VG4's last predriver stage (VDD domain): a strong turn-off (MD4N), a weak
* turn-on (MD4P in series with the always-on long MD4R, in its own NWell X4)
MD4N VG4  IN4   IOVSS IOVSS sg13_lv_nmos w=2u l=0.13u ng=4
MD4P X4   IN4   VDD   VDD   sg13_lv_pmos w=2u l=0.13u ng=4
MD4R VG4  IOVSS X4    X4    sg13_lv_pmos w=1.2u l=0.3u ng=4
* VG1's last predriver stage (IOVDD..VG2): a strong turn-off (MD1P), a weak
* turn-on (MD1N in series with the always-on long MD1R), each nMOS in an
* isolated p-well tied to its source
MD1P VG1  IN1   IOVDD IOVDD sg13_lv_pmos w=4u l=0.13u ng=4
MD1N X1   IN1   VG2   VG2   sg13_lv_nmos w=2u l=0.13u ng=4
MD1R VG1  IOVDD X1    X1    sg13_lv_nmos w=1.2u l=0.3u ng=4
* the isolated p-wells (isolbox: the p-well, its nBuLay tub, the substrate;
* the kit's LVS names no net on the tub, so each is an inner net here): a and
* p of the nBuLay with the 1 um Recog.diode patch, as the kit's LVS measures
* them (frast.isolation.isolbox_ap of the drawn rings)
D2  NN1 TUB2  IOVSS isolbox a=40.0566p p=25.7400u
D3  NN2 TUB3  IOVSS isolbox a=46.9166p p=27.7400u
D1N VG2 TUB1N IOVSS isolbox a=20.9742p p=18.6600u
D1R X1  TUB1R IOVSS isolbox a=22.8050p p=19.6200u
.ENDS frast_drvslice_c
