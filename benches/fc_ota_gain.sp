fc_ota_gain bench: open-loop differential gain of the OTA alone

.include rig.spice

* The OTA with the bias generator and the common-mode loop from their
* schematics. Each OTA input returns to its own output through 1 GH for the
* bias, and is driven through 1 F, so the loop is open above DC. The rig
* loads each output with 2 pF of MIM.
xota  vdd vss gip gin outn outp vbp vbpc vbnc vbn vcmc fc_ota
xcmfb vdd vss outn outp vcmref vbp vbf vcmc pd cmfb
xbias vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup bias_gen

* loop break
lrn   outn   gin    1g
lrp   outp   gip    1g
cdn   gin    drn    1
cdp   gip    drp    1
vdrn  drn    vss    dc 0 ac -0.5
vdrp  drp    vss    dc 0 ac 0.5

.include ../netlist/fc_ota.spice
.include ../netlist/cmfb.spice
.include ../netlist/bias_gen.spice

.control
save outp outn gip gin
ac dec 10 1 1k
let gain = db((v(outn) - v(outp)) / (v(gip) - v(gin)))
meas ac gain_db find gain at=10
.endc

.end
