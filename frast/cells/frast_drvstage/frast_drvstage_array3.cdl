* frast_drvstage_array3: three stages abutted, every second one mirrored
* about its left edge (hand-written).  The rails and the Metal3 tracks
* (PAD, VG2, V09, VDD, and the trackers' GN3 and GP3, so the three
* trackers work in parallel) run through all of them; each stage's path
* inputs and inner nodes are its own, so a shape that reaches a neighbour
* (an NWell widened to the edge) shows as a short.  Each stage brings its
* own hold MIMs (CGN3X, CGP3X in frast_drvstage.cdl), on the shared GN3,
* GP3, VDD and VG2.
.INCLUDE frast_drvstage.cdl
.SUBCKT frast_drvstage_array3 IN1_a_0 IN4_a_0 IN1_b_0 IN4_b_0 IN1_c_0 IN4_c_0
+ IN1_a_1 IN4_a_1 IN1_b_1 IN4_b_1 IN1_c_1 IN4_c_1
+ IN1_a_2 IN4_a_2 IN1_b_2 IN4_b_2 IN1_c_2 IN4_c_2 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS
X0 IN1_a_0 IN4_a_0 IN1_b_0 IN4_b_0 IN1_c_0 IN4_c_0 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS frast_drvstage
X1 IN1_a_1 IN4_a_1 IN1_b_1 IN4_b_1 IN1_c_1 IN4_c_1 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS frast_drvstage
X2 IN1_a_2 IN4_a_2 IN1_b_2 IN4_b_2 IN1_c_2 IN4_c_2 VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS frast_drvstage
.ENDS frast_drvstage_array3
