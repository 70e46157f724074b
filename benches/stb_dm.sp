stb_dm bench: differential loop gain by Tian's double injection

.include rig.spice
.include inputs.spice

* Built from the blocks with the top-level wiring, because the probes sit
* between the summing nodes and the OTA inputs, which the top level hides.
.param inject=0
xota  vdd vss gip gin outn outp vbp vbpc vbnc vbn vcmc fc_ota
xcmfb vdd vss outn outp vcmref vbp vbf vcmc pd cmfb
xbias vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup bias_gen
xfb   inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss feedback
.include ../netlist/wire_loads.spice
.include ../netlist/well_diodes.spice

* probes, voltage injection then current injection, opposite on each side
vtp   gip    sumn   dc 0 ac {0.5 - 0.5 * inject}
vtn   gin    sump   dc 0 ac {-0.5 + 0.5 * inject}
itp   vss    sumn   dc 0 ac {0.5 * inject}
itn   vss    sump   dc 0 ac {-0.5 * inject}

.include ../netlist/doofold.spice

.control
save gip gin sump sumn vtp#branch vtn#branch

* signal loop with rst low, then the reset loop with rst high
foreach level 0 1.8
  alterparam inject=0
  reset
  alter vrst dc = $level
  ac dec 20 1k 1g
  let tv = -(v(sumn) - v(sump)) / (v(gip) - v(gin))
  set voltage_run = $curplot
  alterparam inject=1
  reset
  alter vrst dc = $level
  ac dec 20 1k 1g

  * Tian's loop gain from the differential quantities
  let iy  = -(i(vtp) - i(vtn))
  let ti  = (1 - iy) / iy
  let tv  = {$voltage_run}.tv
  let t   = (tv * ti - 1) / (tv + ti + 2)
  let tdb = db(t)
  let tph = 180 / pi * cph(t)
  meas ac f_cross when tdb=0
  meas ac phase find tph at=f_cross

  * The margin is wrapped into -180 to 180 degrees, so a loop that is positive
  * feedback at low frequency, whose phase starts at 180, reads as no margin.
  let margin = 180 + phase
  let margin = margin - 360 * floor((margin + 180) / 360)
  if $level = 0
    let pm_deg = margin
    let fc_mhz = f_cross / 1e6
    print pm_deg fc_mhz
  else
    let pm_reset_deg = margin
    print pm_reset_deg
  end
end
.endc

.end
