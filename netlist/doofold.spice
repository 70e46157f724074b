* ------------------------------------------------------------------------------
* doofold.spice   Doofold ADC driver top level
* ------------------------------------------------------------------------------

.include fc_ota.spice
.include cmfb.spice
.include bias_gen.spice
.include feedback.spice
.include well_diode.spice

.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* amplifier and common-mode loop
xota  vdd vss sumn sump outn outp vbp vbpc vbnc vbn vcmc fc_ota
xcmfb vdd vss outn outp vcmref vbp vbf vcmc pd cmfb

* bias
xbias vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup bias_gen

* feedback network
xfb   inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss feedback

* wire loads between the blocks
.include wire_loads.spice

* n-well diodes on the summing nodes
.include well_diodes.spice

.ends doofold
