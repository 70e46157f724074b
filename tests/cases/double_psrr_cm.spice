* ------------------------------------------------------------------------------
* double_psrr_cm.spice   Output common mode a tenth of the supply pin
* ------------------------------------------------------------------------------

* psrr_cm_1mhz_db 20; the differential output carries 0.004 of the pin, psrr_db 60
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* supply pin load, 0.5 ohm at 100 kHz like the rig's series resistor
cpin    vdd vss 3.1831u

* outputs
bp      outp vss v = 0.8 + 2 * v(inp, inn) + 0.102 * v(vdd, vss)
bn      outn vss v = 0.8 - 2 * v(inp, inn) + 0.098 * v(vdd, vss)

* bias input
rbias   iref vss 50k

.ends doofold
