=============
Design review
=============

The plan of the LNA was reviewed by reading before any circuit was built, and
a second reading of the plan followed. The first-cut circuit was then
reviewed by reading every netlist and bench and by independent runs. Each
finding below gives the failing case as it was found, its severity, the fix
now in the design and the run that covers it. Cases R1 to R8 come from the
first review of the plan, cases S1 to S3 from the second, cases C9 to
C14 from the review of the first cut, cases D15 to D24 from the review
of the drawn core, cases D28 to D31 from the review of its repairs, and cases
M32 to M35 from the review of the modes' plan, and cases M36 and M37 from later runs of the modes and of the crossings. Results of R1 to S3 are from the first
cut on the schematic. Results of C9 to C14 are from ``signoff sim`` on the
extracted core (``records/crossings.toml`` for the crossings) unless a row
says schematic. The five corners' figures of D15 to D24 are from the sign-off run
of CI, and those of D28 to M35 from the runs that section 4 of the datasheet
names.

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
     - See C13.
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
       interval included): at most 1.07 V (ff_hot). The row now reads the
       tran bench (see C12).
   * - S3
     - One g3 for both settings lets the IIP3 rows pass when the upper
       band misses.
     - medium
     - The model will fit g1 and g3 separately at 5.3 GHz (lower setting)
       and 5.7 GHz (upper setting) and switch them with C.
     - model bench at five corners (signoff sim on the extracted core):
       g3 fitted per setting, -4.43 and -3.94 A/V3 at tt in the lower and
       upper setting. IIP3 at least -8.77 dBm (ff_cold). The two-tone record
       at tt (make twotone-record) agrees within 0.4 dB.
   * - C9
     - lna_core had no capacitor from vdd to vss, so the tank's AC ground
       was the ideal bench supply. With 0.3 nH and 0.2 ohm in the supply
       the lower peak moved from 5.21 to 4.37 GHz and select_low fell to
       -1.5 dB; with 1 nH mu fell to -0.31.
     - high
     - Every bench feeds vdd through 1 nH and 0.2 ohm (bench_supply). The
       core has five 7.4 pF cap_cmim from vdd to vss, and four more through
       6 ohm that damp the bond-wire resonance near 0.66 GHz to about
       14 ohm. The tank was retuned for the bypass's reactance.
     - sp at five corners: mu at least 1.17, S21 at least 12.79 dB
       (ss_hot, upper band), select_low at least 4.31 dB and select_high at
       least 4.40 dB.
   * - C10
     - Input P1dB near -24.5 dBm (tt), so a cubic model would give an IIP3
       near -15 dBm. Q2 and Q3 rested at Vcb = 0 and the tank swung 0.74 V
       at -24 dBm.
     - high
     - Q2's base 80 mV below vdd, Q3's base fed 0.13 V below the tank
       through 1 kohm and 1.35 pF, Q4's base held at RF by 3.7 pF (note 19
       of the design notes), 65-emitter sink, and a tank of 0.72 nH at a
       lower peak impedance. Own rows p1db_low and p1db_high, at least
       -21.6 dBm at every corner.
     - compression bench: first cut at tt -26.3 and -23.9 dBm (schematic).
       Drawn core, five corners: at least -19.6 and -20.3 dBm (ff_cold);
       -18.8 and -18.7 dBm at tt.
   * - C11
     - The varactor's well junction was modelled at 300 um2 while its
       devices drawn apart need about 2650 um2, and a capacitance-only
       extraction loses it.
     - high
     - One merged NWell for all the fingers with ntap strips and a ptap
       ring. Its junction (ddnwpsub with 2 kohm of estimated substrate
       resistance) sits in lna.sp, sized from the area and perimeter that
       layout/lna_core.py prints (1194.5 um2, 141.0 um). The tank was
       retuned with it. The substrate resistance is an estimate, and the
       varactor's Q is lowest near 300 ohm (note 23).
     - tests/test_well_junction.py compares the model with the drawn well.
       varactor bench at tt: q_low 22.4 and q_high 19.3 at 2 kohm, q_low
       14.8 at 300 ohm (schematic).
   * - C12
     - With a 5 ns supply ramp and no reference the lv helper's Vds reached
       2.10 V at ff_cold and stayed above 1.2 V for about 4 us, with Vgd
       near -2.0 V.
     - high
     - A diode-connected sg13_lv_nmos from the helper's drain to iref holds
       the drain within a threshold of iref at power-up and charges the
       compensation capacitors. With the reference on it carries below
       0.1 uA (ff_hot).
     - tran bench over the whole run, copy without a reference included,
       own rows helper_vds and helper_vgd at 2.1 V: first cut 2.10 V and
       2.16 V at ff_cold (schematic). Drawn core, five corners: at most
       1.04 V and 0.68 V (ss_cold).
   * - C13
     - At the crossings of the corner ranges select_low fell to 2.62 dB
       (ff MOS with wcs passives and HBT) and select_high to 2.48 dB (ss MOS
       with bcs), and a 5% change of Ld broke one row at tt.
     - high
     - Single 2 um fingers for a higher capacitor Q, the well junction
       counted, centres near 5.24 and 5.83 GHz at tt on the extracted core,
       and a 15 ohm base stopper for noise at the band edges (notes 28
       and 69).
     - make crossings on the drawn core, section 3.
   * - C14
     - The follower's base stopper was an rppd of l = 0.3 um, below the
       PCell's 0.5 um.
     - low
     - Every rppd has l of 0.5 um or more. The stopper is now 13/0.5 um
       (15 ohm).
     - LVS of the drawn core (signoff run signoff/lna_core.toml).

   * - D15
     - Every bench grounded the chip ideally and Le returned through the
       common vss. With 0.1 nH from vss to the bench ground s21_high fell
       to 11.95 dB at ss_hot.
     - high
     - Le returns through its own pin vsse on lna. The bench part
       bench_ground (0.3 nH, 0.1 ohm) feeds the chip's vss. With it in the
       sp bench mu falls to 0.73 at ff_cold near 6.1 GHz on the drawing
       before the modes, not run again on this one, because the output
       current's return moves the chip's vss and the input nets carried
       63 fF to vss in that drawing (note 34). The benches keep
       vss on the bench ground until the input block is redrawn at the
       coil pins. Open.
     - make ground-record (doc/records/ground_path.txt), sp at tt, ss_hot,
       ff_cold and ff_hot on the extracted core: Le on the common vss with
       0.1 nH gives s21_high 11.66 dB at ss_hot; Le on its own pin with
       0.3 nH gives 12.46 dB there and mu 0.73 at ff_cold.
   * - D20
     - The reference was one npn13G2 instance, whose own 10% area spread
       set the supply current: 26 mW was passed at about -1.4 sigma.
     - high
     - Eight single-emitter reference instances at Q1's current density,
       fed by an sg13_lv_nmos multiplier (pin device and six units, 0.7 mA
       in all) with a one-device drain clamp and a 1.15 kohm drain
       resistor (notes 37 to 40). The units' Vds and Vgd are own rows.
     - power_mismatch, 20 samples at tt: at most 23.4 mW. tran at tt with
       the reference current over 0.894 (make reference-record, -3 sigma
       of eight instances): 24.86 mW. multiplier_vds and multiplier_vgd at 2.1 V:
       at most 1.06 V and 0.93 V (signoff run signoff/lna.toml).
   * - D21
     - The coil model's series resistance was its whole RF loss, so Le had
       1.21 ohm at DC and the reference's 20 ohm emitter resistor centred
       Q1 on it.
     - medium
     - The loss resistor is shunted by an inductor of ten times its
       reactance at 5.5 GHz, with the coil's own DC resistance in series
       (Le 0.05 ohm, Lb and Ld 0.1 ohm). Q = 10 and L hold exactly at
       5.5 GHz, and below it the Q is higher than a fixed resistor gives.
       The reference's emitter resistor is 3.3 ohm.
     - make coil-record (doc/records/coil_dc_resistance.txt): Q1's current
       from the bias bench at tt with Le's DC resistance from 0 to 1.2 ohm.
       mu at five corners at least 1.17.
   * - D22
     - Q2 reached 1.91 / 1.97 V and Q4 1.56 V at -10 dBm at ff_cold, and
       no row read Vce above -21 dBm.
     - high
     - The compression bench reads every HBT's Vce and both MOS capacitor
       gate voltages at each level in both settings, and is a bench of its
       own with rows at the stated maximum input at 2.1 V. The tank's crest
       is not bounded, so the stated maximum input is -22 dBm, the highest
       step that holds. The aim of -10 dBm is open (note 36).
     - vce_max_input at 2.1 V, five corners: at most 1.39 V (ff_cold).
       mos_gate_max_input: at most 2.52 V against the kit's 3.0 V.
   * - D24
     - The crossings script judged signoff's figures against typed copies
       of the limits.
     - high
     - The script, its copies and its tests were removed. make crossings
       runs signoff sim with records/crossings.toml and keeps its row lines.
     - doc/records/crossings.txt, with the commit it was run at.
   * - D28
     - With the down-bonds' 0.3 nH and 0.1 ohm on vss and a package paddle,
       mu fell to 0.64 at ff_cold, because the follower's output current
       moves vss and the input nets carry 93.5 fF to it.
     - high
     - The input block drawn over a shield on its own pin and the damped
       bypass on a pin of its own, with every bench on the package ground.
       This fix comes with the redrawn core; the benches still ground vss
       ideally (signoff/pending, lna_ground_path).
     - Not yet covered: make ground-record keeps the failing case.
   * - D29
     - The compression bench read 0.6 to 1 dB below each band's gain peak;
       at ff_cold the upper band edge gave -21.66 dBm against the own row's
       -21.6 dBm.
     - high
     - The compression bench steps 5.15 and 5.3 GHz (lower setting) and 5.7
       and 5.825 GHz (upper setting) in both gain modes, and the rows take
       the worst tone. The edge still compressed first at ff_cold
       (-21.96 dBm after the tank was recentred), so the sink has 70
       emitters and the output bleed is 2 um long (note 61).
     - compression bench, five corners: input P1dB at least -20.55 dBm in the
       lower setting and -21.53 dBm in the upper one (ff_cold, 5.825 GHz),
       against -21.6 dBm.
   * - D30
     - The multiplier's drain hung from vdd, so its clamp conducted into
       iref (4.4 uA at ff_hot, 2.1 V) and with the reference off the LNA
       biased itself at 3.98 to 8.43 mA.
     - high
     - The units' drain is cascoded from a gate one lv diode above the inner
       reference node, fed by the keep-alive, so it follows that node at any
       supply, and both clamps are gone (notes 48 to 52). With the reference
       off the keep-alive holds Q1 at a few tens of microamperes.
     - bias bench, five corners at 1.9 and 2.1 V: supply current with
       the reference off 0.31 to 0.58 mA against 1 mA; Q1 3.57 to 3.91 mA.
       make bias-record (doc/records/bias_supply.txt): Q1 3.69 and
       3.79 mA at 1.9 and 2.1 V at tt, 3.74 and 3.86 mA at ff_hot, so Q1
       still follows the supply by 1.3% per 0.1 V, which the drain feed
       did not remove; the cause is not yet found.
   * - D31
     - The coil model's inductance nearly doubles at low frequency (Le
       0.675 nH at 0.1 GHz), and its comments did not say so.
     - low
     - The coil's comment states it. The shunt ratio is unchanged.
     - make coil-ac-record (doc/records/coil_ac.txt): Le 1.93 L at 0.1 GHz,
       1.21 L at 1 GHz, exact at 5.5 GHz.
   * - M32
     - Power-down could not reach 10 uA while the bases hang from vdd
       through kilohms: the follower's feed and bleeds drew 205 uA.
     - high
     - sg13_hv series switches at the top of the cascode base's and the
       follower's feeds, the bleeds switched, the bases pulled low, and the
       cascode node and the follower's output held by megohm dividers.
     - modes bench, five corners at 2.1 V: 2.3 to 2.9 uA in power-down;
       every HBT at most 1.34 V in power-down and through both transitions.
   * - M33
     - The reference pin in power-down either sinks 100 uA or lifts the
       thin-oxide gates to 2.1 V.
     - high
     - An sg13_hv_pmos switch opens the pin and the inner node is pulled to
       vss. The modes bench runs the outside source from a supply of its own
       and reads the pin's current in series.
     - modes bench, five corners at 2.1 V: the same 2.3 to 2.9 uA with the
       source on and off; every thin-oxide device at most 1.12 V.
   * - M34
     - A zero-biased Schottky clamp at the tank conducts 1 to 3 mA at the
       crest of the 1-dB point and adds about 120 fF that does not track the
       oxide.
     - high
     - No clamp. The high-gain maximum input stays at -22 dBm, and strong
       signals are met in low gain (signoff/pending, lna_maximum_input).
     - compression_low_gain bench, five corners at 2.1 V: every HBT at most
       1.31 V at -10 dBm, the MOS capacitors at most 2.35 V.
   * - M35
     - A steering ratio of 3 gives 12.04 dB nominally and misses 12 dB with
       the kit's area mismatch and the ground bonds' impedance.
     - high
     - Q2 and Q2b from equal units of two emitters, two and ten of them
       (ratio 5), and the gain step in the mismatch runs.
     - sp bench: the step is 15.7 to 17.1 dB at the five corners and 15.1
       to 18.0 dB over the 20 mismatch samples at tt.
   * - M36
     - A 300 ns supply ramp with enable low left Q3 at 1.92 V (ff_cold,
       2.1 V).
     - high
     - Capacitive dividers on both hold nodes, joined in power-down only.
     - modes bench, ramps of 10 ns to 1 us, 2.1 V: at most 1.34 V.
   * - M37
     - At ff MOS with wcs passives select_low fell to 2.53 dB and the noise
       figure rose to 4.16 dB.
     - medium
     - 103 switched, 114 fixed fingers, 15 ohm stopper (note 69).
     - signoff/lna_crossings.toml in CI.

2. Recorded runs
================

The one-off runs are made by ``make records`` at tt. The figures below were
recorded on the first cut's schematic and have not been repeated on the
drawn core, except the two-tone run, which ``make twotone-record`` makes on
the extracted core. They are given in the following table.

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
   * - two-tone IIP3, transistors, extracted core (dBm)
     - -7.07
     - -7.18
   * - IIP3 of the model fitted at tt, same session (dBm)
     - -7.45
     - -6.79

3. Crossings of the corner ranges
=================================

The sp, noise, varactor, bias and tran benches were run on the extracted
core at the six crossings that ``records/crossings.toml`` defines (ff MOS
with wcs resistors, capacitors and HBT at 2.1 V, 85 C and -20 C; ss MOS with
bcs at 1.9 V, -20 C and 85 C; ff with bcs at 1.9 V and 85 C; ss with wcs at
2.1 V and -20 C). ``make crossings`` keeps signoff's own row lines in
doc/records/crossings.txt, with the commit they were run at (94abec7, the
extracted core with 103 switched and 114 fixed fingers). Every row of the
specification is met there. The closest are select_low at 3.32 dB (ff MOS,
wcs, -20 C), select_high at 3.36 dB (ss MOS, bcs, 85 C) and the noise figure
at 3.92 dB (ff MOS, wcs, 85 C). That crossing misses the stretch goal of
3.5 dB, which the specification sets at tt alone. The own row keep_alive is
missed at ss MOS with bcs at -20 C (2.59 uA), as it is at ss_cold
(signoff/pending). signoff/lna_crossings.toml holds the specification's sp
and noise rows at the six crossings, and CI runs it.
