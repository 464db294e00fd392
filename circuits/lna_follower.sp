* ============================================================================
* lna_follower.sp  emitter follower and its current sink
* ============================================================================

.subckt lna_follower tank rfout bline vdd vss

* follower, 6 emitters near 1.1 mA each
Xrs3  tank fbase vss  rppd w=2u l=0.3u          ; base stopper against negative resistance
Xq3   vdd fbase fout vss  npn13G2 Nx=6

* output, DC blocked, with a resistive path to vss at low frequency
Xrout fout ocap vss  rppd w=10u l=0.6u          ; series build-out, well short of a 50 ohm match
Xcout ocap rfout  cap_cmim w=45u l=45u          ; 3 pF
Xrbl  rfout vss vss  rppd w=0.5u l=1u           ; bleed

* sink, 12 x 5 emitters, 60 times the reference
Xrc4  fout sink vss  rppd w=10u l=0.5u          ; drops 0.12 V, so Q4 stays below 1.5 V
Xq4a  sink sbase vss vss  npn13G2 Nx=5
Xq4b  sink sbase vss vss  npn13G2 Nx=5
Xq4c  sink sbase vss vss  npn13G2 Nx=5
Xq4d  sink sbase vss vss  npn13G2 Nx=5
Xq4e  sink sbase vss vss  npn13G2 Nx=5
Xq4f  sink sbase vss vss  npn13G2 Nx=5
Xq4g  sink sbase vss vss  npn13G2 Nx=5
Xq4h  sink sbase vss vss  npn13G2 Nx=5
Xq4i  sink sbase vss vss  npn13G2 Nx=5
Xq4j  sink sbase vss vss  npn13G2 Nx=5
Xq4k  sink sbase vss vss  npn13G2 Nx=5
Xq4l  sink sbase vss vss  npn13G2 Nx=5
Xrb4  bline sbase vss  rppd w=0.5u l=3.05u      ; 1.69 kohm, 40/60 of Q1's ballast
Xcb4  sbase vss  cap_cmim w=10u l=10u           ; keeps the follower swing off the base line

* Q3 always carries the bleed, so Q4 stays below 1.5 V while it has no bias.
Xrfb  fout vss vss  rppd w=0.5u l=27u           ; 14 kohm, 0.1 mA

* wire loads, estimates
Xwf   fout  vss  cparasitic c=10f
Xwo   rfout vss  cparasitic c=20f

.ends lna_follower
