* frast_drvstage_array3: three stages abutted, every second one mirrored
* about its left edge (hand-written).  The rails and the Metal3 tracks
* (PAD, VG2, V09, VDD, and the trackers' GN3 and GP3, so the three
* trackers work in parallel) run through all of them; each stage's path inputs and inner nodes are its own, so a shape
* that reaches a neighbour (an NWell widened to the edge) shows as a short.
* Each stage brings its own hold MIMs (CGN3X, CGP3X in frast_drvstage.cdl),
* on the shared GN3, GP3, VDD and VG2.
.INCLUDE frast_drvstage.cdl
.SUBCKT frast_drvstage_array3 IN1_0_0 IN4_0_0 IN1_1_0 IN4_1_0 IN1_2_0 IN4_2_0
+ IN1_0_1 IN4_0_1 IN1_1_1 IN4_1_1 IN1_2_1 IN4_2_1
+ IN1_0_2 IN4_0_2 IN1_1_2 IN4_1_2 IN1_2_2 IN4_2_2 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS
X0 IN1_0_0 IN4_0_0 IN1_1_0 IN4_1_0 IN1_2_0 IN4_2_0 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS frast_drvstage
X1 IN1_0_1 IN4_0_1 IN1_1_1 IN4_1_1 IN1_2_1 IN4_2_1 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS frast_drvstage
X2 IN1_0_2 IN4_0_2 IN1_1_2 IN4_1_2 IN1_2_2 IN4_2_2 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS frast_drvstage
.ENDS frast_drvstage_array3
