* ------------------------------------------------------------------------------
* double_pd_sump_off.spice   Wake: sump left 0.1 V above the common mode
* ------------------------------------------------------------------------------

* outputs at rest but sump 0.1 V off from 30 us: ready_us none, or 1000 and over
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* common mode, differential output and summing-node offsets
vcm     cm   vss pwl(0 0.8 30u 0.8 30.1u 0 50u 0 52u 0.8)
vdm     dm   vss 0
vsp     sp   vss pwl(0 0 30u 0 30.001u 0.1)
vsn     sn   vss 0

* reset pulse
vpup    pup  vss pwl(0 0 30u 0 30.001u 1.8 60u 1.8 60.001u 0)

* outputs and summing nodes
ep      outp cm dm vss 0.5
en      outn cm dm vss -0.5
esp     sump cm sp vss 1
esn     sumn cm sn vss 1

* bias input
rbias   iref vss 50k

.ends doofold
