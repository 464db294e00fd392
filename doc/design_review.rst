=============
Design review
=============

The plan of the LNA was reviewed by reading before any circuit was built, and
a second reading of the plan followed. Each finding below gives the failing
case as it was found, its severity, the fix now in the design and the run
that covers it. Results are from ``signoff run signoff/lna.toml`` or
``signoff sim`` on the schematic (no layout is drawn yet). Cases R1 to R8 come
from the first review, cases S1 to S3 from the second.

1. Findings
===========

The findings and their coverage are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covering run and result
   * - R1
     - One base line biased Q1 and Q4 while only the reference and Q4 had
       emitter ballast, so Q1 ran 0.12 V above its ratio (10 to 26 mA at tt).
     - high
     - Ratio by emitter count (1 : 40 : 60). Base ballast rppd scaled
       inversely with current. The reference's emitter resistor (20 ohm)
       splits the error that the 1.2 ohm of Le leaves between Q1 and Q4.
     - bias bench at five corners: Q1 3.75 to 3.97 mA, Q4 6.2 to 6.6 mA.
       tran.power_mw at tt: 21.6 mW.
   * - R2
     - An hv NMOS helper put iref at 1.7 to 2.1 V at ss_cold and the
       reference HBT at up to 2.0 V.
     - high
     - sg13_lv_nmos helper (20/0.5 um) with a drain rppd, 0.29 V rppd
       between iref and the reference collector, every bench fed through
       the sg13_hv_pmos reference source.
     - own row iref_headroom (bias bench, five corners): at least 0.47 V
       (ss_cold). Reference Vce at most 1.32 V (ss_cold).
   * - R3
     - The coil's fixed resistance raises the upper tank's peak by about
       2 dB, and the oxide corner moves both centres by up to 2%, so
       select_low fell to 1.3 dB.
     - high
     - Centres near 5.2 and 5.9 GHz, MOS capacitance for most of the tank
       (switched and fixed MOS capacitors), peak gain targets of about
       19 dB.
     - sp at five corners: select_low at least 3.5 dB, select_high at
       least 3.4 dB. Peak frequencies are in the datasheet.
   * - R4
     - The five corners move MOS and passive capacitance in opposite
       directions, so they hide the crossings (ff MOS with wcs passives).
     - medium
     - Non-tracking capacitance kept small. Crossing runs of the varactor
       and sp benches before the corners close.
     - pending: the crossings are not run yet.
   * - R5
     - With no reference, with a fast supply edge or at compression, Q1,
       Q2 and Q4 can exceed 1.5 V.
     - high
     - Cc2 returned to vdd, keep-alive rppd (2.2% of the reference),
       Rc4, and 0.1 mA bleeds on Q1's and Q4's collectors so that Q2 and
       Q3 always conduct.
     - tran.vce_max_v at 2.1 V from a supply ramp, with the reference off
       for 200 ns, a copy at -21 dBm and a copy with no reference:
       at most 1.47 V (Q2 at -21 dBm, ff_cold).
   * - R6
     - A capacitor on the base line gave about 5 degrees of margin, and
       overshoot read on Q1 alone hid a ring.
     - medium
     - Dominant pole of 15 pF cap_cmim at iref. overshoot_pct is the worse
       of Q1 and Q4.
     - bias.overshoot_pct at five corners: at most 11.7% (Q4, ff_cold).
   * - R7
     - rfmode=0 and a capacitance-only extraction hide the varactor's loss.
     - medium
     - rfmode=1 on every MOS capacitor, drawn later as rfpmosHV, estimated
       substrate resistance under the well junction.
     - varactor bench at tt, recorded once: q_low 20.7 and q_high 19.1 with
       rfmode=1, q_low 47.7 and q_high 31.9 with rfmode=0.
   * - R8
     - A noisy 50 ohm load adds about 0.1 dB to the noise figure.
     - low
     - Load with noisy=0, source at 290 K.
     - noise bench at tt, recorded once: see section 2.
   * - S1
     - With the reference off at ff_hot and a keep-alive of 0.5%, Q1 and
       Q4 reach about 1.52 V, and no bench held the reference off.
     - high
     - Keep-alive of 2.2% and the bleeds of R5, so the off state no longer
       rests on the keep-alive.
     - own rows vce_q1_reference_off and vce_q4_reference_off (bias bench
       at 2.1 V, five corners): at most 1.40 V (ff_hot). The tran copy with
       the reference never on counts in vce.
   * - S2
     - With the reference off the helper's drain drop vanishes, and its
       Vds reaches about 1.5 V against 1.2 V.
     - high
     - rppd bleed from the base line to vss (8.2 kohm), so the helper
       always carries about 0.1 mA. Drain rppd 0.72 times the bleed.
     - own row helper_vds (bias bench at 2.1 V, five corners, reference-off
       interval included): at most 1.07 V (ff_hot).
   * - S3
     - One g3 for both settings lets the IIP3 rows pass when the upper
       band misses.
     - medium
     - The model will fit g1 and g3 separately at 5.3 GHz (lower setting)
       and 5.7 GHz (upper setting) and switch them with C.
     - pending: the model is not built yet.

2. Recorded runs
================

The one-off runs are made by ``make records`` at tt on the schematic. Their
results are given in the following table.

.. list-table::
   :header-rows: 1

   * - Run
     - Lower setting
     - Upper setting
   * - varactor, rfmode=1 (Q)
     - 20.7
     - 19.1
   * - varactor, rfmode=0 (Q)
     - 47.7
     - 31.9
   * - noise, noiseless load (dB)
     - 2.07
     - 1.95
   * - noise, noisy load at 27 C (dB)
     - 2.14
     - 2.01
