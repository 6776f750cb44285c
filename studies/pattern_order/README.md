# The data pattern's order

Which runs of drive states (PU, PD, PU1, PD1) the held-state bench's data
pattern must hold to find the stage's worst stress.  Two comparisons:

* `table.md` (`study.py`, at 2.4 V mos_ss -40 C and mos_ff 125 C, each
  pattern from every held state, each run alone): the ten-bit pattern
  before, every ordered pair (de Bruijn order 2, 17 bits), every ordered
  triple (order 3, 66 bits, one run) and the same 66 bits in 4 runs of 18
  bits overlapping by two (what the bench runs);
* `make.md` (`compare.py`): the worst over every run of `make`'s
  held-state bench (30 PVT points) with the ten-bit pattern, with every
  pair (`figures_pairs.json`) and with every triple in parts (the committed
  figures).

What they show:

* Every ordered pair alone finds less than the ten-bit pattern: MN3_a D-S
  1.294 V against 1.309 V (MN3_b, MN3_c 14-15 mV less too), MP3_a D-S
  1.342 V against 1.347 V.  The worst edges depend on the bit before the
  pair: MN3's D-S peaks on a PD edge one bit after a PU bit that followed a
  pull-down (PD, PU, PD; PD1, PU, PD1), MP3's on a PU edge one bit after a
  single PD1 bit that followed a pull-up (PU1 or PU, PD1, PU).  The order-2
  sequence holds neither triple; the ten-bit pattern holds PD, PU, PD.
* Every ordered triple finds the largest of all three: MN3_a D-S 1.315 V,
  MP3_a 1.353 V, MP3_b 1.331 V (over the limit by more than the 10 mV
  convergence tolerance, where the ten-bit pattern gave 1.321 V), MP3_c
  1.344 V, MP1_a and MBP_a 1.248 V (the held-state edges alone 1.240 V).
  In 4 parts of 18 bits it finds, in every row of `table.md`, the same
  maximum as one run of 66 bits or a larger one (up to 11 mV: each part is
  entered from every held state as well).
* CPU (`table.md`, ngspice's own, on a machine shared with other runs, so
  about 1.3x an idle one's): a pattern run of 10 bits 7.3 s (with its
  operating point), 17 bits 10.1 s, 66 bits 37.1 s, 18 bits 11.3 s.  The
  fixed list (CI) names 36 pattern runs of 18 bits against 19 of 10 bits
  before; `make` runs 720 pattern runs of 18 bits against 180 of 10 bits.
* The held step's fixed list as CI simulates it (the held-state runs the
  committed figures' stress, forward, reported and stop maxima name,
  simulated from the built netlist; ngspice CPU from the runner's ledger,
  two such runs side by side on 6 cores): with the ten-bit pattern 55 runs
  (19 of the pattern) in 42 groups, 275 s; with every triple in parts 63
  runs (36 of the pattern) in 39 groups, 555 s.  CI runs that list on the
  stage and on its two copies that re-run the bench (narrower, and widths
  unchanged), so about 3 x 280 s more CPU than before.  `make`'s held step
  took 2407 s of CPU with every pair (17 bits, one run) and 8035 s with
  every triple in parts, the latter on a machine loaded about 1.3x more.
  Parts of 10 bits (8 of them) would make each run of the fixed list as
  long as a run of the ten-bit pattern was.
