* ------------------------------------------------------------------------------
* double_weak.spice   Ideal blocks whose loops never cross unity
* ------------------------------------------------------------------------------

* Differential gain 1, so the loop gain never reaches one, 0.5 pF on each
* input. The common mode follows vcmc with a gain of -20 and a pole at
* 50 kHz. The outputs are ideal sources, so loads do not move the answers.
.subckt fc_ota vdd vss vip vin vop von vbp vbpc vbnc vbn vcmc
g1   vss  a    vip  vin  1u
r1   a    vss  1meg
c1   a    vss  15.915p   $ 10 kHz with r1
e2   a2   vss  a    vss  1
r2   a2   b    1k
c2   b    vss  53.052p   $ 3 MHz with r2
bcm  m0   vss  v = 0.8 - 20 * (v(vcmc) - 0.5)
rcm  m0   m    1k
ccm  m    vss  3.1831n   $ 50 kHz with rcm
bop  vop  vss  v = v(m) + v(b) / 2
bon  von  vss  v = v(m) - v(b) / 2
cgk  vcmc vss  1p
cgp  vip  vss  0.5p
cgn  vin  vss  0.5p
.ends fc_ota

* Common-mode gain 0.001 into vcmc through 100 kohm, so the loop gain is 0.02
* with poles at 50 kHz and 1.59 MHz (100 kohm on the OTA's 1 pF).
.subckt cmfb vdd vss vop von vcmref vbp vbf vcmc pd
bx   x    vss  v = 0.5 + 0.001 * ((v(vop) + v(von)) / 2 - v(vcmref))
ro   x    vcmc 100k
.ends cmfb

* bias lines held by resistors only
.subckt bias_gen vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup
rr   iref vss  10k
rp   vbp  vss  1meg
rpc  vbpc vss  1meg
rnc  vbnc vss  1meg
rn   vbn  vss  1meg
rf   vbf  vss  1meg
ru   pup  vss  1meg
.ends bias_gen

* 2 pF in, 0.5 pF back, 1 Tohm for the bias
.subckt feedback inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss
cip  inp  sump 2p
cin  inn  sumn 2p
cfp  outn sump 0.5p
cfn  outp sumn 0.5p
rfp  outn sump 1t
rfn  outp sumn 1t
.ends feedback
