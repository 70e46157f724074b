dc_gain bench: differential output per volt of OTA input offset

.include rig.spice
.include inputs.spice

* Built from the blocks with the top-level wiring, because the offset source
* sits between sump and the OTA's vin, which the top level hides.
xota  vdd vss sumn gin outn outp vbp vbpc vbnc vbn vcmc fc_ota
xcmfb vdd vss outn outp vcmref vbp vbf vcmc pd cmfb
xbias vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup bias_gen
xfb   inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss feedback
.include ../netlist/wire_loads.spice
.include ../netlist/well_diodes.spice

* input offset
vos   gin    sump   dc 0

.include ../netlist/doofold.spice

* The gain is the DC transfer at the operating point. Two operating points 1 mV
* apart gave 0.97 to 1.01 at ff_hot with the tolerance alone, against 0.9996.
.control
tf v(outp, outn) vos
let offset_gain = transfer_function
print offset_gain
.endc

.end
