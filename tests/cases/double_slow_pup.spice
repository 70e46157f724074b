* ------------------------------------------------------------------------------
* double_slow_pup.spice   Slow start-up: ready once the reset pulse ends
* ------------------------------------------------------------------------------

* outputs and summing nodes at rest throughout; pup falls 10 us after rst, over 1 ns: ready_us 10.0005
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* reset pulse
vpup    pup  vss pwl(0 1.8 1.21m 1.8 1.210001m 0)

* outputs and summing nodes
vop     outp vss 0.8
von     outn vss 0.8
vsp     sump vss 0.8
vsn     sumn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
