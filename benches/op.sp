op bench: quiescent point of the driver at rest

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold
.include nodesets.spice

.control
op

* output common mode
let vocm_v = (v(outp) + v(outn)) / 2
print vocm_v

* summing nodes against the output common mode
let vsum_dev_v = abs(v(xdut.sump) - vocm_v)
print vsum_dev_v
let vsum_dev_v = abs(v(xdut.sumn) - vocm_v)
print vsum_dev_v

* every device, for the audit and the fold ratio
show m : id vds vgs vdsat vth gm gds l
.endc

.end
