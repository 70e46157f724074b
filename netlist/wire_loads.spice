* ------------------------------------------------------------------------------
* wire_loads.spice   Estimated wire capacitance of schematic-only blocks
* ------------------------------------------------------------------------------

* Each element reaches its net by hierarchical name, so the block files that
* LVS compares stay free of them. The estimates take 0.1 fF/um of met1-met2
* wire over substrate, at the lengths that a compact floorplan gives.

* OTA inner nets
cw01 xota.tail  vss 20f   $ 200 um strap over the input array
cw02 xota.fp    vss 15f   $ input drains to sinks and cascode
cw03 xota.fn    vss 15f
cw04 xota.lp    vss 8f    $ load to cascode, short
cw05 xota.ln    vss 8f

* summing and output nets
cw06 sump       vss 10f   $ capacitor array to OTA gate
cw07 sumn       vss 10f
cw08 outp       vss 20f   $ OTA, common-mode sensing and feedback array
cw09 outn       vss 20f

* common-mode loop
cw10 vcmc       vss 10f   $ error amplifier to both controlled sinks
cw11 xcmfb.sp   vss 5f
cw12 xcmfb.sn   vss 5f
cw13 xcmfb.sc   vss 5f
cw14 xcmfb.sr   vss 5f

* bias lines
cw15 vbp        vss 30f   $ shared by tail, loads and error amplifier
cw16 vbpc       vss 10f
cw17 vbnc       vss 10f
cw18 vbn        vss 10f
cw19 vbf        vss 10f
