* ------------------------------------------------------------------------------
* double_tgate.spice   Ideal bank gates of known resistance
* ------------------------------------------------------------------------------

* Largest resistance from 0.45 V to 1.15 V, in the order that tgate_ohm
* prints: bank1p 160 ohm at 1.15 V, bank2p 170 ohm at 0.45 V, bank1n 130 ohm
* throughout, bank2n 190 ohm at 0.8 V.
.subckt feedback inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss

* gates
bg1p    bank1p inp i = v(bank1p, inp) / (100 + 60 * (v(inp) - 0.45) / 0.7)
bg2p    bank2p inp i = v(bank2p, inp) / (170 - 60 * (v(inp) - 0.45) / 0.7)
rg1n    bank1n inn 130
bg2n    bank2n inn i = v(bank2n, inn) / (120 + 70 * (1 - ((v(inn) - 0.8) / 0.35) ^ 2))

* summing nodes, held
rsump   sump vss 1meg
rsumn   sumn vss 1meg

.ends feedback

.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1
rbias   iref vss 50k
.ends doofold
