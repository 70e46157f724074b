* ------------------------------------------------------------------------------
* double_gain_swapped.spice   Ideal driver with the gain bits swapped
* ------------------------------------------------------------------------------

* gain0 weighs two units and gain1 one: gain_01_vv 2 and gain_10_vv 3, so
* ratio_01 0.5 and ratio_10 0.75, both outside their rows; ratio_11 0.25.
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* active units, bits swapped
bunits  units vss v = 1 + 2 * (v(gain0) < 0.9 ? 1 : 0) + (v(gain1) < 0.9 ? 1 : 0)

* gain and pole
btarget target vss v = v(units) * v(inp, inn)
rpole   target vod 1k
cpole   vod vss 20p

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp cm vod vss 0.5
en      outn cm vod vss -0.5

* bias input
rbias   iref vss 50k

.ends doofold
