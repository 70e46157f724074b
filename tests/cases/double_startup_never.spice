* ------------------------------------------------------------------------------
* double_startup_never.spice   Start-up: differential output stuck at 20 mV
* ------------------------------------------------------------------------------

* never ready: ready_us none, or 1000 and over
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* common mode, differential output and summing-node offsets
vcm     cm  vss pwl(0 0 11u 0 12u 0.8)
vdm     dm  vss 0.02
vsp     sp  vss 0
vsn     sn  vss 0

* outputs and summing nodes
ep      outp cm dm vss 0.5
en      outn cm dm vss -0.5
esp     sump cm sp vss 1
esn     sumn cm sn vss 1

* bias input
rbias   iref vss 50k

.ends doofold
