* ------------------------------------------------------------------------------
* supply.spice   Supply network from the source node to the driver
* ------------------------------------------------------------------------------

* Each bench drives vsrc with its own source: quiet, rippled or ramped.
rsup  vsrc   vs1    0.5
lsup  vs1    vdd    1n
cdec  vdd    vss    200p
vgnd  vss    0      0
