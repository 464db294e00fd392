* ============================================================================
* lna_bias.sp  beta-helper mirror for Q1 and Q4
* ============================================================================

.subckt lna_bias iref bline vdd vss

* reference, one emitter at 0.1 mA
Xrcr  iref rcol vss  rppd w=0.5u l=5.4u         ; 0.3 V, keeps the reference below 1.5 V
Xqr   rcol rbase remit vss  npn13G2 Nx=1
Xrbr  bline rbase vss  rppd w=0.5u l=19u b=9    ; 40 times Q1's ballast, in ten segments
Xrer  remit vss vss  rppd w=2u l=0.1u           ; 40 times Q1's emitter path

* beta helper, lv NMOS, drain fed through a resistor to hold Vds
Xmh   hdrain iref bline vss  sg13_lv_nmos w=10u l=0.5u ng=4
+     as=2.7p ad=2.7p ps=14u pd=14u
Xrhd  vdd hdrain vss  rppd w=0.5u l=4u          ; drain drop
Xrbl  bline vss vss  rppd w=0.5u l=30u          ; bleed, sets the helper's current

* keep-alive and compensation
Xmk   iref vss vdd vdd  sg13_hv_pmos w=0.5u l=20u
+     as=0.17p ad=0.17p ps=1.7u pd=1.7u
Xcc   iref vss  cap_cmim w=20u l=20u            ; dominant pole of the loop

.ends lna_bias
