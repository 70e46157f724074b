* ------------------------------------------------------------------------------
* double_gain_lopsided_outp.spice   Ideal driver: outp swings less at lower gains
* ------------------------------------------------------------------------------

* outp carries 0.45, 0.4 and 0.35 of the differential output at codes
* 01, 10 and 11, and outn 0.5. Lowest outputs: outn 0.45 V, outp 0.485,
* 0.52 and 0.555 V; highest: outn 1.15 V, outp 1.115, 1.08 and 1.045 V.
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* active units, written gain1 gain0
bunits  units vss v = 1 + (v(gain0) < 0.9 ? 1 : 0) + 2 * (v(gain1) < 0.9 ? 1 : 0)

* gain and pole
btarget target vss v = v(units) * v(inp, inn)
rpole   target vod 1k
cpole   vod vss 20p

* outputs about 0.8 V
vcm     cm vss 0.8
bp      outp vss v = v(cm) + (0.5 - 0.05 * (4 - v(units))) * v(vod)
bn      outn vss v = v(cm) + (-0.5) * v(vod)

* bias input
rbias   iref vss 50k

.ends doofold
