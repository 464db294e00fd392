* ============================================================================
* lna.sp  band-switched LNA with its lumped coils
* ============================================================================

* ----------------------------------------------------------------------------
* Coil, Q = 10 at 5.5 GHz, with its own DC resistance
* ----------------------------------------------------------------------------
* The RF loss rloss is shunted by lshunt, whose reactance at 5.5 GHz is ten
* times rloss, so no bias point rests on it. rdc is the metal's own DC
* resistance. Both are solved so that the coil is exactly l with Q = 10 at
* 5.5 GHz. Below 5.5 GHz the loss falls faster than a fixed resistor's, so the
* Q is higher there than a fixed series resistor gives.
*
* lshunt carries more of the current as the frequency falls, so the
* inductance rises below the band: Le reads 1.02 L at 3.2 GHz, 1.21 L at 1 GHz
* and 1.93 L at 0.1 GHz (make coil-ac-record). The design review found mu's
* floor at 0.1 GHz at 1.19 with this model and with a fixed series resistor.
.subckt lna_coil a b l=1n rdc=0.05
.param w0     = {2*3.14159265*5.5e9}
.param rq     = {w0*l/10}
.param rloss  = {(rq - rdc)*1.01}
.param lshunt = {10*rloss/w0}
L1  a    mid  {l - rloss*10/(101*w0)}
R1  mid  loss {rloss}
L2  mid  loss {lshunt}
R2  loss b    {rdc}
.ends lna_coil

* ----------------------------------------------------------------------------
* LNA
* ----------------------------------------------------------------------------
.subckt lna rfin rfout band low_gain enable iref vdd vss vsse
Xcore  rfin lbin base emit tank rfout band low_gain enable iref vdd vss  lna_core
Xlb    lbin  base  lna_coil l=0.95n rdc=0.1   ; input series resonance with Q1's input
Xle    emit  vsse  lna_coil l=0.35n rdc=0.05  ; sets the real part of the input, its bond to its own pin included
Xld    vdd   tank  lna_coil l=0.72n rdc=0.1   ; tank, sets the peak impedance and so the gain

* ----------------------------------------------------------------------------
* Varactor well junction
* ----------------------------------------------------------------------------
* Placed here because signoff takes neither ddnwpsub nor Rparasitic in a
* listed cell and the kit's LVS does not extract it. Area and perimeter are
* those of the merged NWell that layout/lna_core.py prints; the kit's model
* reads only ab and pb. The substrate resistance assumes 50 ohm cm under the
* well and a ptap ring 1.5 um outside it, and takes the low end of a 2 to
* 5 kohm estimate. Near 300 ohm, the junction's own reactance, the loss would be
* largest (q_low 15 in place of 22).
Xdw    tank  wsub  ddnwpsub ab=1194.5e-12 pb=141.0e-6
Xrsub  wsub  vss   Rparasitic r=2000
.ends lna
