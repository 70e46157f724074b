# vocm_mismatch, attempt 3

Row: output common mode over 30 mismatch samples, 3 sigma, 0.797 to 0.803 V, in
`make crossings` at the sf and fs skews.

## What was changed

From attempt 2: xmkd and xmkr 6 um wide in place of 5 um, which moves the
common mode down by about 0.17 mV at tt (probe of the extracted op deck), to
centre the two skews in the window.

## Run

`signoff sim crossings/crossings.toml op --corner fs_cold --samples 30` and the
same at sf_cold, fc_ota and cmfb extracted.

## Figure

0.79689 V at sf, -20 C, 0.11 mV under the limit (mean 0.79946 V, sigma
0.86 mV); fs, -20 C reads 0.79798 to 0.80290 V. With the 1280 um2 pair the
sigma at the skews is 0.82 to 0.86 mV, and the window of 6 mV holds a spread of
1 mV between the skews' means only with a sigma of 0.83 mV or less.
