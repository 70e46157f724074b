* ------------------------------------------------------------------------------
* nodesets.spice   Operating-point guesses for the driver's bias nets
* ------------------------------------------------------------------------------

* Without guesses the operating point fails its direct solve and takes
* ngspice's gmin stepping, 3 s a solve. ngspice releases a nodeset once the
* solve converges, so the point found is the circuit's own. Values are the
* typical corner's, the PMOS gates taken from vdd.

* outputs and summing nodes
.nodeset v(outp)=0.8 v(outn)=0.8 v(xdut.sump)=0.8 v(xdut.sumn)=0.8

* bias lines
.nodeset v(xdut.vbp)={vdd - 1.13} v(xdut.vbpc)={vdd - 1.32}
.nodeset v(xdut.vbn)=0.61 v(xdut.vbnc)=0.88 v(xdut.vbf)=0.63 v(xdut.vcmc)=0.62
.nodeset v(xdut.pup)=0 v(iref)=0.63
