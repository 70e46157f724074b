psrr bench: supply rejection at 100 kHz referred to the input

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold

.control
save outp outn vdd

* signal gain
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac lin 1 100k 100k
let gain = mag(v(outp) - v(outn))

* supply gain, from the vdd pin
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vsup[acmag] = 1
ac lin 1 100k 100k
let supply_gain = mag(v(outp) - v(outn)) / mag(v(vdd))

let psrr_db = db(ac1.gain / supply_gain)
print psrr_db

* output common mode against the supply at 1 MHz, printed only
ac lin 1 1meg 1meg
let psrr_cm_1mhz_db = db(mag(v(vdd)) / mag((v(outp) + v(outn)) / 2))
print psrr_cm_1mhz_db
.endc

.end
