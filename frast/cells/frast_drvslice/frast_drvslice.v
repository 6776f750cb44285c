// frast_drvslice: behavioural model of path a of the driving stage (hand-written):
// the one the three paths share (frast/cells/frast_drvstage/slice_model.vh)
// with this cell's module.
`define SLICE_CELL frast_drvslice
`include "../frast_drvstage/slice_model.vh"
