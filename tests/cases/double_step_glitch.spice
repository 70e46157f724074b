* ------------------------------------------------------------------------------
* double_step_glitch.spice   Ideal driver with a 10 mV bump on outp
* ------------------------------------------------------------------------------

* settle_ns 1620.93 - 1200.5 = 420.43 at the bump's fall, outp peaks at 1.16 V
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* gain and pole
etarget target vss inp inn 4
rpole   target vod 1k
cpole   vod vss 20p

* outputs about 0.8 V
vcm     cm vss 0.8
ep      outp bump vod vss 0.5
en      outn cm vod vss -0.5

* bump of 10 mV at 1.6 us
vbump   bump cm pwl(0 0 1.6u 0 1.601u 0.01 1.62u 0.01 1.621u 0)

* bias input
rbias   iref vss 50k

.ends doofold
