* ============================================================================
* lna_core.sp  drawn core of the LNA, coils outside
* ============================================================================

.subckt lna_core rfin lbin base emit tank rfout band iref vdd vss
Xcin  rfin lbin  cap_cmim w=40u l=40u           ; 2.4 pF input block
Xcas  base emit tank bline vdd vss  lna_cascode
Xvar  tank band vss  lna_varactor

* varactor well to substrate, with an estimated spreading resistance
* It stays here because signoff takes neither ddnwpsub nor Rparasitic in a listed cell.
Xdw   tank wsub  ddnwpsub w=20u l=15u
Xrsub wsub vss  Rparasitic r=100

Xfol  tank rfout bline vdd vss  lna_follower
Xbia  iref bline vdd vss  lna_bias
.ends lna_core
