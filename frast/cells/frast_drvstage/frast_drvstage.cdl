* frast_drvstage: the driving stage (hand-written): the PAD trackers and
* three stacked paths.  Paper: 2×VDD output buffer paper,
* Section II-D, Fig. 5; the trackers and the three-high paths:
* studies/drvstage/table.md (candidate c18).  GN3 and GP3, the top gates
* every path shares, are ports too: they run on Metal3 tracks through the
* stage, so stages abutted share them as they share PAD.
.INCLUDE ../frast_casbias/frast_casbias.cdl
.INCLUDE ../frast_drvslice/frast_drvslice.cdl
.SUBCKT frast_drvstage IN1_0 IN4_0 IN1_1 IN4_1 IN1_2 IN4_2 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS
XB PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
X0 IN1_0 IN4_0 VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice
X1 IN1_1 IN4_1 VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice
X2 IN1_2 IN4_2 VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice
.ENDS frast_drvstage
