* ============================================================================
* fixture.sp  bench parts shared by the LNA benches
* ============================================================================

* ----------------------------------------------------------------------------
* Reference current source, sg13_hv_pmos mirror from vdd
* ----------------------------------------------------------------------------
* The ideal current is drawn from iset. Long channels give the output
* an impedance in the megohms, as an on-chip reference would have.
.subckt bench_iref iset iref vdd
Xdiode iset iset vdd vdd  sg13_hv_pmos w=40u l=2u ng=8
+      as=6.8p ad=6.8p ps=50u pd=50u
Xout   iref iset vdd vdd  sg13_hv_pmos w=40u l=2u ng=8
+      as=6.8p ad=6.8p ps=50u pd=50u
.ends bench_iref

* ----------------------------------------------------------------------------
* Supply path, bond wire from the bench source to the vdd pin
* ----------------------------------------------------------------------------
.subckt bench_supply source vdd
Lbond  source bond  1n
Rbond  bond   vdd   0.2
.ends bench_supply

* ----------------------------------------------------------------------------
* Ground path, several down-bonds from the chip's vss to the bench ground
* ----------------------------------------------------------------------------
* Used by the ground path record only, because with it the mu row failed at
* ff_cold on the drawing before the modes.
.subckt bench_ground vss ground
Lbond  vss   bond    0.3n
Rbond  bond  ground  0.1
.ends bench_ground
