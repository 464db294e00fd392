* ============================================================================
* lna_bias.sp  beta-helper mirror for Q1 and Q4
* ============================================================================

.subckt lna_bias iref bline rcol remit hdrain mdrain smm irefi smr cgate mtop htop
+     enable vdd vss

* ----------------------------------------------------------------------------
* Enable
* ----------------------------------------------------------------------------
Xinp  enb enable vdd vdd  sg13_hv_pmos w=1u l=0.45u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xinn  enb enable vss vss  sg13_hv_nmos w=0.5u l=0.45u ng=1
+     as=0.17p ad=0.17p ps=1.68u pd=1.68u

* ----------------------------------------------------------------------------
* Pin switch
* ----------------------------------------------------------------------------
* The pin opens in power-down, so the outside source neither flows in nor
* lifts the thin-oxide gates on irefi, which Xpd holds at vss. Xsp drops
* about 15 mV of the iref headroom at ss_cold.
Xsp   irefi enb iref vdd  sg13_hv_pmos w=40u l=0.45u ng=4 ; pin switch
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xpd   irefi enb vss vss  sg13_hv_nmos w=1u l=0.45u ng=1   ; empties the 15 pF in about 0.1 us
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ----------------------------------------------------------------------------
* Pin current times seven
* ----------------------------------------------------------------------------
* Xmr and the six Xmm units share their gate, and their sources return to
* rcol through equal rppd segments, one for Xmr and six in parallel for the
* units, so the units carry six times the pin current that Xmr passes. The
* segments drop 0.15 V, which holds the ratio within about 1% against the
* devices' Vds. Xmr's Vgs also keeps the reference below 1.5 V, as a
* collector resistor did, and leaves 0.45 V of iref headroom at ss_cold.
*
* The units are drawn at Xmr's own size. One 24-finger device was 57 um
* long, and its middle lay beyond the 20 um reach of a substrate tie.
Xmr   irefi irefi smr vss  sg13_lv_nmos w=40u l=2u ng=4   ; 0.1 mA from the pin
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmma  mdrain irefi smm vss  sg13_lv_nmos w=40u l=2u ng=4  ; 0.6 mA from vdd
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmb  mdrain irefi smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmc  mdrain irefi smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmd  mdrain irefi smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmme  mdrain irefi smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xmmf  mdrain irefi smm vss  sg13_lv_nmos w=40u l=2u ng=4
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xrsr  smr rcol vss  rppd w=1u l=5.5u             ; 1.5 kohm
Xrsa  smm rcol vss  rppd w=1u l=5.5u
Xrsb  smm rcol vss  rppd w=1u l=5.5u
Xrsc  smm rcol vss  rppd w=1u l=5.5u
Xrsd  smm rcol vss  rppd w=1u l=5.5u
Xrse  smm rcol vss  rppd w=1u l=5.5u
Xrsf  smm rcol vss  rppd w=1u l=5.5u

* units' drain cascode
* The keep-alive current enters irefi through the diode Xmg, whose Vgs
* equals Xmk's at equal current density, so the units' drain sits at irefi
* and their Vds is Xmr's at any supply. The cascode also bounds the drain
* below cgate while the units are off, so no clamp into iref is needed. At
* ss_cold cgate runs into vdd and the drain sits some 0.1 V below irefi.
Xmg   cgate cgate irefi vss  sg13_lv_nmos w=1u l=8u ng=1  ; 1/600 of Xmk's W/L
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xmk   mtop cgate mdrain vss  sg13_lv_nmos w=75u l=1u ng=6 ; 0.6 mA
+     as=13.0p ad=13.0p ps=85u pd=85u
Xcg   cgate irefi  cap_cmim w=18u l=18u         ; 0.49 pF, holds Xmg when the feed closes and kicks cgate
Xrmd  ftop mtop vss  rppd w=2u l=3.5u            ; 0.5 kohm, holds Xmk's Vds and Vgd below 1.2 V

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
* 3.84 mA and Q4 on 6.23 mA at tt.

* ----------------------------------------------------------------------------
* Beta helper
* ----------------------------------------------------------------------------
Xmh   hdrain irefi bline vss  sg13_lv_nmos w=20u l=0.5u ng=8 ; wide, for a small Vgs at ss_cold
+     as=4.55p ad=3.8p ps=28.6u pd=23.0u
Xhk   htop cgate hdrain vss  sg13_lv_nmos w=20u l=1u ng=2    ; drain cascode, as Xmk
+     as=3.4p ad=3.4p ps=24u pd=24u
Xrhd  ftop htop vss  rppd w=0.5u l=3.9u          ; 2 kohm
Xrbl  bline vss vss  rppd w=0.5u l=15.9u         ; 8.2 kohm, 0.1 mA floor under the helper

* ----------------------------------------------------------------------------
* Drain feed
* ----------------------------------------------------------------------------
* Xsd closes once irefi passes an hv threshold with enable high, so the
* cascodes never see the supply while cgate is still low (power-up, enable
* rising). Enable falling opens it at once, ahead of irefi. Xcfu holds
* fenb at vdd through a supply ramp, because Xrfu alone let fenb lag near
* 0.6 vdd and Xsd lifted ftop to 1.6 V with the cascodes' gate still low.
Xsd   ftop fenb vdd vdd  sg13_hv_pmos w=40u l=0.45u ng=4  ; drain feed switch
+     as=7.4p ad=11.0p ps=43.7u pd=63.5u
Xnf   fenb irefi fsen vss  sg13_hv_nmos w=2u l=1u ng=1   ; irefi sense
+     as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xnfe  fsen enable vss vss  sg13_hv_nmos w=2u l=0.45u ng=1
+     as=0.68p ad=0.68p ps=4.68u pd=4.68u
Xpfe  fenb enable vdd vdd  sg13_hv_pmos w=1u l=0.45u ng=1
+     as=0.34p ad=0.34p ps=2.68u pd=2.68u
Xrfu  vdd fenb vss  rppd w=0.5u l=48u b=9       ; 0.25 Mohm, holds the feed open until irefi rises
Xcfu  vdd fenb  cap_cmim w=25u l=25u            ; 0.94 pF, holds the feed open through a supply ramp

* ----------------------------------------------------------------------------
* Keep-alive, start-up and compensation
* ----------------------------------------------------------------------------
* The keep-alive alone cannot reach the feed's trip, because with the feed
* open its current runs back from rcol through the units, the two cascodes
* and the helper into Xrbl, and irefi rests near 0.3 V. Xst charges irefi
* from ktop while ftop is low and turns off once the feed has closed, after
* which the keep-alive holds Q1 near 30 uA at tt.
Xsk   ktop enb vdd vdd  sg13_hv_pmos w=8u l=0.45u ng=1   ; keep-alive and start-up switch
+     as=2.72p ad=2.72p ps=16.68u pd=16.68u
Xrk   ktop cgate vss  rppd w=0.5u l=57u b=19     ; 0.59 Mohm, about 1 uA through Xmg into irefi
Xst   irefi ftop ktop vdd  sg13_hv_pmos w=16u l=1u ng=2  ; start-up, about 0.2 mA at tt
+     as=5.44p ad=2.72p ps=17.36u pd=8.68u

* dominant pole at irefi
Xcca  irefi vss  cap_cmim w=50u l=50u            ; 4 x 3.76 pF
Xccb  irefi vss  cap_cmim w=50u l=50u
Xccc  irefi vss  cap_cmim w=50u l=50u
Xccd  irefi vss  cap_cmim w=50u l=50u

.ends lna_bias
