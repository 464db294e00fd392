# thorn-tank: band-switched 5-GHz WLAN LNA in IHP SG13G2

thorn-tank is a low-noise amplifier for the receive path of a 5-GHz WLAN
transceiver in IHP SG13G2. One static pin selects the 802.11a/HIPERLAN band:
5.15 to 5.35 GHz with the pin at 0 V, 5.47 to 5.825 GHz with it at VDD. Two
more static pins set the modes: low_gain steers most of the input stage's
current past the tank for a gain step of 12 to 20 dB, and enable at 0 V
powers the LNA down to a few microamperes. An
npn13G2 cascode with inductive emitter degeneration drives a parallel LC tank
whose capacitance is switched by sg13_hv PMOS capacitors, and an emitter
follower drives the 50 ohm output. A beta-helper mirror biases the amplifier
from a 100 uA reference, and a damped on-chip bypass gives the tank its AC
ground behind the supply's bond wire. The three coils are lumped models with
a Q of 10. The core is drawn from the kit's PCells, and every row is judged
on its extraction.

```
                          vdd              vdd                      vdd
                           |                |                        |
                        Ld (Q=10)       Q2b steering, 10 x 2         |
                           |            (low_gain)                   |
                  tank ----+-----------+----- switch||1.35p --+-- 25 -- Q3  follower
                           |           |      (enable)                  |
                   vdd     |    MOS capacitors                          +-- Rout --||--+-- rfout
                    |      |    103 switched, 114 fixed                 |  19 ohm  Cout |
                   Rc2 --- Q2 (2 x 2)  gates: Rg -- band               Rc4           Rbleed
                    |      |   |                                        |              |
                   Cc2     Q1 (8 x 5 emitters)                          Q4  sink       vss
                  (vdd)   /  \                                          |  (14 x 5)
 rfin --||-- Lb --- base +    + emit                                   vss
         Cin  (Q=10)  |  |    |
                      |  +-Cx-+            vdd --+-----------+
                    Rb1       Le (Q=10)          |           |
                      |       |              5 x 7.4 pF  4 x 7.4 pF
                  base line  vsse                |           |
                                                vss        6 ohm -- vss
     lna_bias: iref pin switch, reference npn13G2, cascoded lv NMOS multiplier
     and helper, ballasts, keep-alive and start-up, 15 pF at the inner node
     enable at 0 V opens every branch from vdd to vss; low_gain at VDD joins
     Q2b's base to Q2's
```

## Results

The table gives the worst value over the five corners of the specification
(tt, ss_cold, ss_hot, ff_cold, ff_hot), simulated on the extracted core with
the lumped coils, from `signoff run signoff/lna.toml` at commit d0f4180 (the
drawing with 103 switched and 114 fixed MOS capacitor fingers and the 15 ohm
follower base stopper). The verdicts are given below the table.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S21, lower setting, 5.15 to 5.35 GHz | at least 12 dB | 14.7 dB | ss_hot | sp bench, extracted |
| S21, upper setting, 5.47 to 5.825 GHz | at least 12 dB | 12.8 dB | ss_hot | sp bench, extracted |
| S11, both settings, 5.15 to 5.825 GHz | at most -6 dB | -9.0 dB | ff_cold | sp bench, extracted |
| S21 at 5.25 GHz, lower over upper setting | at least 3 dB | 4.1 dB | ff_cold | sp bench, extracted |
| S21 at 5.75 GHz, upper over lower setting | at least 3 dB | 4.3 dB | ss_hot | sp bench, extracted |
| Edwards-Sinsky mu, 0.1 to 20 GHz | above 1 | 1.10 | ss_cold | sp bench, extracted |
| Noise figure, 5.15 to 5.825 GHz | at most 4.0 dB | 3.73 dB | ss_hot | noise bench, extracted |
| Noise figure at tt (stretch) | at most 3.5 dB | 2.54 dB | tt | noise bench, extracted |
| Tone gain from power-up, both settings | at least 12 dB | 14.9 dB | ss_hot | tran bench, extracted |
| Supply power at 2.0 V, 27 C, tt | at most 26 mW | 22.3 mW | tt | tran bench, extracted |
| Supply power, 20 mismatch samples | at most 26 mW | 23.2 mW | tt | tran bench, extracted |
| S21 with 20 mismatch samples, lower / upper band | at least 12 dB | 16.9 / 14.9 dB | tt | sp bench, extracted |
| Highest HBT Vce at 2.1 V from power-up | at most 1.5 V | 1.45 V | ff_cold | tran bench, extracted |
| Mirror overshoot on a reference step | at most 20% | 9.4% | ff_cold | bias bench, extracted |
| Input P1dB, worst tone of each setting (own rows) | at least -21.6 dBm | -21.53 dBm | ff_cold, 5.825 GHz | compression bench, extracted |
| HBT Vce at the stated maximum input of -22 dBm, high gain, 2.1 V (own row) | at most 1.5 V | 1.40 V | ff_cold | compression bench, extracted |
| MOS capacitor gate to tank at -22 dBm, 2.1 V (own row) | at most 3.0 V | 2.53 V | ff_cold | compression bench, extracted |
| Q1 and Q4 Vce with the reference off, 2.1 V (own rows) | at most 1.5 V | 1.32 V | ff_hot | bias bench, extracted |
| Helper Vds and Vgd at 2.1 V, power-up included (own rows) | at most 1.2 V | 0.47 / 0.76 V | ff_hot, ss_cold | tran bench, extracted |
| Multiplier Vds and Vgd at 2.1 V, power-up included (own rows) | at most 1.2 V | 0.45 / 0.55 V | ff_hot, ss_cold | tran bench, extracted |
| VDD - V(iref) (own row) | at least 0.3 V | 0.43 V | ss_cold | bias bench, extracted |
| Supply current, enable high, reference off (own row) | at most 1 mA | 0.58 mA | ff_hot | bias bench, extracted |
| Q1 and Q4 held by the keep-alive, reference off (own row) | at least 5 uA | 1.45 uA, unmet | ss_cold | bias bench, extracted |
| Gain step at 5.25 / 5.75 GHz (own rows) | 12 to 20 dB | 15.7 to 17.1 dB | ss_hot, ff_cold | sp bench, extracted |
| Gain step, 20 mismatch samples (own rows) | 12 to 20 dB | 15.1 to 18.0 dB | tt | sp bench, extracted |
| S11 and mu in low gain (own rows) | at most -6 dB, above 1 | -8.8 dB, 1.10 | ff_cold, ss_cold | sp bench, extracted |
| HBT Vce at -10 dBm in low gain, 2.1 V (own row) | at most 1.5 V | 1.31 V | ff_hot | compression_low_gain bench, extracted |
| Power-down current, reference source on / off, 2.1 V (own rows) | at most 10 uA | 2.9 / 2.9 uA | ff_cold | modes bench, extracted |
| Turn-on / turn-off (own rows) | at most 1 us | 0.72 / 0.18 us | ss_cold | modes bench, extracted |
| Gain step settling, either way (own row) | at most 1 us | 0.49 us | ss_hot | modes bench, extracted |
| HBT Vce / thin-oxide voltage through the modes, 2.1 V (own rows) | at most 1.5 / 1.2 V | 1.34 / 1.12 V | ff_hot | modes bench, extracted |
| Supply power in high gain less low gain (own row) | at least 0 | 1.4 uW | tt | modes bench, extracted |
| IIP3, tones 1 MHz apart, both settings | at least -12 dBm | -8.77 dBm | ff_cold | model bench, model fitted to the extracted core |
| Model against transistors, peak gain in each band | within 1 dB | 0.023 dB | ff_cold | model bench, model and extracted core |

The behavioural model (model/lna.va, Verilog-A compiled by OpenVAF) is fitted
at each corner to the transistors' AC response and single-tone compression,
with g1, g3 and the tank fitted for each setting. A transistor two-tone run at
tt (`make twotone-record`) gave an IIP3 within 0.4 dB of the model's on the
drawing before the modes; it has not been run again on this one.

The run of `signoff run signoff/lna.toml` at d0f4180 that the table comes
from ended in SIGNOFF OPEN. Its spec
check was open with 47 of 48 items met: the own row keep_alive (Q1 held at
1.45 uA at ss_cold with the reference off, against 5 uA) stands in
signoff/pending. Its faults check caught each of its three planted faults:
the tank coil's prefix by s21_low, the steering switch's swapped polarity by
gain_step_low (a gain step of -16.0 to -17.1 dB at the five corners) and
Q4's devices with one emitter each by iip3_low (-21.3 dBm at ff_cold). With keep_alive
open, the verdict is SIGNOFF OPEN, not SIGNOFF PASS.

The drawn core (signoff/lna_core.toml) passes the kit's DRC and LVS, and its
tone gain from power-up is at least 14.9 dB at its three corners: `signoff
run signoff/lna_core.toml` ended in SIGNOFF PASS at commit d0f4180. The
datasheet (doc/datasheet.rst) gives every figure at every corner, and
doc/plots holds S21, S11, the noise figure and the compression curve at tt,
which are of the drawing before the modes and were not made again (`make`),
and the layout, which is of this one. The design has no logic beyond the sg13_hv inverters that make
the mode pins' complements, because the pins are static, so no logic bench
or digital flow applies.

## Use

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, KLayout,
OpenVAF, Python 3 with venv, and the `signoff` command, which is the
project's sign-off. Only a last line of SIGNOFF PASS from `signoff run` is
signed off. The rows of signoff/pending without a NAME:CHECK key are the
project's own list, which signoff leaves out of its verdict and CI prints.
The Python packages are pinned in requirements.txt and installed into
build/venv by both commands below.

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner and writes build/results/table.md and the plots in doc/plots |
| `make test` | compiles the model, draws and extracts the core, runs the own rule checks and the tests (pytest), prints signoff/pending and runs `signoff run` on each configuration in signoff/ |

On 8 cores the run of `.ci/run` on a clean clone at 087f26a took about 68 minutes, 51 of them for the spec check of signoff/lna.toml and 10 for its faults check, above the 30 minutes aimed at: the compression benches at four tones in both gain modes and the modes bench are most of it. The signed-off
netlist merges the 217 MOS capacitor fingers into two kit devices with m,
which is exact for fingers whose drain, source and well share one net and
makes the tran bench about fourteen times faster.

Other targets: `make gds` draws the core into build/gds, `make rules` runs
the own latch-up and spacing checks on it, `make extract` writes the
extracted netlist that the rows simulate, `make layout-plot` redraws
doc/plots/layout.png, `make crossings` runs the short benches at the
crossings of the corner ranges (outside CI, about 4 minutes), `make
merge-record`, `make coil-record`, `make coil-ac-record`, `make
reference-record`, `make bias-record`, `make modes-record` and `make
ground-record` write the records in doc/records, `make
twotone-record` runs the transistors' two-tone IIP3 at tt (outside CI), `make model` compiles the model, `make records`
repeats the one-off runs kept in the design review, and `make tables` writes
the datasheet's corner tables from the last sign-off run.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: lna_cascode, lna_varactor, lna_follower, lna_bias, lna_core, lna |
| model/ | the behavioural model in Verilog-A |
| benches/ | ngspice testbenches sp, noise, tran, bias, compression, varactor, twotone and the model's decks, and the bench parts (reference source, bond wire) |
| layout/ | the core's KLayout script, the own rule checks, the extracted netlist's MOS restore and the layout plot |
| measure/ | scikit-rf measurement of the sp bench, compression and device stress, the model bench and its fit, two-tone, results and datasheet tables |
| records/ | the crossings and two-tone configurations, run outside CI |
| tests/ | pytest tests, with their inputs in tests/cases and the planted faults in tests/faults |
| signoff/ | sign-off configurations, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes, plots and the records of one-off runs |

## Open items

Every row of the specification is built. signoff/pending holds three
limitations of signoff, each with what stands in for it: the varactor's well
junction sits one level above the drawn core, the core is simulated from its
own netlist (the kit's MOS gate capacitance restored and the MOS capacitor
fingers merged), and the nets that the benches probe are ports of their
blocks. It also holds one unmet own row and three open items of the
project's own. The keep-alive holds Q1 at 1.45 uA at ss_cold with the
reference off, against the own row's 5 uA, because it runs from the supply
into a node 0.23 V below it there. The stated maximum input in high gain is
-22 dBm, short of the -10 dBm aimed at, because the tank's crest is not
bounded; low gain meets -10 dBm. The benches keep the chip's vss on the bench
ground, because with its down-bonds (0.3 nH) mu falls to 0.73 at ff_cold on
the drawing before the modes (doc/records/ground_path.txt), not run again on
this one. The tone records through the modes (`make
modes-record`) have not yet run to their end. The noise figure at ss_hot is
3.73 dB, 0.27 dB inside the specification's 4.0 dB, because the cascode
node's wiring in this drawing costs about 0.2 dB (design note 60), and the
upper band edge's input 1-dB point at ff_cold is -21.53 dBm against the own
row's -21.6 dBm, 0.07 dB inside; both margins are thin.
