* frast_drvstage: the driving stage (hand-written): the PAD trackers and
* three stacked paths, weighted.  Paper: 2×VDD output buffer paper,
* Section II-D, Fig. 5, the paths weighted as in Section II-C (path a
* always on, b and c added at the typical and slow corners; their strengths:
* paths.toml); the trackers and the three-high paths: studies/drvstage/
* table.md (candidate c18).  IN1_<path> and IN4_<path> are the paper's Vg1
* and Vg4 of each path (Vg1a, Vg4a, ...).  GN3 and GP3, the top gates every
* path shares, are ports too: they run on Metal3 tracks through the stage,
* so stages abutted share them as they share PAD.  The trackers are four
* frast_casbias in parallel (paths.toml [tracker] casbias; derive.py says
* why), XT1 to XT4, not XB...: an instance's inner nets are <net>_<tag>,
* and SPICE names are case-blind, so XB's (TUB2_B) would merge with path
* b's (TUB2_b).
.INCLUDE ../frast_casbias/frast_casbias.cdl
.INCLUDE ../frast_drvslice/frast_drvslice.cdl
.INCLUDE ../frast_drvslice_b/frast_drvslice_b.cdl
.INCLUDE ../frast_drvslice_c/frast_drvslice_c.cdl
.SUBCKT frast_drvstage IN1_a IN4_a IN1_b IN4_b IN1_c IN4_c VG2 V09 PAD GN3 GP3 VDD IOVDD IOVSS
XT1 PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
XT2 PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
XT3 PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
XT4 PAD VDD VG2 GN3 GP3 IOVDD IOVSS frast_casbias
Xa IN1_a IN4_a VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice
Xb IN1_b IN4_b VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice_b
Xc IN1_c IN4_c VG2 GP3 GN3 V09 PAD VDD IOVDD IOVSS frast_drvslice_c
* the rest of the hold capacitance on GN3 and GP3 (MIM, cap_cmim: top plate
* first), drawn over the slices (mims.py): paths.toml [tracker] mim = 8 times
* frast_casbias's CGN3 and CGP3, of which its 4 instances bring 4, so
* 4 times each here: 319.8 fF and 400.5 fF at the kit's model card
* (capacitors_mod.lib cmim_core, cornerCAP.lib cap_typ: 1.5 fF/um2 +
* 0.04 fF/um of perimeter), l the generator's longest (30 um), w from the
* value; mims.sizes() computes these
CGN3X GN3 VDD cap_cmim w=7.04u l=30u m=1
CGP3X GP3 VG2 cap_cmim w=8.83u l=30u m=1
.ENDS frast_drvstage
