startup bench: supply and reference ramped from zero in 10 us

* supply, ramped
vsup  vsrc   0      pwl(0 0 10u {vdd})
.include supply.spice

* references, ramped with the supply
iref  vrs    iref   pwl(0 0 10u 10u)
rref  vrs    iref   10meg
vrs   vrs    vss    pwl(0 0 10u {vdd})
vref  vrsrc  vss    pwl(0 0 10u 0.8)

* reset, low
vrst  rstsrc vss    dc 0
rrst  rstsrc rst    1k

* power-down low, gain code 00
vpd   pdsrc  vss    dc 0
rpd   pdsrc  pd     1k
.include gain_code.spice

.include loads.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold

.control
save outp outn xdut.sump xdut.sumn
tran 20n 80u 0 50n

* ready when every condition holds
let vocm  = (v(outp) + v(outn)) / 2
let vsum  = (v(xdut.sump) + v(xdut.sumn)) / 2
let ready = (abs(vocm - 0.8) lt 0.01) * (abs(v(outp) - v(outn)) lt 0.01)
let ready = ready * (abs(v(xdut.sump) - vocm) lt 0.05) * (abs(v(xdut.sumn) - vocm) lt 0.05)
meas tran t_ready when ready=0.5 rise=last
meas tran ready_end find ready at=80u
meas tran vsum_v find vsum at=80u

* From VDD at 90%. A driver not ready at the end reads 1000 us over.
let ready_us = (t_ready - 9u) * 1e6 + (1 - ready_end) * 1000
print ready_us
.endc

.end
