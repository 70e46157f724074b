offset bench: differential output at rest

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold
.include nodesets.spice

.control
save outp outn
tran 10n 2u
let vod = v(outp) - v(outn)
meas tran vod_avg avg vod from=1.5u to=2u
let vos_mv = vod_avg * 1e3
print vos_mv
.endc

.end
