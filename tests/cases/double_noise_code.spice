* ------------------------------------------------------------------------------
* double_noise_code.spice   Gain set by the code, 160 kohm of noise out
* ------------------------------------------------------------------------------

* Gain 4, 3, 2 and 1 at codes 00, 01, 10 and 11. At 27 C, vin_uvrms and
* vin_01_uvrms, vin_10_uvrms and vin_11_uvrms are sqrt(4kT (2 x 1 kohm +
* 160 kohm / gain^2) x 99990 Hz) = 4.46, 5.73, 8.34 and 16.39.
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* active units, written gain1 gain0
bunits  units vss v = 1 + (v(gain0) < 0.9 ? 1 : 0) + 2 * (v(gain1) < 0.9 ? 1 : 0)

* noise of 160 kohm, open
rnoise  nz vss 160k

* outputs
bp      outp vss v = 0.8 + 0.5 * (v(units) * v(inp, inn) + v(nz))
bn      outn vss v = 0.8 - 0.5 * (v(units) * v(inp, inn) + v(nz))

* bias input
rbias   iref vss 50k

.ends doofold
