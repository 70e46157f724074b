* ------------------------------------------------------------------------------
* double_pd_pup_stuck.spice   Wake: the reset never ends after pd
* ------------------------------------------------------------------------------

* outputs and summing nodes at rest from 52 us but pup stays high: ready_us none, or 1000 and over
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* common mode, differential output and summing-node offsets
vcm     cm   vss pwl(0 0.8 30u 0.8 30.1u 0 50u 0 52u 0.8)
vdm     dm   vss 0
vsp     sp   vss 0
vsn     sn   vss 0

* reset pulse
vpup    pup  vss pwl(0 0 30u 0 30.001u 1.8)

* outputs and summing nodes
ep      outp cm dm vss 0.5
en      outn cm dm vss -0.5
esp     sump cm sp vss 1
esn     sumn cm sn vss 1

* bias input
rbias   iref vss 50k

.ends doofold
