* an .INCLUDE of a file that is not there
.INCLUDE nosuchfile.cdl
.SUBCKT top A
.ENDS top
