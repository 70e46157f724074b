step_gain bench: full-scale step at each gain code through the whole driver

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

* Each code's full-scale differential step is 1.4 V over its active units, so
* every code takes the output from about -0.7 V to +0.7 V. The control section
* sets units with the code.
.param units=4

* input, 0.8 V common mode through 1 kohm a side
vinp  sigp   vss    pwl(0 0.8   0.2u 0.8   0.201u {0.8 - 0.35 / units} 1.2u {0.8 - 0.35 / units} 1.201u {0.8 + 0.35 / units})
vinn  sign   vss    pwl(0 0.8   0.2u 0.8   0.201u {0.8 + 0.35 / units} 1.2u {0.8 + 0.35 / units} 1.201u {0.8 - 0.35 / units})
rsp   sigp   inp    1k
rsn   sign   inn    1k

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1 doofold
.include nodesets.spice

.control
save outp outn

* codes 00, 01, 10 and 11, written gain1 gain0
foreach bit1 0 1
  foreach bit0 0 1
    set code = "$bit1$bit0"
    let units = 1 + (1 - $bit0) + 2 * (1 - $bit1)
    alterparam code1 = $bit1
    alterparam code0 = $bit0
    alterparam units = $&units
    reset
    tran 0.5n 2.7u 0 1n
    let units = 1 + (1 - $bit0) + 2 * (1 - $bit1)
    let full_scale = 1.4 / units

    * gain on the main step
    let vod = v(outp) - v(outn)
    meas tran vod_pre avg vod from=1.15u to=1.2u
    meas tran vod_end avg vod from=2.65u to=2.7u
    let gain_{$code}_vv = (vod_end - vod_pre) / full_scale
    print gain_{$code}_vv

    * Code 00 is the reference of the others, in the same run.
    if units = 4
      set reference_run = $curplot
    else
      let ratio_{$code} = gain_{$code}_vv / {$reference_run}.gain_00_vv
      print ratio_{$code}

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

      * Each side of each code is printed under the row's name, so that all
      * are judged.
      let vout_min_v = outp_min
      print vout_min_v
      let vout_min_v = outn_min
      print vout_min_v
      let vout_max_v = outp_max
      print vout_max_v
      let vout_max_v = outn_max
      print vout_max_v
    end
  end
end
.endc

.end
