* ------------------------------------------------------------------------------
* double_slow_stuck.spice   Slow start-up: the reset never ends
* ------------------------------------------------------------------------------

* outputs at rest but pup stays high, so the driver is never ready
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* reset pulse
vpup    pup  vss 1.8

* outputs and summing nodes
vop     outp vss 0.8
von     outn vss 0.8
vsp     sump vss 0.8
vsn     sumn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
