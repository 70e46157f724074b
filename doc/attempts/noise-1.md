# noise, attempt 1

Row: input-referred noise from 10 Hz to 100 kHz, at most 15 uVrms (noise
bench, the specification's row, every corner), with the n-well diodes of the
summing nodes in the run.

## What was changed

The n-well on each summing node drawn at the rules' minimum and shared by the
first pseudo-resistor device and the first reset switch of its side: 3.779 um2
and 10.12 um of perimeter (layout/feedback.tcl). Its diode is
netlist/well_diode.spice, whose resistor pair gives the shot noise 2qI of the
well's 85 C leakage, 0.14 pA.

## Run

`signoff sim signoff/doofold.toml noise --corner ff_hot`, all four blocks
extracted.

## Figure

15.39 uVrms at ff_hot, against 15 uVrms; 13.04 uVrms without the wells (last
whole sign-off run before them). The shot noise enters each summing node and
leaves through the 0.5 pF feedback capacitor, so its density at the output
falls as 1/f and most of it lies near the band's 10 Hz edge. A smaller well
cannot be drawn around the two devices, so the next attempt is one device per
well, with the reset acting through the pseudo-resistors' gates.
