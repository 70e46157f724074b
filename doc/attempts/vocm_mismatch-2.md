# vocm_mismatch, attempt 2

Row: output common mode over 30 mismatch samples, 3 sigma, 0.797 to 0.803 V, in
`make crossings` at the sf and fs skews.

## What was changed

From attempt 1: integrator pair back to 1280 um2 each with its well on its
tail, 0.25 Mohm from sc to sf in place of 0.5 Mohm, and a 5 pF integrator, so
that the slow loop keeps 63.5 degrees at ff_cold and the trim settles inside
the reset pulse (design notes, 1.40).

## Run

`signoff run crossings/crossings.toml`, fc_ota and cmfb extracted, 30 samples
at each of the ten crossings.

## Figure

0.80319 V at fs, -20 C, 0.19 mV over the limit; lowest 0.79739 V. Every other
row of the op and step benches held at every crossing.
