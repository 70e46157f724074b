stb_cm bench: common-mode loop gain by Tian's double injection

.include rig.spice
.include inputs.spice

* Built from the blocks with the top-level wiring, because the probe sits
* between the error amplifier's output and the OTA's vcmc input.
.param inject=0
xota  vdd vss sumn sump outn outp vbp vbpc vbnc vbn gk fc_ota
xcmfb vdd vss outn outp vcmref vbp vbf vcmc pd cmfb
xbias vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup bias_gen
xfb   inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss feedback
.include ../netlist/wire_loads.spice
.include ../netlist/well_diodes.spice

* probe, voltage injection then current injection
vt    gk     vcmc   dc 0 ac {1 - inject}
it    vss    vcmc   dc 0 ac {inject}

.include ../netlist/doofold.spice

.control
save gk vcmc vt#branch
ac dec 20 1k 1g
alterparam inject=1
reset
ac dec 20 1k 1g

* Tian's loop gain
let tv  = -ac1.v(vcmc) / ac1.v(gk)
let iy  = -ac2.i(vt)
let ti  = (1 - iy) / iy
let t   = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
meas ac f_cross when tdb=0
meas ac phase find tph at=f_cross

* The margin is wrapped into -180 to 180 degrees, so a loop that is positive
* feedback at low frequency, whose phase starts at 180, reads as no margin.
let margin = 180 + phase
let pm_deg = margin - 360 * floor((margin + 180) / 360)
let fc_mhz = f_cross / 1e6
print pm_deg fc_mhz
.endc

.end
