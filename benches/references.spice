* ------------------------------------------------------------------------------
* references.spice   Reference current, common-mode reference and control inputs
* ------------------------------------------------------------------------------

* references; a crossing moves iref_a
.param iref_a=10u
vrs   vrs    vss    dc {vdd}
iref  vrs    iref   {iref_a}
rref  vrs    iref   10meg
vref  vrsrc  vss    0.8

* reset and power-down, low unless a bench asserts them
vrst  rstsrc vss    dc 0
rrst  rstsrc rst    1k
vpd   pdsrc  vss    dc 0
rpd   pdsrc  pd     1k

.include gain_code.spice
