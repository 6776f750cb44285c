* an instance that gives a subcircuit the wrong number of nets
.SUBCKT leaf A B
M1 A B A A sg13_lv_nmos w=1u l=0.13u ng=1
.ENDS leaf
.SUBCKT top A B C
X1 A B C leaf
.ENDS top
