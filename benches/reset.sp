reset bench: input common mode arriving late, then a reset pulse

* supply, ramped
vsup  vsrc   0      pwl(0 0 10u {vdd})
.include supply.spice

* references, ramped with the supply
iref  vrs    iref   pwl(0 0 10u 10u)
rref  vrs    iref   10meg
vrs   vrs    vss    pwl(0 0 10u {vdd})
vref  vrsrc  vss    pwl(0 0 10u 0.8)

* reset pulse after the inputs arrive
vrst  rstsrc vss    pwl(0 0 70u 0 70.001u 1.8 80u 1.8 80.001u 0)
rrst  rstsrc rst    1k

* power-down low, gain code 00
vpd   pdsrc  vss    dc 0
rpd   pdsrc  pd     1k
.include gain_code.spice

.include loads.spice

* inputs at 0 V until 60 us, through 1 kohm a side
vinp  sigp   vss    pwl(0 0 60u 0 60.001u 0.8)
vinn  sign   vss    pwl(0 0 60u 0 60.001u 0.8)
rsp   sigp   inp    1k
rsn   sign   inn    1k

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold

.control
save outp outn vdd xdut.sump xdut.sumn xdut.pup
tran 20n 140u 0 50n

* ready when every condition holds and the reset has ended
let vocm  = (v(outp) + v(outn)) / 2
let ready = (abs(vocm - 0.8) lt 0.01) * (abs(v(outp) - v(outn)) lt 0.01)
let ready = ready * (abs(v(xdut.sump) - vocm) lt 0.05) * (abs(v(xdut.sumn) - vocm) lt 0.05)
let ready = ready * (v(xdut.pup) lt v(vdd) / 2)
meas tran t_ready when ready=0.5 rise=last from=80u
meas tran ready_end find ready at=140u

* From the fall of rst. A driver not ready at the end reads 1000 us over.
let ready_us = (t_ready - 80u) * 1e6 + (1 - ready_end) * 1000
print ready_us
.endc

.end
