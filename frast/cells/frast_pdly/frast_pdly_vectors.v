// Vector source for frast_pdly benches: the delay cells' shared one
// (frast/assemblies/pvt/dly_vectors.vh) with this cell's module, its reference VP, and
// IN active low (it turns the measured pMOS stack MPS on: VX rises).
`define DLY_CELL frast_pdly
`define DLY_REF VP
`define DLY_ACTIVE 1'b0
`include "../../assemblies/pvt/dly_vectors.vh"
