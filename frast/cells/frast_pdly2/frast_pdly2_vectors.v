// Vector source for frast_pdly2 benches: the delay cells' shared one
// (frast/assemblies/pvt/dly_vectors.vh) with this cell's module, its reference VP, and
// IN active low (it turns the measured pMOS stack MPS on: VX rises).
`define DLY_CELL frast_pdly2
`define DLY_REF VP
`define DLY_ACTIVE 1'b0
`include "../../assemblies/pvt/dly_vectors.vh"
