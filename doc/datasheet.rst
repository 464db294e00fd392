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
sets the input and follower currents from a 100 uA reference. A damped
on-chip bypass gives the tank its AC ground, since the supply arrives through
a bond wire.

The core (lna_core) is drawn from the kit's PCells and extracted with its
wiring capacitance. Unless a figure says otherwise, it comes from ngspice on
that extracted core, with the kit's device models and lumped coils of Q = 10
outside it. The varactor bench alone simulates the schematic of the switched
capacitor.

2. Pins
=======

The pins of subcircuit ``lna`` are given in the following table.

========  =========  ====================================================
Pin       Direction  Function
========  =========  ====================================================
rfin      input      RF input, 50 ohm, DC blocked on chip
rfout     output     RF output, 50 ohm, DC blocked on chip
band      input      band select, static: 0 V lower band, VDD upper band
low_gain  input      gain step, static: 0 V high gain, VDD low gain
enable    input      power-down, static: 0 V off, VDD on
iref      input      100 uA reference current, sourced from VDD
vdd       supply     1.9 to 2.1 V
vss       supply     ground
vsse      ground     return of the emitter coil Le, its own bond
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

The following table gives each figure at each corner from ``signoff run
signoff/lna.toml`` at commit d0f4180, the drawing that sections 5 and 9
describe (``make tables`` on that run). The Source
column says whether a figure comes from the extracted core, from the
varactor block's schematic or from the behavioural model. The band figures
are the worst over the band, and the highest Vce and the helper's voltages
are taken at 2.1 V at every corner. Q1's and Q4's currents come from the
bias bench at the end of its reference step, and the supply current from the
tran bench with its tones on.

.. include:: corner_tables.rst

With 20 fixed-seed mismatch samples at tt, S21 in the lower band is at least
16.9 dB, in the upper band at least 14.9 dB, and the supply power is 21.4 to
23.2 mW against the specification's 26 mW (the same run, extracted core). The kit gives every npn13G2 instance its own 10% area
spread, so the reference is built from eight instances (3.5%). With the
reference's area at -3 sigma of that spread, emulated by the reference
current over 0.894, the supply power at tt is 24.90 mW
(doc/records/reference_area.txt, ``make reference-record``).

The stated maximum input in high gain is -22 dBm in either setting, the
highest step of the compression bench at which no HBT passes 1.5 V collector
to emitter at 2.1 V at any corner and tone (1.40 V at most, ff_cold) and the
MOS capacitors see at most 2.53 V from gate to tank against the kit's 3.0 V.
Above it the tank's crest is not bounded: at ff_cold Q2 reached 1.53 V at
-19 dBm and 2.05 V at -10 dBm before the modes were added. In low gain the
stated maximum input is -10 dBm (section 6).

The corners of the specification move MOS and passive capacitance together.
The short benches were also run at six crossings of the corner ranges (ff
MOS with wcs passives and HBT, ss MOS with bcs, at both ends of supply and
temperature) with ``records/crossings.toml`` (``make crossings`` at commit
94abec7, extracted core). signoff's row lines of that run are kept in
doc/records/crossings.txt. Every row of the specification is met there, the
selectivity with at least 3.32 dB and the noise figure at 3.92 dB at most
(ff MOS with wcs passives and HBT, 85 C). The own row keep_alive is missed
there as at ss_cold (section 10). The specification's sp and noise rows at
the six crossings are also a sign-off configuration of their own,
signoff/lna_crossings.toml, which CI runs.

5. Circuit
==========

5.1 Input stage
---------------

Q1 is eight npn13G2 devices of five emitters, 40 emitters at about 0.1 mA
each, and Q2 is two devices of two emitters. A 0.49 pF cap_cmim between Q1's
base and emitter lowers the input Q, so that one match covers both bands. The
coils are Lb = 0.95 nH, Le = 0.35 nH and Ld = 0.72 nH, each with Q = 10 at
5.5 GHz and a DC resistance of its own (0.1, 0.05 and 0.1 ohm). Le returns
through its own pin vsse. Q2's base sits 80 mV
below VDD (2 kohm from VDD through its power-down switch, 50 kohm to vss) and
is returned to VDD by 0.94 pF. More headroom would raise Q2's Vce at the tank's crest past 1.5 V
under a -21 dBm tone. A 14 kohm bleed from Q1's collector keeps Q2
conducting, so Q1 stays below 1.5 V when it has no bias.

5.2 Tank
--------

The switched capacitor is 103 sg13_hv_pmos devices of one 2 um finger at the
shortest pmosHV length (0.4 um), with rfmode=1. The fixed capacitor is 114
such devices with their gates on vss, always inverted. Single 2 um fingers
keep the inverted Q near 28 and the depleted Q near 20 in the kit's RF model,
which lumps the gate and well resistance of each device. All 217 fingers sit
in one merged NWell of 1194.5 um2 on the tank net, with ntap strips between
the rows and a ptap ring around it. The gates are fed through 10 kohm from the
band pin and bypassed by 14.8 pF. The well's junction to the substrate is
modelled one level above the core with the kit's ddnwpsub, sized from the
drawn well, and an estimated 2 kohm of substrate resistance. Each fixed
finger moves the lower centre by about -10 MHz and the upper one by about
-14 MHz.

5.3 Output stage
----------------

Q3 is one device of six emitters. Its base is fed 0.10 to 0.19 V below the
tank over the corners through the channel of a 4 um sg13_hv_pmos switch in
parallel with 1.35 pF, with a 29 kohm sink, and through a 15 ohm base
stopper, so that its collector-base junction stays off at the tank's crest. Its emitter drives rfout through 19 ohm and 3 pF, and a bleed
at rfout keeps the port resistive at low frequency. Q4 is fourteen devices of
five emitters, 70 times the reference, with 20 ohm in its collector, a
3.7 pF cap_cmim that holds its base still at RF, and a 14 kohm bleed on Q3's
emitter. The sink's 6.5 mA at tt sets the output 1-dB point.

5.4 Bias
--------

The currents of the bias mirror are given in the following table, from the
bias and tran benches at tt on the extracted core.

=======================  ==========  ===================================
Branch                   Emitters    Current at tt
=======================  ==========  ===================================
Reference                8 x 1       0.7 mA
Q1                       40          3.8 mA
Q4                       70          6.5 mA
Helper and base line     ---         0.1 mA
Bleeds and Q3's shift    ---         0.3 mA
=======================  ==========  ===================================

The reference is eight npn13G2 instances of one emitter at Q1's current
density, so the ratios are set by emitter count at every temperature and
resistor corner, and the kit's per-instance area spread averages to 3.5%.
Its 0.7 mA comes from an sg13_lv_nmos multiplier of the 100 uA pin: a
diode-connected device carries the pin current and six equal units copy it,
with their sources returned to the reference's collector through equal rppd
segments that drop 0.15 V. The pin reaches the diode through an sg13_hv_pmos
switch, so the mirror's gates sit on an inner node. The units' drain is
cascoded by an sg13_lv_nmos whose gate is one lv diode above the inner node,
fed by the keep-alive, so the units' Vds follows the diode's at any supply
and no clamp connects their drain to the reference. Every base has an rppd
ballast scaled inversely with its transistor's current (2.5 kohm for Q1,
12.8 kohm for the reference, 1.45 kohm for Q4), so the ratio holds at any
beta. The reference's emitter resistor of 3.3 ohm centres Q1 on the
0.05 ohm of Le. An sg13_lv_nmos source follower supplies the base currents,
its drain cascoded from the same gate, with the base line's bleed. The
cascodes' feed from VDD is an sg13_hv_pmos switch that closes once the inner
node passes an hv threshold, and a start-up device charges that node from
the keep-alive's switch until it does. A 0.59 Mohm keep-alive and 15 pF at
the inner node complete the loop. With the reference off the keep-alive holds
Q1 at 11 to 57 uA over the corners.

5.5 Supply bypass
-----------------

Five 7.4 pF cap_cmim from VDD to vss are the tank's AC ground. Four more
through 6 ohm damp the bond wire's resonance near 0.66 GHz to about 14 ohm.

6. Modes
========

Two static pins set the modes besides the band pin. Each drives only gates
of sg13_hv devices, and each block makes the complement it needs with an
sg13_hv inverter that draws no static current. The modes are given in the
following table.

========  ========  ======  ==============================================
enable    low_gain  band    Mode
========  ========  ======  ==============================================
VDD       0 V       0 V     high gain, lower band
VDD       0 V       VDD     high gain, upper band
VDD       VDD       0 V     low gain, lower band
VDD       VDD       VDD     low gain, upper band
0 V       any       any     powered down, iref pin open
========  ========  ======  ==============================================

6.1 Gain step
-------------

Q2b, ten npn13G2 devices of two emitters from the cascode node to VDD, stands
beside Q2, two devices of the same unit. With low_gain at 0 V Q2b's base is
held at vss, so its emitter junction is reversed by the cascode node alone,
about 1.2 V against the kit's vbe_max of 1.6 V. With low_gain at VDD an
sg13_hv_pmos joins Q2b's base to Q2's, and Q2b takes five sixths of Q1's
current to VDD past the tank. Q1's current, and with it the input match and
the input's linearity, does not change: it differs by at most 0.1% between
the modes, and the supply power by a few microwatts. A series resistor that
a PMOS shorts in high gain lowers the cascode base by 70 mV in low gain,
because Q2's and Q2b's Vbe fall by as much there, and the pass switch's gate
falls through 0.5 Mohm, so the join does not dip the base.

6.2 Power-down
--------------

With enable at 0 V every branch from VDD to vss is opened. sg13_hv_pmos
switches sit at the top of the cascode base's feed, of the follower's base
feed, of the keep-alive and of the reference cascodes' feed, and the
follower's and the cascode node's bleeds are switched off at their bottom.
The bases of Q1, Q2, Q2b, Q3 and Q4 are pulled low, and the cascode node and
the follower's output are held near their rest voltages by dividers of
megohms. Those dividers follow a supply edge only over microseconds, so each
node also has a capacitive divider from VDD to vss, which an sg13_hv NMOS
joins to it in power-down only. Every HBT then stays below 1.5 V, also while
the supply ramps up with enable low. The iref pin is opened by an
sg13_hv_pmos switch and the inner node is pulled to vss, so the LNA sinks no
reference current and the outside source's voltage reaches no thin-oxide
gate. The two dividers draw nearly all of the power-down current.

6.3 Figures
-----------

The following table gives the modes' figures at each corner from the same
runs as section 4. The power-down and stress rows are taken at 2.1 V at every
corner, the timing rows at the corner's own supply.

.. include:: corner_tables_modes.rst

The gain step is 16.0 to 17.1 dB in the lower setting and 15.7 to 16.8 dB in
the upper one at the five corners, and 15.1 to 18.0 dB over the 20 mismatch
samples at tt. In low gain S11 is at most -8.8 dB (ff_cold), mu at least
1.10, the peak S21 -0.5 to 3.2 dB and the noise figure 12.9 to 15.2 dB. Low
gain does not compress by 1 dB up to the compression bench's last step of
-10 dBm at any corner, and there every HBT stays at or below 1.31 V and the
MOS capacitors at or below 2.35 V from gate to tank at 2.1 V. The stated
maximum input is therefore -22 dBm in high gain and -10 dBm in low gain at
every corner, with the Vce of the table's two stress rows.

In power-down the LNA draws 2.3 to 2.9 uA from vdd and the iref pin together
at 2.1 V, with the outside reference source on or off, nearly all of it in
the two dividers. Turn-on takes at most 0.72 us (ss_cold), turn-off at most
0.18 us, and a gain step settles within 0.49 us. Through every transition
each HBT stays at or below 1.34 V, Q2b's emitter junction is reversed by at
most 1.32 V against the kit's 1.6 V, and every thin-oxide device stays at or
below 1.12 V (the multiplier's cascode, at ff_hot as enable rises). At tt the
supply power in low gain is 1.4 uW below that in high gain, read on two
copies at the same moment. With enable high and the reference source off,
the supply current is 0.31 to 0.58 mA.

The modes bench reads currents, not a tone, because a 5 GHz tone over
microseconds at every corner would take most of CI's time. A recorded run
with a -30 dBm tone at 5.25 GHz (``make modes-record``,
doc/records/modes_tone.txt) gives the tone gain 1 us after enable rises
against its final value at tt and ss_cold, and the output through a gain
step at tt. The tone is gated on in 20 ns bursts before each reading, since
the tank settles within a nanosecond. That record has not yet run to its
end on this drawing: its first version started the step copy from an
enabled operating point, which failed at ss_cold, and the corrected deck
takes longer than a single sitting allowed (signoff/pending,
lna_modes_tone_record).

7. Testbenches
==============

The figures are taken at the rfin pin, with no pad or ESD capacitance
there. Every bench feeds VDD through 1 nH and 0.2 ohm (a bond wire), feeds iref
through the same sg13_hv_pmos mirror from VDD, drives the band pin through
1 kohm and loads rfout with 50 ohm. The benches are given in the following
table.

===========  ================================================================
Bench        Analysis and figures
===========  ================================================================
sp           .sp 0.1 to 20 GHz, both settings in both gain modes,
             Touchstone out, measured by measure/sp.py: S21 per band, S11,
             selectivity, mu, peaks, S12, S22, the gain step, S11 and mu in
             low gain
noise        .noise, both settings in both gain modes, 290 K source,
             noiseless load
tran         supply ramp in 5 ns, reference off for 200 ns, tones at -30 dBm
             (5.25 GHz lower, 5.75 GHz upper), a copy at -21 dBm, a copy with
             no reference: tone gain, power, Vce of every HBT and the helper's
             Vds and Vgd over the whole run
bias         reference off for 200 ns, then a 1 ns step: currents, overshoot,
             Vce with the reference off, iref headroom
model        command bench measure/model.py: the sp deck and the
             compression deck (one tone at 5.3 GHz lower and 5.7 GHz upper,
             stepped from -40 to -10 dBm) on the transistors, the model's
             fit, and the compiled model's AC and two-tone runs
             (benches/model_ac.sp, benches/model_twotone.sp): IIP3, peak-gain
             error, fitted parameters, input and output P1dB
compression  the compression deck, tones at 5.15 and 5.3 GHz (lower setting)
             and 5.7 and 5.825 GHz (upper setting) stepped from -40 to
             -10 dBm in high gain: input P1dB per setting, worst tone, and at
             2.1 V every HBT's largest Vce and the MOS capacitors' largest
             gate-to-tank voltage at each level (measure/compression.py)
compression  the same four tones in low gain: the rows at -10 dBm
_low_gain
modes        an 8.5 us transient, no tone, every copy powered up from 0 V
             with enable low: a copy ramped over 300 ns, enabled with a
             10 ns edge at 2.5 us, stepped to low gain at 4 us and back at
             5.5 us, and powered down at 7 us, a copy in low gain
             throughout, a copy that stays powered down with its reference
             source off, and copies ramped over 10 ns and 1 us and enabled
             2 us later; the reference runs from a supply of its own and the
             iref pin's current is read in series: power-down current,
             turn-on and turn-off, gain settling, every HBT's Vce and every
             thin-oxide device's voltages over the whole run
varactor     admittance of the switched capacitor block at 5.5 GHz, with the
             well junction (schematic)
===========  ================================================================

The chip's vss is on the bench ground in every bench. With the bench part
bench_ground (0.3 nH and 0.1 ohm of down-bonds) in the sp bench, mu falls to
0.73 at ff_cold on the drawing before the modes
(doc/records/ground_path.txt, ``make ground-record``), not run again on this
one, so that ground path waits for the input block to be redrawn at the coil
pins. Records run outside CI are kept in
doc/records with their commit: ``make merge-record`` (the merged MOS
capacitor fingers against the unmerged ones), ``make coil-record`` (Q1's
current against Le's DC resistance), ``make reference-record`` and ``make
ground-record``. ``make crossings`` runs the short benches at the crossings
above, and ``make twotone-record`` runs benches/twotone.sp, a
two-tone transient of the transistors at tt (records/twotone.toml).

8. Behavioural model
====================

model/lna.va is a Verilog-A module compiled by OpenVAF (``make model``). Its
input is a conductance gin in parallel with a capacitance cin. The input
voltage v drives a current g1 v + g3 v^3 into a parallel tank of L, R and C,
and the tank's voltage drives rfout through rout. The band pin selects g1,
g3, R and C of the lower or the upper setting, blended by a tanh over 20 mV
around VDD/2. The coil is a branch with a voltage contribution, so the model
uses neither idt() nor any event function.

The model bench fits the model at each corner to the transistors of that
corner. gin and cin come from Y11 and rout from the real part of Z22 at
5.5 GHz, averaged over both settings. In each setting, S21 from 100 MHz
below to 100 MHz above the band, with the model's input and output taken
out, is fitted in dB to g1 times a parallel RLC. S21 fixes only the tank's
resonance, bandwidth and peak, so L is held at the tank coil's 0.72 nH and
the fit gives g1, R and C. g3 comes from the single-tone compression at
5.3 GHz (lower setting) or 5.7 GHz (upper setting). Each level whose gain
has fallen by at most 0.5 dB gives one point of the cubic's gain ratio
1 + (3 g3 / 4 g1) A^2, where A is the amplitude at the model's input, and
g3 is the least-squares slope through them. The harder compression of the
transistors above that, where the follower's sink and Q3 clip, is not in the
model, so the model's 1-dB point lies above the transistors' (see
doc/plots/compression_tt.png).

The compiled model is then run in ngspice. Its peak S21 in each band is
compared with the transistors' (model_low and model_high), and a two-tone
transient with tones 1 MHz apart at -30 dBm each (5.300 and 5.301 GHz lower,
5.700 and 5.701 GHz upper) is read over exactly 1 us. IIP3 is the tone level
plus half the gap between a tone and the third-order product beside it, the
worse of the two sides. The fitted parameters at each corner are given in
the following table.

.. include:: corner_tables_model.rst

The transistors' own two-tone run at tt (``make twotone-record``, tones
10 MHz apart at -30 dBm, one 200 ns window after 30 ns of settling) gives an
IIP3 of -7.07 dBm in the lower setting and -7.18 dBm in the upper setting.
The model bench at tt gave -7.45 and -6.79 dBm in the same session, so the
model's IIP3 lies within 0.4 dB of the transistors'. The two sides of the
transistors' products differ by up to 0.2 dB, which a memoryless cubic
cannot show. That record is of the drawing before the modes and has not been
run again on this one.

9. Layout
=========

The core is drawn by layout/lna_core.py, one KLayout script that places the
kit's PCells (npn13G2, pmosHV, nmosHV, nmos, rppd, cmim, ptap1) and wires
them (``make gds``). It measures 1209.0 by 615.7 um, most of its width taken
by the mode switches and the megohm dividers in the resistor band. The devices sit in five bands,
from the bottom: the large capacitors, the resistors, the bias devices and
the mode switches, the matching row, the cascode's units with the varactor
and the follower, and the supply bypass. Each sg13_hv_pmos switch has its
well tie drawn beside it, and every transistor in the resistor band has a
substrate tie on either side. The tank's feed switch and the 50 kohm taps of
the dividers and of the follower's pull-down are drawn beside the RF nodes
that they touch, so that the switches' wiring stays off those nodes. Between two bands each net has one Metal3 track, and Metal4 trunks
join a net's tracks. The coil pins (lbin, base, emit, tank) are on the left
edge, and rfout and band on the right.

The matching row holds Q1's eight devices, the reference's eight and Q4's
fourteen devices with one orientation, a shorted npn13G2 dummy at each end and a
substrate tie after every second device. Q1 sits at the input end, and the
base ballasts of the reference, Q1 and Q4 lie side by side. The varactor's
217 fingers fill one merged NWell at the tank pin, and Q2's and Q2b's twelve
units stand above Q1's, so that the cascode node's track stays short.

The wiring capacitance of the main nets, from Magic's extraction of the
commit that section 4 names (total to every other net), is given in the
following table.

==========  ========  ==================================================
Net         fF        Note
==========  ========  ==================================================
tank        126.6     of which about 75 fF are the fingers' own fringe
base        70.7      Q1's row is about 160 um long
emit        74.9      with 18.0 fF to base, beside Cx
cas         135.1     its drops cross the 23 nets of the channel below the
                      top band; 0.2 dB of noise figure at ss_hot (note 60)
rfout       74.4
==========  ========  ==================================================

The drawn core passes the kit's DRC with no violation and matches its
schematic in LVS (``signoff run signoff/lna_core.toml``). The project's own
check of the kit's latch-up rule LU.b and of the wide-metal spacing rules
(layout/rules.py, ``make rules``) finds no violation. Magic's extraction is
simulated with pre_layout=1 on every MOS device (layout/extracted.py),
because signoff's pre_layout=0 leaves out gate capacitance that Magic does
not extract. doc/plots/layout.png shows the core.

10. Status
==========

Every row of the specification is built and judged, and so are the modes'
own rows. signoff/pending holds three limitations of signoff, each with what
stands in for it, one unmet own row and three open items of the project's
own. The own row keep_alive holds Q1 at 1.45 uA at ss_cold with the
reference off, against 5 uA (note 66). The stated maximum input in high gain
of -22 dBm falls short of the -10 dBm aimed at, which low gain meets, the
benches do not yet feed the chip's vss through its down-bonds, and the tone
records through the modes have not yet run to their end. The planted faults are given in the following table, and
each must be caught by its row or check in ``signoff run``.

=========================  ==========================================  =============
Fault                      Slip                                        Caught by
=========================  ==========================================  =============
tank_coil_prefix.patch     tank coil in uH where nH was meant          s21_low
sink_emitters.patch        Q4's devices with one emitter each, in the  iip3_low
                           netlist and the drawing alike
varactor_gate_via.patch    the varactor gate straps' vias left out of  LVS
                           the drawing
steering_polarity.patch    the steering switch's polarity swapped, in  gain_step_low
                           the netlist and the drawing alike
=========================  ==========================================  =============

The design has no logic beyond the sg13_hv inverters that make the mode
pins' complements, because the pins are static, so no logic bench or
digital flow applies.
