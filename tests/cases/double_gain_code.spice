* ------------------------------------------------------------------------------
* double_gain_code.spice   Ideal driver whose gain follows the code
* ------------------------------------------------------------------------------

* gain_00_vv 4, gain_01_vv 3, gain_10_vv 2, gain_11_vv 1, so ratio_01 0.75,
* ratio_10 0.5 and ratio_11 0.25. One pole of 10 ns x (5 - units): settle_ns
* 20, 30 and 40 ns x ln(2000) = 152.0, 228.0 and 304.1 at codes 01, 10 and 11.
* Outputs 0.45 V to 1.15 V at every code.
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* active units, written gain1 gain0
bunits  units vss v = 1 + (v(gain0) < 0.9 ? 1 : 0) + 2 * (v(gain1) < 0.9 ? 1 : 0)

* gain and pole
btarget target vss v = v(units) * v(inp, inn)
bpole   vss vod i = (v(target) - v(vod)) / (10n * (5 - v(units)))
cpole   vod vss 1

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp cm vod vss 0.5
en      outn cm vod vss -0.5

* bias input
rbias   iref vss 50k

.ends doofold
