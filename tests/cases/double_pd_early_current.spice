* ------------------------------------------------------------------------------
* double_pd_early_current.spice   Power-down: current only before the window
* ------------------------------------------------------------------------------

* 20 uA from the rise of pd to 40 us and 50 uA while the inputs are up, both
* over before the window; 0.2 uA while pd is high: idd_pd_ua 0.2
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* supply current
bact    vdd  vss i = 300u * (1 - v(pd, vss) / 1.8)
gpd     vdd  vss pd vss {0.2u / 1.8}
isettle vdd  vss pwl(0 0 30u 0 30.001u 20u 40u 20u 40.001u 0)
binput  vdd  vss i = 250u * max(v(inp, vss) - 0.8, 0)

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
