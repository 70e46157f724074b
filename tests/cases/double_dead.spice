* ------------------------------------------------------------------------------
* double_dead.spice   Dead driver: outputs held at 0.8 V
* ------------------------------------------------------------------------------

* gain_vv 0; settle_ns, psrr_db and vin_uvrms divide 0 by 0, so none
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* outputs
vp      outp vss 0.8
vn      outn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
