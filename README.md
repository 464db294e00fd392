# thorn-tank: band-switched 5-GHz WLAN LNA in IHP SG13G2

thorn-tank is a low-noise amplifier for the receive path of a 5-GHz WLAN
transceiver in IHP SG13G2. One static pin selects the 802.11a/HIPERLAN band:
5.15 to 5.35 GHz with the pin at 0 V, 5.47 to 5.825 GHz with it at VDD. An
npn13G2 cascode with inductive emitter degeneration drives a parallel LC tank
whose capacitance is switched by sg13_hv PMOS capacitors, and an emitter
follower drives the 50 ohm output. A beta-helper mirror biases the amplifier
from a 100 uA reference. The three coils are lumped models with a Q of 10.
The circuit is at transistor level and the core is not drawn yet.

```
                          vdd                          vdd
                           |                            |
                        Ld (Q=10)                       |
                           |                            |
                  tank ----+------------+-------------- Q3  follower
                           |            |               |
                   vdd     |    MOS capacitors          +-- Rout --||--+-- rfout
                    |      |    switched and fixed      |       Cout   |
                   Rc2 --- Q2   gates: Rg -- band      Rc4           Rbleed
                    |      |                            |              |
                   Cc2     Q1 (8 x 5 emitters)          Q4  sink       vss
                  (vdd)   /  \                          |
 rfin --||-- Lb --- base +    + emit                   vss
         Cin  (Q=10)  |  |    |
                      |  +-Cx-+
                    Rb1       Le (Q=10)
                      |       |
                  base line  vss         lna_bias: reference npn13G2, lv NMOS
                                         helper, ballasts, bleed, keep-alive,
                                         15 pF at iref
```

## Results

The table gives the worst value over the five corners of the specification
(tt, ss_cold, ss_hot, ff_cold, ff_hot) from `signoff run signoff/lna.toml`,
simulated on the schematic with estimated wire loads. No figure comes from an
extracted layout yet.

| Figure | Limit | Worst | Where | Source |
|---|---|---|---|---|
| S21, lower setting, 5.15 to 5.35 GHz | at least 12 dB | 16.4 dB | ss_hot | sp bench, schematic |
| S21, upper setting, 5.47 to 5.825 GHz | at least 12 dB | 14.5 dB | ss_hot | sp bench, schematic |
| S11, both settings, 5.15 to 5.825 GHz | at most -6 dB | -10.9 dB | ff_cold | sp bench, schematic |
| S21 at 5.25 GHz, lower over upper setting | at least 3 dB | 3.5 dB | ff_hot | sp bench, schematic |
| S21 at 5.75 GHz, upper over lower setting | at least 3 dB | 3.4 dB | ss_hot | sp bench, schematic |
| Edwards-Sinsky mu, 0.1 to 20 GHz | above 1 | 1.17 | ss_cold | sp bench, schematic |
| Noise figure, 5.15 to 5.825 GHz | at most 4.0 dB | 3.0 dB | ss_hot | noise bench, schematic |
| Noise figure at tt (stretch, extracted) | at most 3.5 dB | 2.07 dB | tt | noise bench, schematic |
| Tone gain from power-up, both settings | at least 12 dB | 16.5 dB | ss_hot | tran bench, schematic |
| Supply power at 2.0 V, 27 C, tt | at most 26 mW | 21.6 mW | tt | tran bench, schematic |
| Supply power, 20 mismatch samples | at most 26 mW | 24.5 mW | tt | tran bench, schematic |
| Highest HBT Vce at 2.1 V from power-up | at most 1.5 V | 1.47 V | ff_cold | tran bench, schematic |
| Mirror overshoot on a reference step | at most 20% | 11.7% | ff_cold | bias bench, schematic |
| Q1 and Q4 Vce with the reference off, 2.1 V (own row) | at most 1.5 V | 1.40 V | ff_hot | bias bench, schematic |
| Helper Vds, reference off included, 2.1 V (own row) | at most 1.2 V | 1.07 V | ff_hot | bias bench, schematic |
| VDD - V(iref) (own row) | at least 0.3 V | 0.47 V | ss_cold | bias bench, schematic |
| IIP3, both settings | at least -12 dBm | not built | | model |
| Model against transistors, peak gain | within 1 dB | not built | | model |

The datasheet (doc/datasheet.rst) gives every figure at every corner, and
doc/plots holds S21 and the noise figure at tt.

## Use

The project needs the IHP SG13G2 PDK under `PDK_ROOT`, ngspice 45, Python 3
with venv, and the `signoff` command, which is the project's sign-off. Only a
last line of SIGNOFF PASS from `signoff run` is signed off. Today it ends in
SIGNOFF OPEN, because the rows in signoff/pending are not met or not built.
The Python packages are pinned in requirements.txt and installed into
build/venv by both commands below.

| Command | What it does |
|---|---|
| `make` | runs every bench at the typical corner and writes build/results/table.md and the plots in doc/plots |
| `make test` | runs the tests (pytest), prints signoff/pending and runs `signoff run` on each configuration in signoff/ |

`make records` repeats the one-off runs kept in the design review, and
`make tables` writes the datasheet's corner tables from the last sign-off run.

## Contents

| Folder | Contents |
|---|---|
| circuits/ | one SPICE subcircuit a block: lna_cascode, lna_varactor, lna_follower, lna_bias, lna_core, lna |
| benches/ | ngspice testbenches sp, noise, tran, bias and varactor, and the bench reference source |
| measure/ | scikit-rf measurement of the sp bench, results and datasheet tables |
| tests/ | pytest tests, with their inputs in tests/cases |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| doc/ | datasheet, design review, design notes and plots |

## Open items

signoff/pending lists what is not met or not built: the behavioural model and
its rows (IIP3, model agreement), the drawn and extracted core, the three
planted faults, the runs at the crossings of the corner ranges, and one
limitation of signoff (the varactor's well junction must sit in lna_core).
