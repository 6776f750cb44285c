* an instance of a subcircuit that no file defines
.SUBCKT top A B
X1 A B nosuchcell
.ENDS top
