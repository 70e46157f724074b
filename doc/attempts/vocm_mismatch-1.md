# vocm_mismatch, attempt 1

Row: output common mode over 30 mismatch samples, 3 sigma, 0.797 to 0.803 V, in
`make crossings` (crossings/crossings.toml) at the sf and fs skews.

## What was changed

In netlist/cmfb.spice and layout/cmfb.tcl: steering pair's well on vdd; lift
resistors of 1.41 um strips; integrator pair of 2560 um2 each; xmkd and xmkr
5 um wide; trim tail of six bias units (60 uA) with a fixed 14 uA sink, xmsk,
on vcmc; 2 pF integrator (design notes, 1.38).

## Run

`signoff run crossings/crossings.toml`, fc_ota and cmfb extracted, 30 samples
at each of the ten crossings.

## Figure

Met at every crossing: 0.7981 V lowest (sf, -20 C), 0.8025 V highest (fs,
-20 C). The change was not kept: the whole sign-off then failed the wake,
startup and reset rows, because the slow loop had 10 degrees of margin and the
pair's gate-to-body charge delayed the trim at power-up (design notes, 1.40).
