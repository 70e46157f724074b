* ------------------------------------------------------------------------------
* doofold_model.spice   Driver top level around the OTA model
* ------------------------------------------------------------------------------

* The Verilog-A model stands for fc_ota, cmfb and bias_gen; the feedback
* network stays transistors. The model has no reset output, so pup is held
* low, as it is once the power-up pulse has ended; .model doofold_ota_fit,
* with the fitted parameters, is written by model/fit.py beside each deck.

* n-well diode model
.include ../netlist/well_diode.spice

.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* amplifier, common-mode loop and bias
nota  vdd vss sumn sump outn outp vcmref doofold_ota_fit

* feedback network, out of reset
vpup  pup vss dc 0
xfb   inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss feedback

* reference input
rref  iref vss 50k

* wire loads between the blocks
cw06 sump       vss 10f
cw07 sumn       vss 10f
cw08 outp       vss 20f
cw09 outn       vss 20f

* n-well diodes on the summing nodes
.include ../netlist/well_diodes.spice

.ends doofold
