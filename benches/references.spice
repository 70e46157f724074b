* ------------------------------------------------------------------------------
* references.spice   Reference current, common-mode reference and reset input
* ------------------------------------------------------------------------------

* references
vrs   vrs    vss    dc {vdd}
iref  vrs    iref   10u
rref  vrs    iref   10meg
vref  vrsrc  vss    0.8

* reset, low unless a bench asserts it
vrst  rstsrc vss    dc 0
rrst  rstsrc rst    1k
