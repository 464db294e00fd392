* ============================================================================
* lna_bias.sp  beta-helper mirror for Q1 and Q4
* ============================================================================

.subckt lna_bias iref bline rcol remit hdrain mdrain smm enable vdd vss

* ----------------------------------------------------------------------------
* Pin current times seven
* ----------------------------------------------------------------------------
* Xmr and the six Xmm units share their gate, and their sources return to
* rcol through equal rppd segments, one for Xmr and six in parallel for the
* units, so the units carry six times the pin current that Xmr passes. The
* segments drop 0.15 V, which holds the ratio within about 1% against the
* devices' Vds, because their output conductance alone moved it by 3% per
* 0.1 V. Xmr's Vgs also keeps the reference below 1.5 V, as a collector
* resistor did, and leaves 0.45 V of iref headroom at ss_cold.
*
* The units are drawn at Xmr's own size. One 24-finger device was 57 um
* long, and its middle lay beyond the 20 um reach of a substrate tie.
Xmr   iref iref smr vss  sg13_lv_nmos w=40u l=2u ng=4        ; 0.1 mA from the pin
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmma  mdrain iref smm vss  sg13_lv_nmos w=40u l=2u ng=4        ; 0.6 mA from vdd
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmb  mdrain iref smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmc  mdrain iref smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmd  mdrain iref smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmme  mdrain iref smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmf  mdrain iref smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xrsr  smr rcol vss  rppd w=1u l=5.5u             ; 1.5 kohm
Xrsa  smm rcol vss  rppd w=1u l=5.5u
Xrsb  smm rcol vss  rppd w=1u l=5.5u
Xrsc  smm rcol vss  rppd w=1u l=5.5u
Xrsd  smm rcol vss  rppd w=1u l=5.5u
Xrse  smm rcol vss  rppd w=1u l=5.5u
Xrsf  smm rcol vss  rppd w=1u l=5.5u
Xrmd  vdd mdrain vss  rppd w=2u l=8u            ; 1.15 kohm, sets the units' drain below iref

* Before the keep-alive has charged iref, the units are off and Xrmd would
* pull their drains to vdd. The clamp holds the drains within one threshold
* of iref, so the units stay below 1.2 V during power-up (1.04 V at ss_cold,
* 2.1 V). With the reference on, Xrmd's drop puts the drains below iref and
* the clamp is off. Two clamp devices in series let the units see 1.6 V at
* power-up.
Xmda  mdrain mdrain iref vss  sg13_lv_nmos w=8u l=0.3u ng=4  ; drain clamp, one threshold
+     as=2.72p ad=1.52p ps=18.7u pd=9.5u

* ----------------------------------------------------------------------------
* Reference, 8 x 1 emitter at Q1's current density
* ----------------------------------------------------------------------------
* Each instance draws its own area mismatch, so eight average the kit's 10%
* to 3.5%. At Q1's current density the ratios hold at every temperature and
* resistor corner.
Xqra  rcol rbase remit vss  npn13G2 Nx=1
Xqrb  rcol rbase remit vss  npn13G2 Nx=1
Xqrc  rcol rbase remit vss  npn13G2 Nx=1
Xqrd  rcol rbase remit vss  npn13G2 Nx=1
Xqre  rcol rbase remit vss  npn13G2 Nx=1
Xqrf  rcol rbase remit vss  npn13G2 Nx=1
Xqrg  rcol rbase remit vss  npn13G2 Nx=1
Xqrh  rcol rbase remit vss  npn13G2 Nx=1
Xrbr  bline rbase vss  rppd w=0.5u l=24.6u       ; 12.8 kohm, 5 times Rb1
Xcbr  bline rbase  cap_cmim w=25u l=25u         ; 0.94 pF, carries the base line's steps past Rbr
Xrer  remit vss vss  rppd w=50u l=0.5u           ; 3.3 ohm

* Q1's emitter returns through Le (0.05 ohm at DC) to its own pin, while the
* reference and Q4 return to vss. Xrer and the multiplier ratio centre Q1 on
* 3.84 mA and Q4 on 6.23 mA at tt, within 3.64 to 4.21 mA and 5.91 to
* 6.76 mA over the five corners.

* ----------------------------------------------------------------------------
* Beta helper
* ----------------------------------------------------------------------------
Xmh   hdrain iref bline vss  sg13_lv_nmos w=20u l=0.5u ng=8 ; wide, for a small Vgs at ss_cold
+     as=4.55p ad=3.8p ps=28.6u pd=23.0u
Xrhd  vdd hdrain vss  rppd w=0.5u l=15u          ; 7.8 kohm, holds the helper's Vds below 1.2 V
Xrbl  bline vss vss  rppd w=0.5u l=15.9u         ; 8.2 kohm, 0.1 mA floor under the helper

* The bleed carries most of the helper's current, so the drain drop stays
* when the reference is off. Xrhd is 0.95 Xrbl, which holds the helper's Vds
* between 0.1 V (ss_cold, 1.9 V, reference on) and 0.6 V (ff_hot, 2.1 V).
* At ss_cold the helper leaves saturation, which costs 20 mV of iref headroom.

* helper drain clamp
Xmc   hdrain hdrain iref vss  sg13_lv_nmos w=4u l=0.3u ng=2  ; 0.7 V at most while it charges iref
+     as=1.36p ad=0.76p ps=9.36u pd=4.76u

* ----------------------------------------------------------------------------
* Keep-alive and compensation
* ----------------------------------------------------------------------------
Xrk   vdd iref vss  rppd w=0.5u l=57u b=19       ; 0.59 Mohm, 2.2 uA at ff_hot with the reference off

* dominant pole at iref
* A reference step overshoots by 9.7% at ff_cold (Q4) and by 2.4% or less at
* the other corners.
Xcca  iref vss  cap_cmim w=50u l=50u             ; 4 x 3.76 pF
Xccb  iref vss  cap_cmim w=50u l=50u
Xccc  iref vss  cap_cmim w=50u l=50u
Xccd  iref vss  cap_cmim w=50u l=50u

.ends lna_bias
