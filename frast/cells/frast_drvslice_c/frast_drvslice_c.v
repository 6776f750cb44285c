// frast_drvslice_c: behavioural model of path c of the driving stage (hand-written):
// the one the three paths share (frast/cells/frast_drvstage/slice_model.vh)
// with this cell's module.
`define SLICE_CELL frast_drvslice_c
`include "../frast_drvstage/slice_model.vh"
