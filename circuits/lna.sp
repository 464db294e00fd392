* ============================================================================
* lna.sp  band-switched LNA with its lumped coils
* ============================================================================

* ----------------------------------------------------------------------------
* Coil, Q = 10 at 5.5 GHz
* ----------------------------------------------------------------------------
* The series resistance is fixed, so the coil's Q grows with frequency.
.subckt lna_coil a b l=1n
L1  a  mid  {l}
R1  mid  b  {2*3.14159265*5.5e9*l/10}
.ends lna_coil

* ----------------------------------------------------------------------------
* LNA
* ----------------------------------------------------------------------------
.subckt lna rfin rfout band iref vdd vss
Xcore  rfin lbin base emit tank rfout band iref vdd vss  lna_core
Xlb    lbin  base  lna_coil l=0.95n    ; input series resonance with Q1's input
Xle    emit  vss   lna_coil l=0.35n    ; sets the real part of the input
Xld    vdd   tank  lna_coil l=0.72n    ; tank, sets the peak impedance and so the gain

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
