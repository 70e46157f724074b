* ------------------------------------------------------------------------------
* double_startup_relapse.spice   Start-up: ready, lost, then ready again
* ------------------------------------------------------------------------------

* ready at 11.9875 us, lost at 30 us, ready again at 31.9 us: ready_us 22.9
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* common mode, differential output and summing-node offsets
vcm     cm  vss pwl(0 0 11u 0 12u 0.8)
vdm     dm  vss pwl(0 0 30u 0 30.1u 0.1 31u 0.1 32u 0)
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
