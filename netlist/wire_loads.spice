* ------------------------------------------------------------------------------
* wire_loads.spice   Estimated wire capacitance between the blocks
* ------------------------------------------------------------------------------

* Only the wires between blocks are estimated here, since the top level is not
* drawn; the nets inside the four drawn blocks come from their extracted
* layouts. Each element reaches its
* net by hierarchical name, so the block files that LVS compares stay free of
* them. The estimates take 0.1 fF/um of met1-met2 wire over substrate, at the
* lengths that a compact floorplan gives.

* summing and output nets
cw06 sump       vss 10f   $ capacitor array to OTA gate
cw07 sumn       vss 10f
cw08 outp       vss 20f   $ OTA, common-mode sensing and feedback array
cw09 outn       vss 20f

* common-mode loop
cw10 vcmc       vss 10f   $ error amplifier to both controlled sinks

* bias lines
cw15 vbp        vss 30f   $ shared by tail, loads and error amplifier
cw16 vbpc       vss 10f
cw17 vbnc       vss 10f
cw18 vbn        vss 10f
cw19 vbf        vss 10f
