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
neither inside a listed cell, so both sit in lna_core beside the varactor,
and the varactor bench adds the same two devices. signoff/pending lists it.
