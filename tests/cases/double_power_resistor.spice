* ------------------------------------------------------------------------------
* double_power_resistor.spice   Driver loading the supply with 6 kohm
* ------------------------------------------------------------------------------

* power_mw vdd^2 / 6 kohm: 0.54 at 1.8 V, 0.4374 at 1.62 V
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* supply load
rsup    vdd vss 6k

* outputs
vp      outp vss 0.8
vn      outn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
