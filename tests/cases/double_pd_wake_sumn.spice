* ------------------------------------------------------------------------------
* double_pd_wake_sumn.spice   Wake: sumn reaches the common mode last
* ------------------------------------------------------------------------------

* pup falls at 52 us, sumn 100 mV off until 55 us: ready_us 7.0005
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* common mode, differential output and summing-node offsets
vcm     cm   vss pwl(0 0.8 30u 0.8 30.1u 0 50u 0 52u 0.8)
vdm     dm   vss 0
vsp     sp   vss 0
vsn     sn   vss pwl(0 0 30u 0 30.001u 0.1 55u 0.1 55.001u 0)

* reset pulse
vpup    pup  vss pwl(0 0 30u 0 30.001u 1.8 52u 1.8 52.001u 0)

* outputs and summing nodes
ep      outp cm dm vss 0.5
en      outn cm dm vss -0.5
esp     sump cm sp vss 1
esn     sumn cm sn vss 1

* bias input
rbias   iref vss 50k

.ends doofold
