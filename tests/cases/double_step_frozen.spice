* ------------------------------------------------------------------------------
* double_step_frozen.spice   Ideal driver that stops following at 1 us
* ------------------------------------------------------------------------------

* holds -0.7 V through the main edge: gain_vv 0, settle_ns none or 500 and over
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* gain and pole, cut off at 1 us as if latched
etarget target vss inp inn 4
rpole   target held 1k
shold   held vod hold vss swhold
vhold   hold vss pwl(0 1 1u 1 1.001u 0)
cpole   vod vss 20p
.model  swhold sw vt=0.5 ron=1m roff=1e15

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp cm vod vss 0.5
en      outn cm vod vss -0.5

* bias input
rbias   iref vss 50k

.ends doofold
