// Vector source for frast_ndly benches: the delay cells' shared one
// (frast/assemblies/pvt/dly_vectors.vh) with this cell's module, its reference VN, and
// IN active high (it turns the measured nMOS stack MNS on: VX falls).
`define DLY_CELL frast_ndly
`define DLY_REF VN
`define DLY_ACTIVE 1'b1
`include "../../assemblies/pvt/dly_vectors.vh"
