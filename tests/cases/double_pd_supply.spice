* ------------------------------------------------------------------------------
* double_pd_supply.spice   Power-down: 0.5 uA from vdd while pd is high
* ------------------------------------------------------------------------------

* 300 uA while pd is low, 0.5 uA while it is high: idd_pd_ua 0.5
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* supply current, each part following pd
bact    vdd  vss i = 300u * (1 - v(pd, vss) / 1.8)
gpd     vdd  vss pd vss {0.5u / 1.8}

* reset pulse from the rise of pd to 12 us after its fall
vpup    pup  vss pwl(0 0 30u 0 30.001u 1.8 60u 1.8 60.001u 0)

* outputs and summing nodes
vop     outp vss 0.8
von     outn vss 0.8
vsp     sump vss 0.8
vsn     sumn vss 0.8

* bias input
rbias   iref vss 50k

.ends doofold
