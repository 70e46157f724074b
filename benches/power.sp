power bench: supply power of the driver at rest

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold
.include nodesets.spice

.control
save vsrc vsup#branch
tran 10n 3u

* The reference comes from its own source, so vsup carries only the driver.
let power = -i(vsup) * v(vsrc)
meas tran power_w avg power from=2u to=3u
let power_mw = power_w * 1e3
print power_mw
.endc

.end
