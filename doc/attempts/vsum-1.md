# vsum, attempt 1

Row: each summing node against the output common mode at the quiescent point,
at most 50 mV (op bench, signoff/doofold.toml, every corner), with the n-well
diodes of the summing nodes in the run.

## What was changed

The first pseudo-resistor device and the first reset switch of each side share
one n-well, drawn at the rules' minimum around their diffusions and one tap
(layout/feedback.tcl): 3.779 um2 and 10.12 um of perimeter a side. Each well
carries its diode to vss with that area and perimeter: first the kit's
n-well diode element with ngspice's gmin across it taken out by -1 Tohm, then
netlist/well_diode.spice, the element's leakage law without gmin.

## Run

`signoff sim signoff/doofold.toml op --corner ff_hot --samples 0`, all four
blocks extracted.

## Figure

113.1 mV at ff_hot with either form of the diode, against 50 mV. At 85 C the diode leaks about 0.14 pA at
0.8 V (0.02 pA from its area, 0.12 pA from its perimeter), and the stack of
five pairs passes that only with about 0.11 V across it. The offset gain
(dc_gain, ff_hot) stayed at 0.9996, since the reverse-biased diode adds almost
no conductance.
