# vsum, attempt 3

Row: each summing node against the output common mode at the quiescent point,
at most 50 mV, with the n-well diodes of attempt 1.

## What was changed

A leakage that flows into each summing node, to cancel the well's: the
smallest p+ diffusion on the summing node inside an n-well on vdd, the kit's
sky130_fd_pr__diode_pd2nw_05v5 of 0.18 um2 and 1.68 um, with ngspice's gmin
across it taken out. Tried in a copy of the schematic, not drawn.

## Run

`signoff sim signoff/doofold.toml op --corner ff_hot --samples 0` on the copy,
fc_ota and cmfb extracted, bias_gen and the feedback network from their
schematics. A run of the two kit diodes alone at 85 C read 3.7 pA for a
pd2nw junction of 1 um2 and 4 um, against 0.08 pA for an n-well of 2 um2 and
6 um.

## Figure

843 mV at ff_hot: the p+ junction feeds 1.5 pA at 85 C and 1.98 V, eleven
times the 0.14 pA that the well draws (the two kit diodes alone at 0.8 V), and
lifts each summing node towards vdd. The p+ to n-well junction
leaks some fifty times more per size than the n-well to substrate junction and
follows another temperature law (emission coefficient 1.36 against 1.08), so
no drawable size cancels the well at every temperature. The change was not
kept.
