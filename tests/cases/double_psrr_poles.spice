* ------------------------------------------------------------------------------
* double_psrr_poles.spice   Signal pole and supply zero at set frequencies
* ------------------------------------------------------------------------------

* at 100 kHz only: signal gain 4 / sqrt(2), supply gain 0.004: psrr_db 56.99
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1

* signal, gain 4 with a pole at 100 kHz
esig    target vss inp inn 4
rsig    target sig 1k
csig    sig vss 1.59155n

* supply, coupled through 6.3662 pF into 1 kohm: 0.004 at 100 kHz
csup    vdd hp 6.3662p
rhp     hp vss 1k

* outputs
bp      outp vss v = 0.8 + 0.5 * (v(sig) + v(hp))
bn      outn vss v = 0.8 - 0.5 * (v(sig) + v(hp))

* bias input
rbias   iref vss 50k

.ends doofold
