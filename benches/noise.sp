noise bench: input-referred noise from 10 Hz to 100 kHz

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold

.control
* closed-loop gain in the band
alter @vinp[acmag] = 0.5
alter @vinn[acmag] = -0.5
ac lin 1 1k 1k
let gain = mag(v(outp) - v(outn))

* differential output noise over the band
noise v(outp, outn) vinp dec 20 10 100k
setplot noise2
let vin_uvrms = onoise_total / ac1.gain * 1e6
print vin_uvrms
.endc

.end
