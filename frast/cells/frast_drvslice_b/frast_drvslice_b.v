// frast_drvslice_b: behavioural model of path b of the driving stage (hand-written):
// the one the three paths share (frast/cells/frast_drvstage/slice_model.vh)
// with this cell's module.
`define SLICE_CELL frast_drvslice_b
`include "../frast_drvstage/slice_model.vh"
