* ------------------------------------------------------------------------------
* double_offset_drift.spice   Driver whose outp drifts 0.1 V a microsecond
* ------------------------------------------------------------------------------

* never settles: outp - outn averages 175 mV over 1.5 us to 2 us, vos_mv 175
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* outputs
vp      outp vss pwl(0 0.8 2u 1.0)
vn      outn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
