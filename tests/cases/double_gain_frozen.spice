* ------------------------------------------------------------------------------
* double_gain_frozen.spice   Ideal driver frozen at 1 us off code 00
* ------------------------------------------------------------------------------

* gain_00_vv 4; at codes 01, 10 and 11 it holds -0.7 V through the main edge,
* so their gains and ratios are 0 and settle_ns is none or 500 and over.
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* active units, written gain1 gain0
bunits  units vss v = 1 + (v(gain0) < 0.9 ? 1 : 0) + 2 * (v(gain1) < 0.9 ? 1 : 0)

* gain and pole, cut off at 1 us as if latched unless the code is 00
btarget target vss v = v(units) * v(inp, inn)
rpole   target held 1k
shold   held vod hold vss swhold
bhold   hold vss v = (v(units) > 3.5 || time < 1u) ? 1 : 0
cpole   vod vss 20p
.model  swhold sw vt=0.5 ron=1m roff=1e15

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp cm vod vss 0.5
en      outn cm vod vss -0.5

* bias input
rbias   iref vss 50k

.ends doofold
