* ------------------------------------------------------------------------------
* double_step_unsettled.spice   Ideal driver: gain 4, one 2 us pole
* ------------------------------------------------------------------------------

* still moving at the window's end: settle_ns near 1480, gain_vv near 1.4
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* gain and pole
etarget target vss inp inn 4
rpole   target vod 1k
cpole   vod vss 2n

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp cm vod vss 0.5
en      outn cm vod vss -0.5

* bias input
rbias   iref vss 50k

.ends doofold
