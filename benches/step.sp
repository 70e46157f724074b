step bench: 0.35 V differential step through the whole driver

* Settling is judged against 0.1% of 0.7 V, so the tolerances sit ten times
* below it and the largest step is 1 ns.
.option reltol=1e-4 abstol=1e-13 vntol=1e-7

* supply with the ripple a digital core leaves on the rail
vsup  vsrc   vr1    dc {vdd} ac 0
vr100 vr1    vr2    sin(0 5m 100k)
vr1m  vr2    0      sin(0 5m 1meg)
.include supply.spice

.include references.spice
.include loads.spice

* input, 0.8 V common mode through 1 kohm a side
vinp  sigp   vss    pwl(0 0.8   0.2u 0.8   0.201u 0.7125 1.2u 0.7125 1.201u 0.8875)
vinn  sign   vss    pwl(0 0.8   0.2u 0.8   0.201u 0.8875 1.2u 0.8875 1.201u 0.7125)
rsp   sigp   inp    1k
rsn   sign   inn    1k

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold
.include nodesets.spice

.control
save outp outn
tran 0.5n 2.7u 0 1n

* differential and common mode
let vod  = v(outp) - v(outn)
let vocm = (v(outp) + v(outn)) / 2
meas tran vod_pre  avg vod  from=1.15u to=1.2u
meas tran vod_end  avg vod  from=2.65u to=2.7u
meas tran vocm_end_v avg vocm from=2.65u to=2.7u
meas tran vocm_min_v min vocm from=1.2u  to=2.7u

* gain on the main step
let gain_vv = (vod_end - vod_pre) / 0.35
print gain_vv

* settling from the main edge's midpoint
let error = abs(vod - vod_end)
let band  = 0.001 * abs(vod_end)
meas tran t_last when error=band cross=last from=1.2u
let settle_ns = (t_last - 1.2005u) * 1e9
print settle_ns

* swing after the main edge
meas tran outp_min min v(outp) from=1.2u to=2.7u
meas tran outn_min min v(outn) from=1.2u to=2.7u
meas tran outp_max max v(outp) from=1.2u to=2.7u
meas tran outn_max max v(outn) from=1.2u to=2.7u

* Each side is printed under the row's name, so that both are judged.
let vout_min_v = outp_min
print vout_min_v
let vout_min_v = outn_min
print vout_min_v
let vout_max_v = outp_max
print vout_max_v
let vout_max_v = outn_max
print vout_max_v
.endc

.end
