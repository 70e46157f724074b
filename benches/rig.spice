* ------------------------------------------------------------------------------
* rig.spice   Supply, references and loads shared by the benches
* ------------------------------------------------------------------------------

* The supply network and the reference sources model the chip around the
* driver, so they are ideal elements. The start-up bench ramps its own.

* supply network
vsup  vsrc   0      dc {vdd} ac 0
rsup  vsrc   vs1    0.5
lsup  vs1    vdd    1n
cdec  vdd    vss    200p
vgnd  vss    0      0

* references
vrs   vrs    vss    dc {vdd}
iref  vrs    iref   10u
rref  vrs    iref   10meg
vref  vrsrc  vss    0.8

.include loads.spice
