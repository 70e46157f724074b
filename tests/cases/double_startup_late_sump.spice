* ------------------------------------------------------------------------------
* double_startup_late_sump.spice   Start-up: summing node sump settles last
* ------------------------------------------------------------------------------

* sump 0.1 V over the common mode to 0 from 20 us to 30 us: 50 mV at 25 us, ready_us 16
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* common mode, differential output and summing-node offsets
vcm     cm  vss 0.8
vdm     dm  vss 0
vsp     sp  vss pwl(0 0.1 20u 0.1 30u 0)
vsn     sn  vss 0

* outputs and summing nodes
ep      outp cm dm vss 0.5
en      outn cm dm vss -0.5
esp     sump cm sp vss 1
esn     sumn cm sn vss 1

* bias input
rbias   iref vss 50k

.ends doofold
