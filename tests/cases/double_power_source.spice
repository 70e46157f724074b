* ------------------------------------------------------------------------------
* double_power_source.spice   Driver drawing 0.3 mA at rest
* ------------------------------------------------------------------------------

* 5 mA surge until 1 us, then 0.3 mA: power_mw 0.3 mA x vdd, 0.54 at 1.8 V
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* supply current
isup    vdd vss pwl(0 5m 1u 5m 1.1u 0.3m)

* outputs
vp      outp vss 0.8
vn      outn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
