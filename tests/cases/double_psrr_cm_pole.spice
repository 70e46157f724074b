* ------------------------------------------------------------------------------
* double_psrr_cm_pole.spice   Output common mode through a high-pass from the pin
* ------------------------------------------------------------------------------

* The common mode is the pin through 15.9155 fF into 10 kohm, a corner at 1 GHz:
* at 1 MHz the gain is 1e-3 / sqrt(1 + 1e-6), psrr_cm_1mhz_db 60.0000;
* at 100 kHz it would read 80.
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* supply coupling
chp     vdd  hp  15.9155f
rhp     hp   vss 10k

* outputs
bp      outp vss v = 0.8 + 2 * v(inp, inn) + v(hp)
bn      outn vss v = 0.8 - 2 * v(inp, inn) + v(hp)

* bias input
rbias   iref vss 50k

.ends doofold
