* ------------------------------------------------------------------------------
* double_step_lopsided.spice   Ideal driver: outn swings 3/7 of outp
* ------------------------------------------------------------------------------

* outp 0.45 V to 1.15 V, outn 0.5 V to 1.1 V, gain_vv 4 x 13/14
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* gain and pole
etarget target vss inp inn 4
rpole   target vod 1k
cpole   vod vss 20p

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp cm vod vss 0.5
en      outn cm vod vss {-3/7}

* bias input
rbias   iref vss 50k

.ends doofold
