* ------------------------------------------------------------------------------
* double_psrr_flat.spice   Gain 4, supply gain 0.004 from the pin
* ------------------------------------------------------------------------------

* psrr_db 20 log10(4 / 0.004) = 60; the pin sits 3 dB under the source at 100 kHz
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* supply pin load, 0.5 ohm at 100 kHz like the rig's series resistor
cpin    vdd vss 3.1831u

* outputs
bp      outp vss v = 0.8 + 2 * v(inp, inn) + 0.002 * v(vdd, vss)
bn      outn vss v = 0.8 - 2 * v(inp, inn) - 0.002 * v(vdd, vss)

* bias input
rbias   iref vss 50k

.ends doofold
