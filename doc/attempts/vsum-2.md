# vsum, attempt 2

Row: each summing node against the output common mode at the quiescent point,
at most 50 mV, with the n-well diodes of attempt 1.

## What was changed

Four back-to-back pairs in each pseudo-resistor stack instead of five (xrpa5,
xrpb5, xrna5 and xrnb5 removed, the fourth pair taken to the output), so the
stack's resistance falls by a fifth. Tried in a copy of the schematic, not
drawn.

## Run

`signoff sim signoff/doofold.toml op --corner ff_hot --samples 0` on the copy,
fc_ota and cmfb extracted, bias_gen and the feedback network from their
schematics; the same run of the unchanged copy read 113.1 mV, as the extracted
driver does.

## Figure

96.3 mV at ff_hot, against 50 mV. The drop scales with the stack's length, so
the row would need two pairs or fewer, and the architecture's section 6 needs
five pairs at ff_hot to keep the stack under 0.3 pA at 0.35 V for the THD row
and its corner under 0.32 Hz. The change was not kept.
