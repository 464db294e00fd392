============
Design notes
============

Each failure met while the first cut was brought up is kept here with its
cause and fix. Figures are from `signoff sim` at tt on the schematic unless
a note says otherwise.

1. Reference ballast ten times too large
========================================

The first operating point drew 30 mA, with Q1 at 11 mA. The reference's base
ballast was written as an rppd with ``l=190u b=9``. The kit's rppd takes ``l``
per segment, so the body was 1.9 mm and about 1 Mohm instead of 100 kohm, and
the reference ran far below Q1's current density. The ballast is now
``l=19u b=9``, which gives Q1 4.3 mA.

2. Bench reference source in triode
===================================

The bench's reference mirror delivered 69 uA instead of 100 uA. Its output
sg13_hv_pmos (W/L = 4/2 um) needs more than the 0.6 V that the iref node
leaves it. The bench mirror is now 40/2 um, with a saturation voltage near
0.2 V.

3. Tank Q of 3
==============

The first tank peaked at 130 ohm with a loaded Q of 3.3. The MOS capacitors
were two devices of 70 and 84 fingers. The kit's RF model (rfmode=1) lumps the
well resistance of a multi-finger device, so its Q at 5.5 GHz falls from 28
for one finger to 5 for seventy, and to 3 in depletion. The well junction's
estimated substrate resistance added more loss. The switched capacitor is now
38 single-finger devices (Q 22 inverted, 19 depleted) and the fixed part 18
two-finger devices. The tank now peaks near 260 ohm with a loaded Q of 6.5.

4. Input match of -5 dB
=======================

With Q1's own capacitance alone the input was 42 - j52 ohm at 5.5 GHz, and
S11 was -4.9 dB with 27 dB of peak gain. A 0.49 pF cap_cmim between base and
emitter lowers the input Q, so the match covers both bands and the gain falls
towards its target. Le was raised to 0.35 nH to restore the real part and Lb
set to 0.95 nH. S11 is now -13.8 dB and the peak gain 20.7 dB.

5. Noise source 0.39 dB too hot
===============================

In ngspice 45 a resistor's noise is taken 27.15 K above its instance
``temp``. A bare 50 ohm source with ``temp=16.85`` read 0.39 dB instead of
0 dB, and a 3 dB pad read 3.39 dB. The source of the noise bench has
``temp=-10.15``, which gives 290 K at every circuit temperature. The test
``tests/test_noise_source.py`` reads 3.00 dB through a 3 dB pad at -20, 27 and
85 C.

6. Touchstone writer stops
==========================

ngspice 45's ``wrs2p`` stops with "No Rbase vector given" after an ``sp``
analysis. The sp bench sets ``let Rbase = 50`` before each ``wrs2p``.

7. Varactor well junction outside its block
===========================================

The varactor's n-well to substrate junction is modelled with the kit's
ddnwpsub and an estimated spreading resistance (Rparasitic). signoff takes
neither inside a listed cell, and the kit's LVS does not extract the
junction, so both sit in lna.sp, one level above the drawn core, and the
varactor bench adds the same two devices. signoff/pending lists it.

8. Helper Vds above 1.2 V
=========================

The helper's drain resistor carried only the base currents, so its drop
vanished with the reference off and the helper reached 1.25 V at tt and
1.44 V at ff_hot. An 8.2 kohm bleed from the base line to vss now gives the
helper about 0.1 mA in every state, and its drain resistor is 0.72 times the
bleed. The greatest Vds is 1.07 V (ff_hot, reference off).

9. Keep-alive too small
=======================

A long sg13_hv_pmos (0.5/20 um) with its gate at vss gave a keep-alive of
0.65% of the reference, and Q1 and Q4 reached 1.44 V at ff_hot with the
reference off. The keep-alive is now a 0.59 Mohm rppd, 2.2% at ff_hot.

10. Mirror overshoot of about 100%
==================================

With 0.6 pF at iref, V(iref) slewed past its final value on a reference step
and Q4's current overshot by 87 to 115%. A speed-up capacitor across the
reference's base ballast raised the phase margin but left 36%. Only a larger
dominant pole worked: 16% at 11 pF and 12% at 15 pF, which was kept.

11. Q1 at 1.9 V while the bias turns on
=======================================

In the transient from power-up Q1 reached 1.85 to 1.93 V at 2.1 V. Without
bias current Q2 is cut off, and Q1's collector rises towards Q2's base. The
keep-alive into 15 pF needs microseconds, so it cannot help during power-up.
Bleeds of 14 kohm (0.1 mA) from Q1's collector and from Q3's emitter to vss
now keep Q2 and Q3 conducting in every state. The highest Vce is 1.47 V at
2.1 V over every corner.

12. Q2 at 1.54 V under -21 dBm
==============================

With a peak gain near 21 dB the tank swing at -21 dBm lifted Q2's Vce to
1.54 V at ff_cold. A larger base-emitter capacitor (0.7 pF) cut the gain by
2 dB but raised the noise figure from 2.0 to 2.7 dB, and was rejected. The
tank coil is now 1.0 nH instead of 1.2 nH, with more MOS capacitance, which
lowers the tank impedance: peak gain 19 dB, Q2 at 1.47 V, noise figure
2.07 dB at tt.

13. Supply power over the limit with mismatch
=============================================

One of 20 mismatch samples drew 26.3 mW. The kit's mismatch model draws a
10% area spread for every npn13G2 instance whatever its size, so the
single-emitter reference sets a 7.5% spread on both Q1 and Q4. Q4 is now 60
emitters instead of 65, which brings the nominal power to 21.6 mW and the
worst sample to 24.5 mW.

14. select_high of 2.9 dB at ss_hot
===================================

After the tank change of note 12 the centres sat at 5.30 and 5.95 GHz at
ss_hot, and select_high fell to 2.9 dB. One more fixed single-finger
capacitor moves both centres down by about 0.5%. select_high is now 3.4 dB
at ss_hot and select_low 3.5 dB at ff_hot.

15. Varactor start glitch in a transient
========================================

The kit's RF model of the MOS capacitor (rfmode=1) has non-quasi-static
nodes that are not consistent with the operating point. On the first step of
a transient the tank of a bare varactor jumps from 2.0 V to 3.6 V and rings
for about 30 ps. The bias bench, which starts from an operating point at full
supply, therefore reads its maxima from 20 ns on. The tran bench starts with
the supply at 0 V and reads its maxima over the whole run.

16. Tone gain read low in the transient
=======================================

Gear integration damps the tank, so the tran bench read the tone gain up to
0.4 dB low at the 3 to 5 ps steps that the tones allow. A 17 GHz source
driving 1 pF in the bench holds the step below 2 ps while the tones run,
which leaves an error of about 0.05 dB.

17. Q1 and Q4 off their ratios
==============================

Q1's emitter returns through the 1.2 ohm of Le and Q4's directly to vss, so
no single emitter resistor on the reference centres both. With the 48 ohm
that the ratio rule gives, Q4 ran 11.6% high. The reference's emitter
resistor is 20 ohm, which leaves Q1 4.5% low and Q4 6% high at tt.

18. Tank moved up by the supply bypass
======================================

With the bond wire in every bench, the first damped bypass (two 7.4 pF
cap_cmim undamped, three through 5 ohm) moved the peaks from 5.21 and
5.86 GHz to 5.41 and 6.05 GHz, and select_high fell to 1.7 dB at tt. The
bypass is in series with Ld, and its reactance at 5.5 GHz cancelled part of
Ld's. A larger undamped part (five 7.4 pF) lowers that reactance and its
0.6 ohm of series loss, and the tank was retuned by its finger counts.

19. Follower cut off at -7 dBm of output
========================================

With 0.23 V of collector-base headroom on Q2 and 0.27 V on Q3, the gain
still fell by 1.5 dB at -25 dBm. The follower's swing reached Q4's base
through Q4's collector-base capacitance, and the 0.15 pF on that base let
Q4 turn it into RF current. At -40 dBm that branch drew 1.2 mA against
0.69 mA into the load, so Q3 cut off at the trough near -7 dBm of output.
Cb4 is now a 3.7 pF cap_cmim, and the output 1-dB point rose to about
-1.5 dBm at tt.

20. Q2 over 1.5 V with headroom on its base
===========================================

With Q2's base 0.15 V below vdd, Q2's Vce reached 1.55 V under the -21 dBm
tone at ss_cold and 2.1 V, since the base headroom adds to Q2's Vce at the
tank's crest. Q2 was not what compressed first (the gain changed by 0.01 dB
or less), so its base now sits 80 mV below vdd through a 50 kohm rppd.

21. Leaking drain clamp
=======================

The first clamps on the helper's drain, wide lv PMOS and NMOS diodes, leaked
5 to 8 uA into iref at ff_hot with the reference on, which adds to the
reference. A smaller sg13_lv_nmos (4/0.3 um, two fingers) with a larger
drain resistor (7.8 kohm) leaks 0.09 uA there.

22. Compression read high
=========================

The compression bench first held each level for 3.5 ns. The sink's average
current settles in about 5 ns, so the gain at -19 dBm read 0.17 dB above a
steady tone. The levels from -22 to -16 dBm now last 8 ns, which reads
0.07 dB above a steady tone (tt, lower setting).

23. Varactor Q against the substrate resistance
===============================================

The well junction's substrate resistance is an estimate (50 ohm cm under
the well and a ptap ring 1.5 um away give 2 to 5 kohm). A first run with
300 ohm as a worst case halved the inverted Q (30 to 15), because that value
sits at the junction's own reactance at 5.5 GHz. The varactor bench at tt
gives q_low of 19.4, 14.8, 18.6, 22.4 and 26.1 for 100, 300, 1000, 2000 and
5000 ohm. The model uses 2 kohm, and the sensitivity stays in the design
review.

24. Extracted MOS capacitors a third short
==========================================

signoff writes pre_layout=0 on every extracted MOS device. The kit's PSP
parameters then drop the gate overlap and the charge-length share that an
extraction is expected to add, and Magic adds none of it. One 4/0.4 um
sg13_hv_pmos finger reads 9.73 fF inverted and 4.73 fF depleted with
pre_layout=1, and 6.51 fF and 2.74 fF with pre_layout=0, while Magic finds
0.5 fF a finger from the varactor gates to the tank. On the first drawn core
the peaks moved from 5.31 and 5.90 GHz to 6.19 and 6.98 GHz, and s21_high
fell to 9.6 dB. The core is therefore signed off on its own extracted
netlist (the extracted key of both configurations): Magic's extraction from
``signoff extract``, with pre_layout=1 on every MOS device
(layout/extracted.py).

25. Benches could not reach nets inside the extracted core
==========================================================

The extracted core is flat, and a net inside a block comes out named
``xcas_cas`` where the schematic has ``xcas.cas``. signoff did not map the
benches' probes (``v(xa.xcore.xcas.cas)``) when the listed cell sits inside
``lna``, so every tran run lost its Vce figures. The nets that the benches
probe (cas, fout, sink, rcol, remit, hdrain) are now ports of their blocks,
so they carry the same name in lna_core's schematic and extraction. Parallel
HBTs keep no device name in the extraction either, so the bias bench reads
Q1's current in its emitter coil and Q4's from the drop across Rc4, against
a bench copy of the same rppd.

26. Varactor bench lost its block
=================================

With lna_core as the one listed cell, signoff supplied lna_core alone and
the varactor bench stopped with "unknown subckt lna_varactor". The bench
now includes circuits/lna_varactor.sp itself.

27. Mirror overshoot of 40% on the extracted core
=================================================

The bias bench met its row on the schematic (9.7% at ff_cold), but on the
first extraction of the current core Q4 overshot by 40% at ff_cold and by
18% at tt. The drawn wiring puts about 30 fF on the reference's base, mostly
to vss and 7.7 fF to the helper's drain, which swings by 0.24 V while the
step charges Cb4. Behind the 101 kohm ballast Rbr that is a pole near
50 MHz inside the mirror loop. Removing those capacitors from the extracted
netlist alone brought the overshoot back to 8%. The reference's base track
now sits at the channel edge beside vss (28%), and a 0.94 pF cap_cmim across
Rbr makes the base follow the base line: 15% at ff_cold and below 1% at tt.
A 0.22 pF capacitor did not help (29%), and a 1.8 pF capacitor on the
helper's drain did not either.

28. Base stopper noise at the band edge
=======================================

With the core drawn, the noise figure at 5.825 GHz in the lower setting,
where the tank gives little gain, reached 4.16 dB at the crossing of ff MOS
with wcs passives and HBT at 85 C. The noise contributions there showed
Q3's 74 ohm base stopper at 14% of the output noise, more than Q3 itself.
The stopper went to 25 ohm, with mu unchanged (1.17 at least), and the
series build-out to 19 ohm instead of 23 ohm, which adds 0.45 dB of gain.
That took the figure at that crossing to 3.76 dB on that drawing, and 3.48 dB
at ss_hot. Note 69 gives the present stopper and figures.

29. Drawing the varactor array
==============================

The merged array of 2/0.4 um pmosHV fingers failed the kit's DRC in several
places before it passed. The ntap1 PCell adds an nBuLay too narrow for NBL.a
and NBL.b, so the well ties are strips drawn by the script. NWell and
ThickGateOx must reach 0.62 um past the strips (NW.e1, TGO.a). The gap
between the pSD of two rows had to be filled (pSD.b), and two Metal1 edges
at the tank bar moved apart (M1.b). A finger pitch of 2.3 um in the first
array gave pSD.b too.

30. Latch-up ties in the matching row
=====================================

The own LU.b check flagged the npn13G2 collectors' N+ areas, which lie
outside any well and more than 20 um from a substrate tie in a row of 23
transistors. A ptap1 tie now sits after every pair of transistors, and
beside Q2 and Q3.


31. Tank fit of the model
=========================

The first fit of the model's tank was linear, in 1/|H|^2 = a + b w^2 +
c / w^2. On the transistors' S21 it returned a - 2 sqrt(bc) below zero, a
tank with a negative loss. The cascode's response is sharper than one
parallel RLC, because the input's series resonance shapes it as well. The
tank is now fitted in dB over each band and 100 MHz beyond it, and the model's
S21 then lies within 0.02 dB of the transistors' in both bands at tt
(extracted core).

32. Compression sweep too coarse for an early-compressing circuit
=================================================================

With Q4 drawn at one emitter a device (the planted fault of the model), the
gain had fallen 0.24 dB at -31 dBm and 0.57 dB at -28 dBm, so only one
level lay in the cubic region and the model bench stopped without a figure.
The compression deck now has steps at -37 and -34 dBm as well, which the
good circuit passes with less than 0.03 dB of compression. The fault then
reads an IIP3 of -16.6 dBm at tt.

33. Faults that the IIP3 rows did not catch
===========================================

Two slips were tried as the model's planted fault before the sink's emitter
count. Le at 0.035 nH in place of 0.35 nH raised the gain by 5 dB but left
the IIP3 at -10.8 dBm at tt. Cb4 drawn 5 by 5 um left it at -11.3 dBm, since
the follower's clipping through Q4's base moves the 1-dB point (-21.9 dBm)
more than the cubic region. Both stay above the specification's -12 dBm.

34. The chip's ground bond breaks stability at ff_cold
======================================================

With the chip's vss fed from the bench ground through 0.3 nH and 0.1 ohm in
the sp bench and Le on its own pin, mu fell from 1.19 to 0.70 at ff_cold,
near 6.1 GHz in the upper setting (extracted core, ``make ground-record``).
The output current returns to the board through that bond, so the chip's vss
moves with the output signal. The input nets carry about 63 fF of wiring
capacitance to vss (base 32 fF, lbin 21 fF, rfin 10.5 fF), and the cascode's
base is bypassed to the supply, so the moving ground reaches Q1's base and
collector. S12 rose from -57 dB to -26 dB there. Removing the input nets'
capacitance to vss from the extracted netlist restored mu to 1.21, and
halving it gave 0.99. Routing the base on TopMetal1 over a wide emitter track
took base, lbin and rfin from 63 to 58 fF and mu to 0.82, because most of the
base capacitance belongs to Q1's own drops, Cx and Rb1, which lie far from
the coil pins in today's drawing. Returning Q2's base bypass to Q1's emitter
instead of vdd lowered S12 to -51 dB on the schematic but drove mu below 0 at
20 GHz on the extracted core, where the bypass adds 22 fF of emitter
capacitance. Raising the series build-out to 38 ohm gave mu 1.23 at ff_cold
but cost 2.2 dB of gain, which s21_high at ss_hot does not have. The fix is
the compact input block at the coil pins, and until it is drawn the benches
keep the chip's vss on the bench ground.

35. Compression stress read from the initial solution
=====================================================

The first level of the compression bench read Q2 at 2.47 V at ff_cold. The
initial solution rings for about 0.1 ns when the transient starts. Each level
is now read from the end of its ramp to the end of its step.

36. The tank's crest is not bounded
===================================

At ff_cold and 2.1 V the tank swings symmetrically, about 1.1 V each way at
-10 dBm, so Q2 reaches 2.05 V at the crest and the fixed MOS capacitors see
3.1 V from gate to tank. Q2 rests near 1.0 V, and the crest at the input
P1dB already adds 0.45 V, so a clamp has about 0.5 V to work in without
pulling P1dB below -21.6 dBm. Two npn13G2 diodes from the tank to an ideal
node 0.4 V below vdd held Q2 to 1.44 V at -10 dBm but sank 3 mA on average,
which no node of the present bias can take. Moving Q2's base nearer vdd
lowered Q2 by only 0.08 V. The stated maximum input is therefore -22 dBm,
the highest step of the compression bench at which every HBT holds 1.5 V at
every corner.

37. A degenerated reference cannot set the mirror ratio
=======================================================

A reference of eight single-emitter instances sharing the 100 uA pin runs at
an eighth of Q1's current density, and an emitter resistor would have to
make up VT ln 8, about 54 mV. With the pin current fixed, Q1's current then
goes as exp(I R / VT), about 1.9 times at ss_cold and 0.6 times at ff_hot,
and 23% with the rppd sheet corner alone. The reference instances therefore
run at Q1's current density, fed by an on-chip multiple of the pin current.

38. Multiplier ratio against its drain voltage
==============================================

The reference's sg13_lv_nmos multiplier copied the pin current ten percent
short at ss_cold. Even at l = 2 um its output conductance moved the copy by
about 3% per 0.1 V, and the units' Vds fell 0.1 V below that of the pin
device. The sources of the pin device and the units now return to rcol
through equal rppd segments that drop 0.15 V, which holds the ratio within
about 2% over the corners.

39. Multiplier units beyond the substrate tie's reach
=====================================================

The multiplier was first one device of 24 fingers, 57 um long, and the own
LU.b check found its middle more than 20 um from a substrate tie. It is now
six units of the pin device's own size, each placed beside a tie, with the
same total width. The layout script's router also found no room for Q4's
base drop until the multiplier's drain resistor moved one place along the
row.

40. Multiplier overstressed at power-up
=======================================

With two diode-connected devices in series from the units' drain to iref,
the units saw up to 1.64 V from drain to source and from gate to drain at
power-up (ss_cold, 2.1 V), before the keep-alive had charged iref. A single
clamp device had first been tried and conducted at ff_hot with the
reference on, where it added its current to the pin's and Q1 ran at
4.96 mA. The drain resistor is now 1.15 kohm, so the units' drain rests
below iref and one clamp device stays off with the reference on, and the
units stay at 1.04 V at most during power-up. Their Vds and Vgd are own rows
of the tran bench.

41. Compression deck stalled at ss_cold
=======================================

After the multiplier's drain clamp changed, the compression deck inside the
model bench stopped at ss_cold and 1.9 V with "timestep too small" at the
-10 dBm step, Q2 deep in saturation and a singular matrix at the reference's
emitter node, so the model and P1dB rows had no value there. A teraohm from
every node to ground (``.option rshunt=1e12``) removes the singular matrix.
Halving the largest time step also cured it at twice the run time, and
running without KLU did not.

42. Power-down divider on the cascode node
==========================================

The divider of two 1 Mohm rppd that holds cas in power-down cost 0.24 dB of
S21 in the lower setting and 0.31 dB in the upper one when it was joined
straight to cas, because the long bodies carry about 0.2 pF to the substrate
onto that node. The divider's tap now reaches cas through 50 kohm.

43. Gain step with eleven steering units
========================================

A steering ratio of 5.5 gave a step of 16.6 to 18.2 dB at the five corners
and 18 dB at tt in the mismatch samples, because Q2 at a sixth of its current
density passes less of its emitter current at 5 GHz and the step reads 0.1 to
1.6 dB above 20 log(1 + ratio). Q2b is now ten units of Q2's, a ratio of 5.

44. Cascode base feed switch and the low-gain base shift
========================================================

A 20/0.4 um feed switch at the top of Rc2 lowered the cascode base by 12 to
21 mV, so it is now 40/0.4 um with Rc2 shortened. In low gain Q2's and Q2b's
Vbe falls by about 70 mV, which lifted cas by as much and took Q1 to 1.489 V
at power-up (ff_hot, 2.1 V). A 50 kohm pull-down on the base fixed it for
40 uA more in low gain. A series resistor that a PMOS shorts in high gain
does it without current.

45. Steering base bypass and the join transient
===============================================

A 3.7 pF bypass at Q2b's base slowed the base's settling after the supply
ramp, and Q1 reached 1.47 V at power-up in low gain (ff_hot). It is 1.9 pF.
Joining that bypass to Q2's base at once dipped the base to 1.29 V, and Q2
reached 1.60 V. The pass switch's gate now falls through 0.5 Mohm and
0.49 pF, so Q2 stays below 1.25 V and the step settles within 0.5 us.

46. Cascode bleed closing before the base feed
==============================================

At enable rising the bleed switch closed before Q2's base came up, pulled cas
to 0.30 V and left Q2 and Q2b at 1.80 V (modes bench, ff_hot, 2.1 V). The
bleed's gate is now delayed through 50 kohm and 0.15 pF, and a second device
opens it at once when enable falls. A delay of 0.25 Mohm let Q1 reach
1.506 V at power-up in low gain, so the shorter delay was kept.

47. Operating point of a powered-down copy
==========================================

A powered-down copy did not converge at ss_cold and 2.1 V while the cascode
had a floating middle node between two series switches. A resistor added to
steer to cure it broke one low-gain mismatch sample at ff_cold. Neither is in
the design: the bleed has one switch and no series node.

48. An hv NMOS cannot cascode the multiplier
============================================

An sg13_hv_nmos needs 0.95 to 1.12 V of Vgs at 600 uA with its source near
1.2 V, so its gate would have to sit near 2.5 V at ss_cold, where the inner
reference node is 1.44 V. The units' drain is cascoded by an lv device whose
gate is one lv diode above that node, fed by the keep-alive, and an hv switch
closes the cascodes' feed only once the node has risen.

49. The helper's clamp biased the LNA without its reference
===========================================================

With only the multiplier's clamp removed, the helper's drain clamp closed the
same loop into iref and the LNA drew 2.0 mA at ff_hot and 0.72 mA at tt with
the reference off (2.1 V). The helper's drain is now cascoded from the same
gate, and both clamps are gone. With the reference off the supply takes 0.34
to 0.58 mA.

50. The keep-alive could not start the mirror
=============================================

With the cascodes' feed open, the keep-alive's 1 uA ran back from the
reference's collector through the units, the cascodes and the helper into the
base line's bleed, so the inner reference node rested near 0.3 V, below the
feed's trip, and Q1 and Q4 carried no current. The kit's HBT self-heating
then stalled the tran bench. An hv NMOS start-up device gated by the feed's
gate held the node at the trip with the feed still open. An hv PMOS from the
keep-alive switch, gated by the feed node, now charges the inner node until
the feed has closed, after which the keep-alive holds Q1 near 30 uA.

51. Feed switch conducting through the supply ramp
==================================================

The feed switch's gate lagged near 0.6 VDD during the supply ramp, so the feed
rose to 1.64 V while the cascodes' gate was still low, and both cascodes saw
1.6 V from drain to source (tt, 2.1 V, 13 ns). A 0.94 pF capacitor from vdd to
that gate holds it off through the ramp. A wider sense device that trips
sooner lifted the cascodes to 1.15 V when the feed closed at ff_hot and was
put back.

52. Cascode gate capacitor and the mirror's settling
====================================================

A 1.95 pF capacitor between the cascodes' gate and the inner reference node
kept the diode from overstress when the feed closed, but the gate then
settled over microseconds on the keep-alive's 1 uA. Q1 reached 5% of its value
1.15 us after enable at ss_cold, and the tran bench read 20.6 mW at tt, 1.3 mA
short of the settled supply current. At 0.49 pF turn-on takes at most 0.84 us
and the tran bench reads 22.3 mW.

53. Follower's output collapsing on enable falling
==================================================

Q3's base was pulled low in nanoseconds while Q4's base decayed over about
100 ns, so fout fell to near 0 V and Q3 reached 2.09 V from collector to
emitter (ff_hot). Q4's base is now pulled low with Q3's.

54. Cascodes overstressed on enable falling, and the diode on enable rising
============================================================================

The feed stayed closed while the inner reference node discharged, so both
cascodes reached 1.34 V from gate to drain (ff_hot). Enable now gates the
feed's sense and pulls the feed's gate up at once. Closing the feed kicked the
cascodes' gate through their gate capacitance, and the diode saw 1.26 V at tt
until a capacitor from the gate to the inner node held it.

55. The tran bench read the gates' voltage at the pin
=====================================================

The helper's and the units' Vgd were read from the iref pin, which floats up
during the supply ramp while the pin switch is still open. Those rows missed
at ss_hot and 2.1 V (1.28 V) while the gates, behind the switch, stayed below
0.75 V. The bench now reads the inner node.

56. Bias bench operating point with the start-up device
=======================================================

With the start-up device in, the bias bench's operating point failed at
ff_hot with "timestep too small". A ``.nodeset`` on the inner reference node
and the base line gives the started state, the only one that the mirror can
settle in.

57. The tank feed switch is a lossy capacitor
=============================================

A 12 um sg13_hv_pmos feed switch on the tank with a 0.33 kohm resistor cost
0.5 to 0.65 dB of gain and 50 MHz of both centres on the schematic, because
its gate capacitance hangs on the tank through the channel's resistance.
Feeding its gate through 0.25 Mohm recovered only 0.15 dB. The switch is now
4 um, a third of the loss, and its channel is the whole feed resistor, with
the sink bleed raised to 29 kohm to keep the base 0.10 to 0.19 V below the
tank over the corners.

58. Mode devices' wiring on the RF nodes
========================================

In the first drawing of the mode devices the follower's base pull-down, its
divider and the tank's feed switch sat in the parts band, and their wires put
171 fF on shift, 200 fF on fout and a lossy 59 fF behind the feed switch. The
tank centres fell from 5.19 and 5.89 GHz to 4.64 and 5.13 GHz and the peak
S21 by 2.5 dB (extracted, tt). The pull-down and the divider now reach their
nodes through 50 kohm drawn beside them, and the feed switch is drawn in the
top band beside Q3's base.

59. Tank retuned for the drawn mode devices
===========================================

With the wiring repaired the centres sat at 5.05 and 5.69 GHz. Fixed MOS
capacitor fingers were removed until they returned to 5.20 and 5.91 GHz, where
s21_high read 11.84 dB at ss_hot. Seven switched fingers were then traded for
fixed ones, which lowers the upper centre alone to 5.84 GHz: s21_high reads
12.65 dB at ss_hot and select_low 3.77 dB at ff_cold. The array is 117
switched and 108 fixed fingers.

60. Cascode node wiring and the noise figure
============================================

With the mode devices drawn, the cascode node carried 200 fF of wiring against
40 fF before, and the noise figure at ss_hot rose from 3.57 to 4.04 dB in the
lower setting (5.825 GHz), past the specification's 4.0 dB. Removing the
node's wiring capacitance in a copy of the netlist gave 3.65 dB. The divider's
tap moved beside the cascode, Q2's and Q2b's units moved above Q1's, and the
node's track moved to the edge of its channel nearest them: 129 fF and
3.87 dB. The channel between the matching row and the top band holds 23 nets
in this drawing, and every drop to the node crosses them.

61. Upper band edge compresses first at ff_cold
===============================================

With the compression bench stepping the band edges, the upper setting's input
1-dB point at 5.825 GHz and ff_cold read -21.96 dBm against the own row's
-21.6 dBm. The tank barely compresses there (0.12 dB at -22 dBm), the
follower does. One more sink instance (70 emitters) gave 0.37 dB and a 2 um
output bleed in place of 1 um 0.25 dB, at 0.5 mA more supply current; the
bleed at 4 um took mu down to 1.06.

62. A compression copy's enable pin left floating
=================================================

Aligning the compression deck's columns glued a node name to its resistor's
value (``enable_high_edge1k``), and ngspice dropped that resistor with a
warning only, so the copy's enable pin floated (tt, 2.1 V). The columns were
widened and every instance line checked again.

63. A measure that finds no crossing voids the modes run
========================================================

A ``when ... cross=LAST`` measure that never crosses makes signoff void every
figure of the run. Each settling measure in the modes bench now runs only
when the current has left its 5% band and the final window is inside it;
otherwise that one figure is missing and only its row fails.

64. Model bench time with four compression copies
=================================================

The compression deck with the band edges took 2.2 times as long, and the
model bench, which runs it, grew from 48 to 127 s at tt. The model bench
runs the deck with ``edges = 0``, which drops the edge copies.

65. The started mirror's operating point
========================================

With the start-up device in, the bias bench's operating point failed at
ss_cold and ss_hot at 2.1 V on the extracted core, and a nodeset at the
voltages of a converged corner moved the failures to other corners. The
bench now ramps the supply from 0, so the run starts from the trivial
operating point and the mirror starts through its own start-up device, with
the reference stepped 1.7 us after the ramp.

66. The keep-alive follows the supply
=====================================

From the supply ramp the keep-alive holds Q1 at only 1.45 uA at ss_cold and
1.9 V, against the own row's 5 uA: the 0.59 Mohm keep-alive runs from the
supply into the cascodes' gate, which sits at 1.67 V there, so it passes
0.39 uA. A smaller resistor that reaches 5 uA there would add about 3.5% to
Q1 at ff_hot with the reference on. The row is open in signoff/pending.

67. Two faults' builds raced for the kit's temporary files
==========================================================

With two faults that redraw the core, their builds ran at once and one
failed: the kit's PCell library writes its preprocessed modules into the
temporary folder under fixed names and removes them after loading, so one
build lost a file that the other had written (``via_stack_code_pre.py``). The
faults check failed in CI for that reason alone. Each tree now draws with a
temporary folder of its own.

68. Power-up with enable low
============================

A receiver that is off powers up with enable low, and no bench did so: the
modes bench started from an operating point with the supply at VDD, and
the tran bench ramps the supply with enable following it. With the supply
ramped over 300 ns and enable held at 0 V, Q3 reached 1.92 V and Q2 and
Q2b 1.62 V at ff_cold and 2.1 V (1.72 V over 1 us, 1.67 V for Q2 over
10 ns), on the extracted core. In power-down the bleeds are off, and the
cascode node and the follower's output are held only by the megohm
dividers, which follow a supply edge over microseconds against Cout into
the load and the junctions on the cascode node. Each node now has a
capacitive divider from vdd to vss on its hold node (1.2 and 0.8 pF for
the cascode node, 6 and 3.5 pF for the output), joined to it by an sg13_hv
NMOS that conducts in power-down only, so that neither node carries more
load in operation. A divider joined through the existing 50 kohm or through
a small resistor alone lagged the ramp or loaded the output, and without a
capacitor to vss the hold node rose to the supply before the switch closed.
The operating point of three powered-down copies at VDD then failed at
ff_cold, although each converged alone, so every copy of the modes bench
now starts from 0 V: the run copies over 300 ns and two more copies over
10 ns and 1 us, each with enable rising 2 us or more after its ramp.

On the extracted core the upper band edge's input 1-dB point at ff_cold
fell from -21.42 to -21.52 dBm with this change (its output 1-dB point from
-2.57 to -2.70 dBm), against the own row's -21.6 dBm. The same devices added
by hand to the previous extraction gave -21.40 dBm, so the loss comes with
the redrawn top band, where the follower's parts moved to make room for the
switches. Its cause within the drawing was not found.

69. Selectivity and noise at the crossings after the modes
==========================================================

``make crossings`` on the drawing with the modes gave select_low 2.53 dB
at ff MOS with wcs passives and HBT at -20 C (2.58 dB at 85 C) and a noise
figure of 4.16 dB at 85 C there, in the lower setting at 5.825 GHz. Fast
MOS raises both MOS capacitors, which are most of the tank, and wcs
capacitors and HBT lower the centres further (at ff_cold, wcs capacitors
alone moved them by -30 and -20 MHz and took 0.6 dB of select_low, wcs HBT
-20 MHz and 0.4 dB). Both centres sat at 5.06 to 5.08 and 5.73 GHz there,
so the upper setting's skirt rose at 5.25 GHz and the lower setting gave
little gain at 5.825 GHz, where the follower's noise sets the figure (note
28). The opposite crossing, ss MOS with bcs at 85 C, had select_high at
4.37 dB, and the upper band's S21 at ss_hot was 12.9 dB, so the upper
centre could not move much. Finger counts were tried on the extracted
netlist, with the schematic changed alike (switched and fixed fingers,
select_low at -20 C, select_high at ss MOS and 85 C, noise figure at 85 C):

==================  ==========  ===========  ============
Fingers             select_low  select_high  Noise figure
==================  ==========  ===========  ============
117 and 108         2.53 dB     4.37 dB      4.16 dB
109 and 112         2.88 dB     3.92 dB      4.07 dB
101 and 116         3.19 dB     3.45 dB      3.99 dB
105 and 112         3.51 dB     3.19 dB      3.99 dB
117 and 106         3.04 dB     3.88 dB      4.11 dB
103 and 114         3.35 dB     3.32 dB      3.99 dB
==================  ==========  ===========  ============

The lower centre moves up by about 80 MHz with 103 switched and 114 fixed
fingers, and the upper one by about 10 MHz. The noise figure then still sat
at the limit, so the follower's base stopper went from 25 to 15 ohm, which
took it to 3.92 dB with mu unchanged (1.097 at least, set near 0.1 GHz).
The crossings' sp and noise rows are now held in signoff/lna_crossings.toml,
which CI runs.
