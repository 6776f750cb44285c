// Vector source for frast_drvslice benches: the one the driving stage's paths share
// (frast/cells/frast_drvstage/slice_vectors.vh) with this cell's module.
`define SLICE_CELL frast_drvslice
`include "../frast_drvstage/slice_vectors.vh"
