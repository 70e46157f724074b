* ------------------------------------------------------------------------------
* double_step_gain4.spice   Ideal driver: gain 4, one 20 ns pole
* ------------------------------------------------------------------------------

* gain_vv 4, settle_ns 20 ns x ln(2000) = 152.0, outputs 0.45 V to 1.15 V
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* gain and pole
etarget target vss inp inn 4
rpole   target vod 1k
cpole   vod vss 20p

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp cm vod vss 0.5
en      outn cm vod vss -0.5

* bias input
rbias   iref vss 50k

.ends doofold
