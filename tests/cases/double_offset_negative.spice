* ------------------------------------------------------------------------------
* double_offset_negative.spice   Driver with outp 3 mV under outn
* ------------------------------------------------------------------------------

* vos_mv -3
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* outputs
vp      outp vss 0.7985
vn      outn vss 0.8015

* bias input
rbias   iref vss 50k

.ends doofold
