noise bench: input-referred noise from 10 Hz to 100 kHz

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold
.include nodesets.spice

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

* Codes 01, 10 and 11, written gain1 gain0, each referred through its own
* closed-loop gain. The reset drops the AC drive, so it is set again.
foreach bit1 0 1
  foreach bit0 0 1
    if $bit1 + $bit0 > 0
      set code = "$bit1$bit0"
      alterparam code1 = $bit1
      alterparam code0 = $bit0
      reset
      alter @vinp[acmag] = 0.5
      alter @vinn[acmag] = -0.5
      ac lin 1 1k 1k
      let gain = mag(v(outp) - v(outn))
      set gain_run = $curplot
      noise v(outp, outn) vinp dec 20 10 100k
      let vin_{$code}_uvrms = onoise_total / {$gain_run}.gain * 1e6
      print vin_{$code}_uvrms
    end
  end
end
.endc

.end
