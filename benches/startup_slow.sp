startup_slow bench: supply ramped over 1 ms under reset

* supply, ramped slowly
vsup  vsrc   0      pwl(0 0 1m {vdd})
.include supply.spice

* references, up in 10 us
iref  vrs    iref   pwl(0 0 10u 10u)
rref  vrs    iref   10meg
vrs   vrs    vss    pwl(0 0 10u {vdd})
vref  vrsrc  vss    pwl(0 0 10u 0.8)

* reset, held by the chip until the supply is in range
vrst  rstsrc vss    pwl(0 1.8 1.2m 1.8 1.200001m 0)
rrst  rstsrc rst    1k

* power-down low, gain code 00
vpd   pdsrc  vss    dc 0
rpd   pdsrc  pd     1k
.include gain_code.spice

.include loads.spice
.include inputs.spice

* step limit after the release
* The ramp under reset runs with steps up to 1 us. This triangle, on a node
* of its own, puts a breakpoint every 100 ns from the fall of rst, so the
* ready time keeps its 100 ns resolution.
vtick tick   vss    pulse(0 1 1.2m 100n 100n 0 200n)
rtick tick   vss    1meg

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold

.control
save outp outn vdd xdut.sump xdut.sumn xdut.pup
tran 100n 1.28m 0 1u

* ready when every condition holds and the reset has ended
let vocm  = (v(outp) + v(outn)) / 2
let ready = (abs(vocm - 0.8) lt 0.01) * (abs(v(outp) - v(outn)) lt 0.01)
let ready = ready * (abs(v(xdut.sump) - vocm) lt 0.05) * (abs(v(xdut.sumn) - vocm) lt 0.05)
let ready = ready * (v(xdut.pup) lt v(vdd) / 2)
meas tran t_ready when ready=0.5 rise=last from=1.2m
meas tran ready_end find ready at=1.28m

* From the fall of rst. A driver not ready at the end reads 1000 us over.
let ready_us = (t_ready - 1.2m) * 1e6 + (1 - ready_end) * 1000
print ready_us
.endc

.end
