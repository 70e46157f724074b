# Doofold

Doofold is a fully differential ADC driver for the SAR converter of a wearable ECG and PPG chip. It is a continuous-time capacitive amplifier with a closed-loop gain of 4, built around a PMOS-input folded-cascode OTA on SKY130 1.8 V devices, and runs from 1.62 to 1.98 V over -20 to 85 C. Each output drives a 2 pF sampling capacitor. A continuous-time common-mode loop holds both outputs and the OTA inputs at 0.8 V. Two modes go beyond the specification: a power-down input for a front end that runs in bursts, and a gain code that sets a closed-loop gain of 4, 3, 2 or 1 for input ranges up to 1.4 V differential.

## 1. Block diagram

Each input charges the summing node that feeds the OTA's inverting side, and the feedback closes from the opposite output.

```
                           Cf 0.5 pF || pseudo-resistor
                       +--------||--/\/\--------+
                       |                        |
 inp --1k--+--||-------+-- sump --> vin  vop ---+---> outn ---| 2 pF
           +--o/o--||--+  0.5 pF units          |
            gain banks    fc_ota                |
 inn --1k--+--||-------+-- sumn --> vip  von ---+---> outp ---| 2 pF
           +--o/o--||--+                        |
                       +--------||--/\/\--------+
                                vcmc ^      outp, outn
                                     |         v
            vcmref 0.8 V -------> [        cmfb        ] <-- pd
 iref 10 uA --> [ bias_gen ] --> vbp vbpc vbnc vbn vbf
 rst, pd -----> [          ] --> pup --> reset paths in feedback
 gain1, gain0, pd ---------------------> gain banks, output pulls in feedback
```

The blocks are hand-written SPICE subcircuits, one a file, listed below.

| Block | File | Contents |
|---|---|---|
| doofold | netlist/doofold.spice | Top level, the estimated wire loads between the blocks (netlist/wire_loads.spice) and the n-well diodes of the summing nodes (netlist/well_diodes.spice, with the diode in netlist/well_diode.spice) |
| fc_ota | netlist/fc_ota.spice, layout/fc_ota.tcl | Tail, pfet_01v8_lvt input pair, folding sinks, NMOS and PMOS cascodes, PMOS loads; drawn |
| cmfb | netlist/cmfb.spice, layout/cmfb.tcl | nfet_01v8_lvt sense followers, replica follower, error amplifier, integrating trim, power-down pull on vcmc; drawn |
| bias_gen | netlist/bias_gen.spice, layout/bias_gen.tcl | Wide-swing cascode bias from the 10 uA reference, power-up pulse gated by rst and pd, power-down shunts, wake assist on vbp; drawn |
| feedback | netlist/feedback.spice, layout/feedback.tcl | MIM input, feedback and feed-forward capacitors in a common-centroid array, pseudo-resistors, reset paths, gain banks with lvt transmission gates, power-down output pulls; drawn |
| OTA model | model/doofold_ota.va, model/fit.py | Verilog-A model of fc_ota, cmfb and bias_gen, and the bench that fits it |

All four blocks are drawn by Magic Tcl scripts from the kit's device generators (`make layout` writes them under build/layout), and every row of the driver is simulated with their extracted netlists. The top level is not drawn, so the nets between the blocks keep their estimated wire loads.

The top level has the ports below, in this order.

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | supply | Ground |
| inp, inn | input | Differential input, 0.8 V common mode, from a 1 kohm source |
| outp, outn | output | To the SAR sampling capacitors, 2 pF each |
| vcmref | input | 0.8 V common-mode reference, high impedance |
| iref | input | 10 uA reference current into the driver |
| rst | input | Reset, active high, 1.8 V CMOS from the chip's logic |
| pd | input | Power-down, active high, 1.8 V CMOS |
| gain0, gain1 | input | Gain code, 1.8 V CMOS, written gain1 gain0: 00 gives 4, 01 gives 3, 10 gives 2 and 11 gives 1 |

While rst is high, and for about 10 us after it falls, each summing node is joined to the output it feeds back from through about 0.5 Mohm, so the OTA sits in unity DC feedback and each feedback capacitor is emptied. The same pulse follows power-up by itself when the supply rises within about 10 us. The user releases the driver in this order:

1. Hold rst high while VDD ramps, until VDD, iref, vcmref and the input common mode have settled.
2. Hold the stage ahead idle and release rst; the driver is ready about 12 us later.
3. Assert rst again for at least 10 us whenever the input common mode has moved. A common-mode move without a reset shifts the summing nodes by two thirds of it and can cut the input pair off for seconds.

The reset stores the differential input present when the pulse ends as the output's zero, as in any AC-coupled stage.

With pd high the bias, the common-mode loop and the outputs are pulled off and the driver draws a few nA from vdd; the chip turns iref off with pd, since the reference's 10 uA would otherwise flow through the driver's shunt. When pd falls the driver wakes through the same reset, so the stage ahead is held idle then, as for rst. The gain code is changed only while rst is high: a change without rst moves the summing nodes by up to 0.47 V, and only the Tohm pseudo-resistors would bring them back. doc/datasheet.rst, section 8, gives both modes.

## 2. Results

The table gives the worst figure over the five corners (typical; slow at 1.62 V, -20 and 85 C; fast at 1.98 V, -20 and 85 C) of the last whole sign-off run, `.ci/run` on a clean clone of commit 3e544e3, whose `signoff run signoff/doofold.toml` ended in SIGNOFF OPEN: every row is met except the two on the pending list. In every run all four blocks are their extracted layouts (capacitance only), with estimated wire loads between the blocks and the n-well diodes of the summing nodes ("extracted driver"). The model rows come from the model bench, which fits model/doofold_ota.va to those runs at each corner. The step and step_gain benches carry 5 mV at 100 kHz and 5 mV at 1 MHz on the supply throughout. Every bench ties pd, gain0 and gain1 low, each from its own 1.8 V source through 1 kohm, unless it drives them.

| Row | Limit | Worst figure | Bench and corner | Status |
|---|---|---|---|---|
| Closed-loop gain, typical | 3.96 to 4.04 V/V | 3.968 V/V | step, tt | met |
| Closed-loop gain | 3.96 to 4.04 V/V | 3.966 V/V | step, ff_hot | met |
| Open-loop DC gain | at least 60 dB | 66.3 dB | ol_gain, ff_hot | met |
| Settling to 0.1% | at most 500 ns | 398 ns | step, ss_hot | met |
| Lowest output during the step | at least 0.45 V | 0.4520 V | step, ff_cold | met |
| Highest output during the step | at most 1.15 V | 1.1488 V | step, ss_hot | met |
| Differential phase margin | at least 60 deg | 85.3 deg | stb_dm, ff_cold | met |
| Common-mode phase margin | at least 45 deg | 67.1 deg | stb_cm, ff_cold | met |
| VDD rejection at 100 kHz | at least 46 dB | 61.1 dB | psrr, ff_cold, 30 mismatch samples a corner | met |
| Input-referred noise, 10 Hz to 100 kHz | at most 15 uVrms | 15.39 uVrms | noise, ff_hot | missed, pending: shot noise of the summing nodes' n-well leakage at 85 C (13.8 uVrms at ss_hot, 13.4 at tt) |
| Power | at most 1.2 mW | 0.961 mW | power, tt | met |
| Least Vds/Vdsat | at least 1.5 | 1.91 | op, ss_cold | met |
| Fold ratio | 1.5 to 2.0 | 1.931 to 1.947 | op, ff_cold and ss_cold | met |
| Output common mode at rest | 0.79 to 0.81 V | 0.8000 V | op, ff_cold | met |
| Start-up | at most 50 us | 14.0 us | startup, ss_cold | met |
| Model settling against transistors | at most 15% | 7.6% | model, ss_hot, model against transistors | met |
| Output offset, 3 sigma (stretch) | within 10 mV | 3.61 mV | offset, tt, 30 samples | met, gates nothing |
| THD on the model (stretch) | at most -70 dBc | -75.5 dBc | model, ss_hot, model | met, gates nothing |
| Summing node against output common mode (own row) | at most 50 mV | 113 mV | op, ss_hot and ff_hot | missed, pending: the summing nodes' n-well leakage at 85 C; 0.33 mV at tt |
| Start-up with mismatch (own row) | at most 50 us | 11.9 us | startup, tt, 5 samples | met |
| Offset gain (own row) | 0.9 to 1.1 V/V | 0.9994 V/V | dc_gain, ff_cold | met |
| Phase margin in reset (own row) | at least 45 deg | 81.7 deg | stb_dm with rst high, ff_cold | met |
| Ready after a 1 ms supply ramp (own row) | at most 50 us | 14.6 us | startup_slow, ss_cold | met |
| Ready after a late input common mode (own row) | at most 50 us | 15.1 us | reset, ss_cold | met |
| Output common mode, 3 sigma (own row) | 0.797 to 0.803 V | 0.7976 to 0.8023 V | op, tt, 30 samples | met |
| Settling of the model (own row) | at most 500 ns | 368 ns | model, ss_hot, model | met |
| Gain ratio, code 01 (own row) | 0.7425 to 0.7575 | 0.74995 | step_gain, ff_hot | met |
| Gain ratio, code 10 (own row) | 0.495 to 0.505 | 0.49999 | step_gain, ff_hot | met |
| Gain ratio, code 11 (own row) | 0.2475 to 0.2525 | 0.25001 | step_gain, ff_hot | met |
| Settling at codes 01, 10 and 11 (own row) | at most 500 ns | 397 ns | step_gain, ss_hot | met |
| Lowest output at codes 01, 10 and 11 (own row) | at least 0.45 V | 0.4520 V | step_gain, ff_cold | met |
| Highest output at codes 01, 10 and 11 (own row) | at most 1.15 V | 1.1488 V | step_gain, ss_hot | met |
| Bank gate on resistance (own row) | at most 200 ohm | 178.8 ohm | tgate, ss_cold | met |
| Supply current with pd high (own row) | at most 1 uA | 0.209 uA | power_down, ff_hot | met |
| Ready after pd falls (own row) | at most 20 us | 16.7 us | power_down, ss_cold | met |

The planted faults feedback_polarity (the OTA's outputs wired the other way round in the top level), bias_unit_width (the load-bias unit source at three times its width, in the schematic and the floorplan that draws it) and bank_bit_swap (the gain bits wired to the feedback network the other way round) were each caught in that run. Each drawn block has its own configuration, and each reached SIGNOFF PASS in the same run with zero DRC errors and an LVS match; the planted faults pair_gate_swap (fc_ota) and array_plate_swap (an input unit's top plate on the other side's summing node) were caught by LVS. The next table gives their rows and areas.

| Block | Row | Limit | Worst figure (extracted) | Area |
|---|---|---|---|---|
| fc_ota | Open-loop DC gain, fc_ota_gain bench | at least 60 dB | 66.3 dB, ff_hot | 20633 um2 |
| cmfb | Common-mode phase margin, stb_cm bench | at least 45 deg | 67.0 deg, ff_cold | 136675 um2 |
| bias_gen | Start-up, startup bench | at most 50 us | 12.4 us, ss_cold | 17583 um2 |
| feedback | Closed-loop gain, step bench | 3.96 to 4.04 V/V | 3.9669 V/V, ff_hot | 22696 um2 |

The four blocks take 197587 um2. The input-referred noise at codes 01, 10 and 11 is 17.8, 26.6 and 53.1 uVrms at tt and 20.5, 30.6 and 61.2 uVrms at ff_hot (noise bench, printed only, no row); at tt it carries the well's 85 C shot noise, an overstatement. `make crossings` ran op and step at ten crossings of supply, temperature, passives and the sf and fs process skews, and the step with the reference at 9 and 11 uA at ss_cold and ff_hot, on the driver with fc_ota and cmfb drawn; every row held except the output common mode over 30 mismatch samples at sf, -20 C, 0.7969 V against its own 0.797 V limit, which stands in signoff/pending (doc/design_notes.rst, section 3). It was not run again after bias_gen and the feedback network were drawn.

signoff/pending, which CI prints, holds three open rows. Two are rows of signoff/doofold.toml that the n-well diodes of the summing nodes break at 85 C: each summing node sits 113 mV under the output common mode against the own 50 mV row (three attempts in doc/attempts/vsum-*.md), and the well leakage's shot noise takes the input noise to 15.39 uVrms at ff_hot against the specification's 15 uVrms (one attempt, doc/attempts/noise-1.md). An nfet on the summing node instead would leak more, since the kit's minimal n+ junction passes 0.28 pA at 85 C; one device per summing-node well, with the reset acting through the pseudo-resistors' gates, read 14.46 uVrms and 65 mV at ff_hot in a run with that smaller well's diode alone (design notes, 1.44). The third is the crossing row above, with three attempts. The last `.ci/run` (commit bce5133, the same circuit and benches as 3e544e3, with the same figures) exited 0 in 14 min 46 s on 8 cores: doofold's rows took 607 s and its three faults 232 s, against 454 s and 178 s with two blocks drawn. doc/datasheet.rst gives every figure with its source, the modes, the model's fitted parameters at each corner, the swing under mismatch, the area and the sizing.

## 3. Use

The project needs ngspice 45, OpenVAF, Magic, Netgen and KLayout, the sky130A kit under $PDK_ROOT, Python 3.11 with pytest, NumPy and matplotlib from PyPI (`make build` installs them in build/venv) and `signoff`, the sign-off command installed on the machine. `signoff run` judges every row of the specification over the corners and mismatch; its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list.

The main job, the 0.35 V step through the whole driver at the typical corner:

    make bench BENCH=step CORNER=tt

The tests:

    make test

`make layout` draws the four blocks under build/layout, `make model` compiles the OTA model to build/model, and `make signoff` builds both if needed and runs the whole sign-off of every configuration in signoff/, side by side, each into build/signoff/NAME.log, printed in turn when all have ended; doofold runs with 15 jobs (`make signoff JOBS=N` to change), since signoff splits a configuration's cores evenly among its planted faults. Outside CI, `make crossings` runs op and step at the range crossings and process skews and the step with the reference moved, `make mismatch` runs the step over 30 mismatch samples, `make sizing` writes doc/sizing_report.txt and `make plots` the datasheet's plots. `.ci/run` builds, signs off and tests from a clean clone.

## 4. Documents

doc/datasheet.rst is the driver's datasheet. doc/design_review.rst holds the reviews of the plan and the tests or runs that cover each finding. doc/design_notes.rst keeps each design failure met so far with its cause and fix, and the results of the crossing runs. doc/attempts/ keeps the recorded attempts at a row still missed, one a file. doc/fc_ota_layout.png and doc/cmfb_layout.png show the drawn blocks; layout/picture.py makes them from the GDS under build/layout.
