* ------------------------------------------------------------------------------
* double_reset_pup.spice   Reset: ready once the reset pulse ends
* ------------------------------------------------------------------------------

* outputs and summing nodes at rest throughout; pup high from 70 us to 90 us: ready_us 10
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* reset pulse
vpup    pup  vss pwl(0 0 70u 0 70.001u 1.8 90u 1.8 90.001u 0)

* outputs and summing nodes
vop     outp vss 0.8
von     outn vss 0.8
vsp     sump vss 0.8
vsn     sumn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
