* ------------------------------------------------------------------------------
* double_slow_late_cm.spice   Slow start-up: common mode settles after the pulse
* ------------------------------------------------------------------------------

* common mode 0.7 V to 0.8 V from 1.22 ms to 1.23 ms: 0.79 V at 1.229 ms, ready_us 29
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* reset pulse
vpup    pup  vss pwl(0 1.8 1.21m 1.8 1.210001m 0)

* outputs and summing nodes follow the common mode
vcm     cm   vss pwl(0 0.7 1.22m 0.7 1.23m 0.8)
ep      outp cm  vss vss 0
en      outn cm  vss vss 0
esp     sump cm  vss vss 0
esn     sumn cm  vss vss 0

* bias input
rbias   iref vss 50k

.ends doofold
