psrr bench: supply rejection at 100 kHz referred to the input

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold
.include nodesets.spice

.control
save outp outn vdd

* signal gain
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac lin 1 100k 100k
let gain = mag(v(outp) - v(outn))

* supply gain from the vdd pin, at 100 kHz and 1 MHz
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vsup[acmag] = 1
ac dec 1 100k 1meg
let supply_gain = mag(v(outp)[0] - v(outn)[0]) / mag(v(vdd)[0])

let psrr_db = db(ac1.gain / supply_gain)
print psrr_db

* output common mode against the supply at 1 MHz, printed only
let psrr_cm_1mhz_db = db(mag(v(vdd)[1]) / mag((v(outp)[1] + v(outn)[1]) / 2))
print psrr_cm_1mhz_db
.endc

.end
