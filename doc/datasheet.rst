=======================================================
thorn-tank: band-switched 5-GHz WLAN LNA, IHP SG13G2
=======================================================

1. Description
==============

thorn-tank amplifies the 802.11a/HIPERLAN bands from 5.15 to 5.35 GHz and from
5.47 to 5.825 GHz with at least 12 dB of gain and at most 4.0 dB of noise
figure. An npn13G2 cascode with inductive emitter degeneration and a series
base coil is matched to 50 ohm across both bands. Its load is a parallel LC
tank. Single-finger sg13_hv PMOS capacitors across the tank are inverted with
their gates at 0 V, which tunes the tank to the lower band, and depleted with
their gates at VDD, which tunes it to the upper band. An emitter follower with
a series rppd and a cap_cmim drives the 50 ohm output. A beta-helper mirror
sets the input and follower currents from a 100 uA reference.

All figures in this datasheet come from ngspice on the schematic, with the
kit's device models, estimated wire loads and lumped coils of Q = 10. The core
is not drawn yet, so no figure is from an extracted layout.

2. Pins
=======

The pins of subcircuit ``lna`` are given in the following table.

========  =========  ====================================================
Pin       Direction  Function
========  =========  ====================================================
rfin      input      RF input, 50 ohm, DC blocked on chip
rfout     output     RF output, 50 ohm, DC blocked on chip
band      input      band select, static: 0 V lower band, VDD upper band
iref      input      100 uA reference current, sourced from VDD
vdd       supply     1.9 to 2.1 V
vss       supply     ground
========  =========  ====================================================

The coils sit outside ``lna_core`` at its pins lbin, base, emit and tank.

3. Operating conditions
=======================

The design is verified over the conditions in the following table.

===============================  ==========================================
Quantity                         Range
===============================  ==========================================
Supply                           1.9 to 2.1 V
Temperature                      -20 to 85 C
Reference current                100 uA from an sg13_hv_pmos source
Corners                          tt 2.0 V 27 C, ss_cold 1.9 V -20 C,
                                 ss_hot 1.9 V 85 C, ff_cold 2.1 V -20 C,
                                 ff_hot 2.1 V 85 C (ss with wcs passives and
                                 HBT, ff with bcs)
===============================  ==========================================

4. Electrical characteristics
=============================

The following table gives each figure at each corner from
``signoff run signoff/lna.toml`` on the schematic. The band figures are the
worst over the band, and the highest Vce is taken at 2.1 V at every corner.

.. include:: corner_tables.rst

With 20 fixed-seed mismatch samples at tt, S21 in the lower band is at least
18.0 dB, in the upper band at least 16.1 dB, and the supply power is 19.7 to
24.5 mW. IIP3 and 1-dB compression come from the behavioural model, which is
not built yet.

5. Circuit
==========

5.1 Input stage
---------------

Q1 is eight npn13G2 devices of five emitters, 40 emitters at about 0.1 mA
each, and Q2 is one device of four emitters. A 0.49 pF cap_cmim between Q1's
base and emitter lowers the input Q, so that one match covers both bands. The
coils are Lb = 0.95 nH, Le = 0.35 nH and Ld = 1.0 nH. Q2's base is fed from
VDD through 2 kohm and returned to VDD by 0.94 pF. A 14 kohm bleed from Q1's
collector keeps Q2 conducting, so Q1 stays below 1.5 V when it has no bias.

5.2 Tank
--------

The switched capacitor is 46 sg13_hv_pmos devices of one 4 um finger at the
shortest rfpmosHV length (0.4 um), with rfmode=1. The fixed capacitor is 22
two-finger devices and one single-finger device of the same length, always
inverted. One finger per device keeps the
depleted Q near 19 in the kit's RF model. The gates are fed through 10 kohm
from the band pin and bypassed by 3.75 pF. The n-well junction is modelled
with the kit's ddnwpsub and an estimated 100 ohm of substrate resistance.

5.3 Output stage
----------------

Q3 is one device of six emitters behind a base stopper. Its emitter drives
rfout through about 20 ohm and 3 pF, and a bleed at rfout keeps the port resistive
at low frequency. Q4 is twelve devices of five emitters, 60 times the
reference, with 20 ohm in its collector and a 14 kohm bleed on Q3's emitter.

5.4 Bias
--------

The currents of the bias mirror are given in the following table.

=======================  ==========  ===================================
Branch                   Emitters    Current at tt
=======================  ==========  ===================================
Reference                1           0.1 mA
Q1                       40          3.8 mA
Q4                       60          6.4 mA
Helper and base line     ---         0.1 mA
Bleeds                   ---         0.2 mA
=======================  ==========  ===================================

Every base has an rppd ballast scaled inversely with its transistor's current
(2.5 kohm for Q1, 101 kohm for the reference, 1.7 kohm for Q4), so the
ratio holds at any beta. Q1's emitter returns through the 1.2 ohm of Le and Q4's
directly to vss, so the reference's emitter resistor of 20 ohm splits the
resulting error between the two. An sg13_lv_nmos source follower supplies the
base currents. Its drain resistor and an 8.2 kohm bleed from the base line
hold its Vds below 1.2 V in every state. A 0.59 Mohm keep-alive from VDD into
iref (2.2% of the reference at ff_hot) and 15 pF at iref complete the loop.

6. Testbenches
==============

Every bench feeds iref through the same sg13_hv_pmos mirror from VDD, drives
the band pin through 1 kohm and loads rfout with 50 ohm. The benches are
given in the following table.

==========  =================================================================
Bench       Analysis and figures
==========  =================================================================
sp          .sp 0.1 to 20 GHz, both settings, Touchstone out, measured by
            measure/sp.py: S21 per band, S11, selectivity, mu, peaks, S12, S22
noise       .noise, both settings, 290 K source, noiseless load
tran        supply ramp in 5 ns, reference off for 200 ns, tones at -30 dBm
            (5.25 GHz lower, 5.75 GHz upper), a copy at -21 dBm, a copy with
            no reference: tone gain, power, Vce of every HBT over the run
bias        reference off for 200 ns, then a 1 ns step: currents, overshoot,
            helper Vds, Vce with the reference off
varactor    admittance of the switched capacitor block at 5.5 GHz
==========  =================================================================

7. Status
=========

The behavioural model (IIP3 and its agreement with the transistors), the drawn
and extracted core, the planted faults and the runs at the crossings of the
corner ranges are not built yet. signoff/pending lists them.
