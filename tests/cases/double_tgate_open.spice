* ------------------------------------------------------------------------------
* double_tgate_open.spice   Bank gates with one left open
* ------------------------------------------------------------------------------

* tgate_ohm 150, 150, 150 and 1 Gohm: the bank of two on inn never closes.
.subckt feedback inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss

* gates
rg1p    bank1p inp 150
rg2p    bank2p inp 150
rg1n    bank1n inn 150
rg2n    bank2n inn 1g

* summing nodes, held
rsump   sump vss 1meg
rsumn   sumn vss 1meg

.ends feedback

.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1
rbias   iref vss 50k
.ends doofold
