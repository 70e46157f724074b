* ------------------------------------------------------------------------------
* double_pd_relapse.spice   Wake: ready, lost for 1 us, ready again
* ------------------------------------------------------------------------------

* ready at 60.0005 us, differential output 0.1 V from 63 us to 64 us: ready_us 16.0005
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* common mode, differential output and summing-node offsets
vcm     cm   vss pwl(0 0.8 30u 0.8 30.1u 0 50u 0 52u 0.8)
vdm     dm   vss pwl(0 0 63u 0 63.001u 0.1 64u 0.1 64.001u 0)
vsp     sp   vss 0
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
