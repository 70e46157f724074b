* ------------------------------------------------------------------------------
* double_reset_relapse.spice   Reset: ready, lost, then ready again
* ------------------------------------------------------------------------------

* ready at 90 us, differential output 20 mV from 99 us to 101 us: ready again at
* 101 us plus the edge's 10 mV point, ready_us 21.0005
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* reset pulse
vpup    pup  vss pwl(0 0 70u 0 70.001u 1.8 90u 1.8 90.001u 0)

* differential output
vdm     dm   vss pwl(0 0 99u 0 99.001u 0.02 101u 0.02 101.001u 0)
ep      outp cm  dm  vss 0.5
en      outn cm  dm  vss -0.5
vcm     cm   vss 0.8
vsp     sump vss 0.8
vsn     sumn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
