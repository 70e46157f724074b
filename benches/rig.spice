* ------------------------------------------------------------------------------
* rig.spice   Quiet supply, references and loads shared by the benches
* ------------------------------------------------------------------------------

* The supply network and the reference sources model the chip around the
* driver, so they are ideal elements.

* supply
vsup  vsrc   0      dc {vdd} ac 0
.include supply.spice

.include references.spice
.include loads.spice
