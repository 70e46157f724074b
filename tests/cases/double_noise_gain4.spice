* ------------------------------------------------------------------------------
* double_noise_gain4.spice   Gain 4 with 160 kohm of noise out
* ------------------------------------------------------------------------------

* vin_uvrms sqrt(4kT (2 x 1 kohm + 160 kohm / 16) x 99990 Hz) = 4.46 at 27 C
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* noise of 160 kohm, open
rnoise  nz vss 160k

* outputs
bp      outp vss v = 0.8 + 0.5 * (4 * v(inp, inn) + v(nz))
bn      outn vss v = 0.8 - 0.5 * (4 * v(inp, inn) + v(nz))

* bias input
rbias   iref vss 50k

.ends doofold
