ol_gain bench: open-loop differential gain of the OTA in its driver

.include rig.spice
.include inputs.spice

* Built from the blocks with the top-level wiring, because the loop is broken
* at the OTA inputs, which the top level hides. Each OTA input returns to its
* own output through 1 GH for the bias, and is driven through 1 F. vshift
* offsets the returns, which holds the outputs at 0.45 and 1.15 V.
.param shift=0
xota  vdd vss gip gin outn outp vbp vbpc vbnc vbn vcmc fc_ota
xcmfb vdd vss outn outp vcmref vbp vbf vcmc pd cmfb
xbias vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup bias_gen
xfb   inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss feedback
.include ../netlist/wire_loads.spice
.include ../netlist/well_diodes.spice

* loop break
lrn   outn   bn     1g
lrp   outp   bp     1g
vshn  bn     gin    dc {shift}
vshp  gip    bp     dc {shift}
cdn   gin    drn    1
cdp   gip    drp    1
vdrn  drn    vss    dc 0 ac -0.5
vdrp  drp    vss    dc 0 ac 0.5

.include ../netlist/doofold.spice

.control
save outp outn gip gin

* at rest
ac dec 10 1 1g
let gain = db((v(outn) - v(outp)) / (v(gip) - v(gin)))
meas ac gain_db find gain at=10
meas ac f_unity when gain=0
let gbw_mhz = f_unity / 1e6
print gbw_mhz

* at the swing extremes, each printed under one name
alterparam shift=0.35
reset
ac dec 10 1 1k
let gain = db((v(outn) - v(outp)) / (v(gip) - v(gin)))
meas ac gain_swing_db find gain at=10
alterparam shift=-0.35
reset
ac dec 10 1 1k
let gain = db((v(outn) - v(outp)) / (v(gip) - v(gin)))
meas ac gain_swing_db find gain at=10
.endc

.end
