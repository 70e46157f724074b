* ------------------------------------------------------------------------------
* gain_code.spice   Gain code inputs, written gain1 gain0
* ------------------------------------------------------------------------------

* Code 00, a gain of 4, unless a bench sets code1 and code0. Each bit comes
* from a 1.8 V CMOS source through 1 kohm, as rst does.
.param code1=0 code0=0
vg1   g1src  vss    dc {1.8 * code1}
rg1   g1src  gain1  1k
vg0   g0src  vss    dc {1.8 * code0}
rg0   g0src  gain0  1k
