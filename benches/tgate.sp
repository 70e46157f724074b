tgate bench: on resistance of each bank gate over the input range

* At code 00 every bank gate is closed. A known current is drawn through each
* gate while its input is swept over the range that the input reaches at code
* 11, and each gate's largest resistance is printed. The step bench's
* tolerances serve: tighter ones fail the operating point of the Tohm stacks,
* and the results agree with runs at reltol 1e-5 to five digits.
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

.include rig.spice

* inputs and outputs at their levels at rest
vinp  inp    vss    dc 0.8
vinn  inn    vss    dc 0.8
voutp outp   vss    dc 0.8
voutn outn   vss    dc 0.8

* The reset is held on, so that its paths rather than the pseudo-resistors
* alone set the summing nodes, and the operating point converges.
vpup  pup    vss    dc {vdd}

* test currents into the bank plates
itp1  vss    xfb.bank1p dc 20u
itp2  vss    xfb.bank2p dc 20u
itn1  vss    xfb.bank1n dc 20u
itn2  vss    xfb.bank2n dc 20u

* feedback network alone
.include ../netlist/doofold.spice
xfb   inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss feedback

.control
* gates on inp, then on inn
dc vinp 0.45 1.15 0.01
let test_current = @itp1[dc]
let r1 = (v(xfb.bank1p) - v(inp)) / test_current
let r2 = (v(xfb.bank2p) - v(inp)) / test_current
meas dc r1_max max r1
meas dc r2_max max r2
dc vinn 0.45 1.15 0.01
let test_current = @itn1[dc]
let r3 = (v(xfb.bank1n) - v(inn)) / test_current
let r4 = (v(xfb.bank2n) - v(inn)) / test_current
meas dc r3_max max r3
meas dc r4_max max r4

* each gate under one name, bank of one then bank of two, inp side first
let tgate_ohm = dc1.r1_max
print tgate_ohm
let tgate_ohm = dc1.r2_max
print tgate_ohm
let tgate_ohm = r3_max
print tgate_ohm
let tgate_ohm = r4_max
print tgate_ohm
.endc

.end
