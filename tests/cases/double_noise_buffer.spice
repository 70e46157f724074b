* ------------------------------------------------------------------------------
* double_noise_buffer.spice   Unity buffer with 20 kohm of noise out
* ------------------------------------------------------------------------------

* vin_uvrms sqrt(4kT (2 x 1 kohm + 20 kohm) x 99990 Hz) = 6.04 at 27 C
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* noise of 20 kohm, open
rnoise  nz vss 20k

* outputs
bp      outp vss v = 0.8 + 0.5 * (v(inp, inn) + v(nz))
bn      outn vss v = 0.8 - 0.5 * (v(inp, inn) + v(nz))

* bias input
rbias   iref vss 50k

.ends doofold
