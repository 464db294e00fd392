* ============================================================================
* lna_varactor.sp  band-switched MOS capacitor across the tank
* ============================================================================

.subckt lna_varactor tank band vss

* switched capacitor, inverted with gate at 0 V, depleted at VDD
* shortest rfpmosHV channel for the inversion Q, 2 um fingers
Xcv   tank gate tank tank  sg13_hv_pmos w=140u l=0.4u ng=70 rfmode=1
+     as=21.0p ad=21.0p ps=164u pd=164u

* fixed capacitor, always inverted, so the tank tracks the oxide
Xcf   tank vss tank tank  sg13_hv_pmos w=168u l=0.4u ng=84 rfmode=1
+     as=25.2p ad=25.2p ps=197u pd=197u

* gate feed and bypass
Xrg   band gate vss  rppd w=0.5u l=19u       ; 10 kohm, keeps the band pin off the tank
Xcg   gate vss  cap_cmim w=50u l=50u         ; 3.75 pF, 12 times the switched capacitor

* wire load, estimate
Xwt   tank vss  cparasitic c=25f

.ends lna_varactor
