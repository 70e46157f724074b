power_down bench: supply current with pd high, then the wake from its fall

* supply, ramped
vsup  vsrc   0      pwl(0 0 10u {vdd})
.include supply.spice

* references, ramped with the supply
* The reference stays on through pd, so its 10 uA flows to vss through the
* driver's shunt; it comes from vrs, not from vsup.
iref  vrs    iref   pwl(0 0 10u 10u)
rref  vrs    iref   10meg
vrs   vrs    vss    pwl(0 0 10u {vdd})
vref  vrsrc  vss    pwl(0 0 10u 0.8)

* reset, low
vrst  rstsrc vss    dc 0
rrst  rstsrc rst    1k

* power-down from 30 us, once the driver is ready, to 48 us; gain code 00
vpd   pdsrc  vss    pwl(0 0 30u 0 30.001u 1.8 48u 1.8 48.001u 0)
rpd   pdsrc  pd     1k
.include gain_code.spice

.include loads.spice

* inputs, common mode 0.2 V up from 32 us to 36 us, through 1 kohm a side
vinp  sigp   vss    pwl(0 0.8 32u 0.8 32.001u 1.0 36u 1.0 36.001u 0.8)
vinn  sign   vss    pwl(0 0.8 32u 0.8 32.001u 1.0 36u 1.0 36.001u 0.8)
rsp   sigp   inp    1k
rsn   sign   inn    1k

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold

.control
save vsup#branch outp outn vdd xdut.sump xdut.sumn xdut.pup
tran 20n 78u 0 50n

* supply current with pd high, 8 us after the inputs return
meas tran isup_avg avg i(vsup) from=44u to=48u
let idd_pd_ua = -isup_avg * 1e6
print idd_pd_ua

* ready when every condition holds and the reset has ended
let vocm  = (v(outp) + v(outn)) / 2
let ready = (abs(vocm - 0.8) lt 0.01) * (abs(v(outp) - v(outn)) lt 0.01)
let ready = ready * (abs(v(xdut.sump) - vocm) lt 0.05) * (abs(v(xdut.sumn) - vocm) lt 0.05)
let ready = ready * (v(xdut.pup) lt v(vdd) / 2)
meas tran t_ready when ready=0.5 rise=last from=48u
meas tran ready_end find ready at=78u

* From the fall of pd. A driver not ready at the end reads 1000 us over.
let ready_us = (t_ready - 48u) * 1e6 + (1 - ready_end) * 1000
print ready_us
.endc

.end
