* ============================================================================
* lna_core.sp  drawn core of the LNA, coils outside
* ============================================================================

.subckt lna_core rfin lbin base emit tank rfout band low_gain enable iref vdd vss
Xcin  rfin lbin  cap_cmim w=40u l=40u           ; 2.4 pF input block
Xcas  base emit tank cas steer bline low_gain enable vdd vss  lna_cascode
Xvar  tank band gate vss  lna_varactor
Xfol  tank rfout fout sink bline shift skoff enable vdd vss  lna_follower
Xbia  iref bline rcol remit hdrain mdrain smm irefi smr cgate mtop htop enable vdd vss  lna_bias

* ----------------------------------------------------------------------------
* Supply bypass against the bond wire
* ----------------------------------------------------------------------------
* The tank's AC ground. The undamped part keeps the series resistance at
* 5.5 GHz near 0.1 ohm (the tank coil has 2.5 ohm), and the damped part holds
* the bond-wire resonance near 0.66 GHz to about 14 ohm.
Xcba  vdd vss  cap_cmim w=70u l=70u            ; 5 x 7.4 pF undamped
Xcbb  vdd vss  cap_cmim w=70u l=70u
Xcbc  vdd vss  cap_cmim w=70u l=70u
Xcbd  vdd vss  cap_cmim w=70u l=70u
Xcbi  vdd vss  cap_cmim w=70u l=70u
Xcbe  vdd bdmp  cap_cmim w=70u l=70u           ; 4 x 7.4 pF in the damped branch
Xcbf  vdd bdmp  cap_cmim w=70u l=70u
Xcbg  vdd bdmp  cap_cmim w=70u l=70u
Xcbh  vdd bdmp  cap_cmim w=70u l=70u
Xrbd  bdmp vss vss  rppd w=33u l=0.5u          ; 6 ohm, near the wire's sqrt(L/C)
.ends lna_core
