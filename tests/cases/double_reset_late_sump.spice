* ------------------------------------------------------------------------------
* double_reset_late_sump.spice   Reset: sump returns after the pulse
* ------------------------------------------------------------------------------

* sump 0.1 V high until 94 us, back by 96 us: within 50 mV at 95 us, ready_us 15
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* reset pulse
vpup    pup  vss pwl(0 0 70u 0 70.001u 1.8 90u 1.8 90.001u 0)

* outputs and summing nodes
vop     outp vss 0.8
von     outn vss 0.8
vsp     sump vss pwl(0 0.9 94u 0.9 96u 0.8)
vsn     sumn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
