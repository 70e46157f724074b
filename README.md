# Doofold

Doofold is a fully differential ADC driver for the SAR converter of a wearable ECG and PPG chip. It is a continuous-time capacitive amplifier with a closed-loop gain of 4, built around a PMOS-input folded-cascode OTA on SKY130 1.8 V devices, and runs from 1.62 to 1.98 V over -20 to 85 C. Each output drives a 2 pF sampling capacitor. A continuous-time common-mode loop holds both outputs and the OTA inputs at 0.8 V.

## 1. Block diagram

Each input charges the summing node that feeds the OTA's inverting side, and the feedback closes from the opposite output.

```
                     Cf 0.5 pF || pseudo-resistor
                 +--------||--/\/\--------+
                 |                        |
 inp --1k---||---+-- sump --> vin  vop ---+---> outn ---| 2 pF
            Cin 2 pF          fc_ota
 inn --1k---||---+-- sumn --> vip  von ---+---> outp ---| 2 pF
                 |                        |
                 +--------||--/\/\--------+
                                vcmc ^      outp, outn
                                     |         v
            vcmref 0.8 V -------> [        cmfb        ]
 iref 10 uA --> [ bias_gen ] --> vbp vbpc vbnc vbn vbf pup --> feedback reset
```

The blocks are hand-written SPICE subcircuits, one a file, listed below.

| Block | File | Contents |
|---|---|---|
| doofold | netlist/doofold.spice | Top level and the estimated wire loads (netlist/wire_loads.spice) |
| fc_ota | netlist/fc_ota.spice | Tail, pfet_01v8_lvt input pair, folding sinks, NMOS and PMOS cascodes, PMOS loads |
| cmfb | netlist/cmfb.spice | nfet_01v8_lvt sense followers, replica follower, error amplifier, integrating trim |
| bias_gen | netlist/bias_gen.spice | Wide-swing cascode bias from the 10 uA reference, power-up pulse |
| feedback | netlist/feedback.spice | MIM input, feedback and feed-forward capacitors, pseudo-resistors, reset switches |

The top level has the ports below, in this order.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | Ground |
| inp, inn | input | Differential input, 0.8 V common mode, from a 1 kohm source |
| outp, outn | output | To the SAR sampling capacitors, 2 pF each |
| vcmref | input | 0.8 V common-mode reference, high impedance |
| iref | input | 10 uA reference current into the driver |

The supply, the reference and the input common mode must be present before the power-up pulse ends, about 10 us after VDD reaches 90%. An input common mode that arrives later leaves the input pair cut off until the pseudo-resistors discharge the summing nodes, which takes seconds.

## 2. Results

The table gives the worst figure over the five corners (typical; slow at 1.62 V, -20 and 85 C; fast at 1.98 V, -20 and 85 C) of the last whole `signoff run signoff/doofold.toml`. Every figure comes from the schematic netlist with junction areas and estimated wire loads; nothing is extracted yet, and no figure comes from a model.

| Row | Limit | Worst figure | Bench and corner | Status |
|---|---|---|---|---|
| Closed-loop gain, typical | 3.96 to 4.04 V/V | 3.986 V/V | step, tt | met |
| Closed-loop gain | 3.96 to 4.04 V/V | 3.980 V/V | step, ff_hot | met |
| Open-loop DC gain | at least 60 dB | 65.9 dB | ol_gain, ff_hot | met |
| Settling to 0.1% | at most 500 ns | 203 ns | step, ss_hot | met |
| Lowest output during the step | at least 0.45 V | 0.4508 V | step, ff_cold | met |
| Highest output during the step | at most 1.15 V | 1.1498 V | step, ff_cold | met |
| Differential phase margin | at least 60 deg | 86.6 deg | stb_dm, ff_cold | met |
| Common-mode phase margin | at least 45 deg | 61.6 deg | stb_cm, ff_cold | met |
| VDD rejection at 100 kHz | at least 46 dB | 79.7 dB | psrr, ss_cold, 30 mismatch samples a corner | met |
| Input-referred noise, 10 Hz to 100 kHz | at most 15 uVrms | 12.9 uVrms | noise, ff_hot | met |
| Power | at most 1.2 mW | 0.632 mW | power, tt | met |
| Least Vds/Vdsat | at least 1.5 | 1.61 | op, ff_hot | met |
| Fold ratio | 1.5 to 2.0 | 1.928 to 1.941 | op, ff_cold and ss_cold | met |
| Output common mode at rest | 0.79 to 0.81 V | 0.8005 V | op, ff_hot | met |
| Start-up | at most 50 us | 6.43 us | startup, ss_hot | met |
| Model settling against transistors | at most 15% | not measured | model bench not written | pending |
| Output offset, 3 sigma (stretch) | within 10 mV | -45.1 mV | offset, tt, 30 samples | missed, gates nothing |
| THD on the model (stretch) | at most -70 dBc | not measured | model bench not written | gates nothing |
| Summing node against output common mode (own row) | at most 50 mV | 0.40 mV | op, ff_hot | met |
| Start-up with mismatch (own row) | at most 50 us | 6.28 us | startup, tt, 5 samples | met |

The swing rows have under 1 mV of margin: the outputs are meant to reach exactly 0.45 and 1.15 V, and only the gain error of about 0.35% keeps them inside. The offset stretch row misses because ngspice's 1 pS gmin across the reset switch's junction sets a DC loop gain above one (design notes, section 2.1).

The open items, with their reasons, are in signoff/pending, which CI prints.

## 3. Use

The project needs ngspice 45, the sky130A kit under $PDK_ROOT, Python 3.11 with pytest from PyPI (`make build` installs it in build/venv) and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification over the corners and mismatch; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the 0.35 V step through the whole driver at the typical corner:

    make bench BENCH=step CORNER=tt

The tests:

    make test

`make signoff` runs the whole sign-off of every configuration in signoff/, and `.ci/run` builds, signs off and tests from a clean clone.

## 4. Documents

doc/design_review.rst holds the review of the plan and the tests that cover each finding. doc/design_notes.rst keeps each design failure met so far with its cause and fix.
