* A test input: a netlist in kpex's form (two inverters and a NAND with
* coupling capacitors; unnamed nets numbered as kpex numbers them).
*** Date: 2026-12-17 09:25:18
.SUBCKT chain A B Y VDD VSS
Xn1 n4 A VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
Xn2 n4 A VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Xn3 n7 n4 VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
Xn4 n7 n4 VSS VSS sg13_lv_nmos w=1.5e-07 l=1.3e-07
Xn5 Y n7 VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
Xn6 Y B VDD VDD sg13_lv_pmos w=3e-07 l=1.3e-07
Xn7 Y n7 n9 VSS sg13_lv_nmos w=3e-07 l=1.3e-07
Xn8 n9 B VSS VSS sg13_lv_nmos w=3e-07 l=1.3e-07
Cext_1 n4 VSS 0.5f
Cext_2 n7 VSS 0.4f
Cext_3 n4 n7 0.1f
Cext_4 n9 VSS 0.05f
Cext_5 Y VSS 0.7f
.ENDS chain
