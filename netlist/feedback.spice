* ------------------------------------------------------------------------------
* feedback.spice   Capacitive feedback, pseudo-resistors and reset paths
* ------------------------------------------------------------------------------

.subckt feedback inp inn sump sumn outp outn vcmref pup pd gain0 gain1 vdd vss

* The first input unit of each side is always on its input. The second sits on
* the bank of one, on the input while gain0 is low, and the third and fourth on
* the bank of two, on the input while gain1 is low. Every unit keeps its plate on
* the summing node, so the switches sit on the input side only.

* input capacitors, sump side
xcip1 sump inp    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcip2 sump bank1p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcip3 sump bank2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcip4 sump bank2p sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit

* input capacitors, sumn side
xcin1 sumn inn    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcin2 sumn bank1n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcin3 sumn bank2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcin4 sumn bank2n sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit

* feedback capacitors
* Each feedback unit is drawn 0.25% larger than an input unit, which sets the
* ratio to 3.980. The loop gain then brings every corner to 3.963 V/V or more
* and leaves each swing row 0.5 mV or more, where a ratio of 4 left none under
* the supply ripple. The drawn array, extracted, gives 0.06% more gain than
* this schematic at every corner, so the size stands.
xcfp  sump outn sky130_fd_pr__cap_mim_m3_1 w=15.7  l=15.7   $ 0.25% over the input unit, so the ratio is 3.980
xcfn  sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.7  l=15.7   $ same as xcfp

* feed-forward capacitors
* They stay on the inputs at every code rather than follow the banks: at codes
* 01, 10 and 11 the outputs' extremes stay within 0.05 mV of those at code 00
* at every corner, since the over-cancelled kick leads towards the final value.
xcxp  outp inp  sky130_fd_pr__cap_mim_m3_1 w=12.89 l=12.89  $ 0.34 pF, cancels edge kick through Cf
xcxn  outn inn  sky130_fd_pr__cap_mim_m3_1 w=12.89 l=12.89  $ 0.34 pF, cancels edge kick through Cf

* Five back-to-back pairs are stacked, not two, because at 85 C the drain junctions
* rather than the channels set the stack resistance, and each saturates near 0.3 pA.

* pseudo-resistor, sump to outn
xrpa1 gp1  gp1  sump   sump   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpb1 gp1  gp1  rp1    rp1    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpa2 gp2  gp2  rp1    rp1    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpb2 gp2  gp2  rp2    rp2    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpa3 gp3  gp3  rp2    rp2    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpb3 gp3  gp3  rp3    rp3    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpa4 gp4  gp4  rp3    rp3    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpb4 gp4  gp4  rp4    rp4    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpa5 gp5  gp5  rp4    rp4    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrpb5 gp5  gp5  outn   outn   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction

* pseudo-resistor, sumn to outp
xrna1 gn1  gn1  sumn   sumn   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrnb1 gn1  gn1  rn1    rn1    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrna2 gn2  gn2  rn1    rn1    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrnb2 gn2  gn2  rn2    rn2    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrna3 gn3  gn3  rn2    rn2    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrnb3 gn3  gn3  rn3    rn3    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrna4 gn4  gn4  rn3    rn3    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrnb4 gn4  gn4  rn4    rn4    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrna5 gn5  gn5  rn4    rn4    sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction
xrnb5 gn5  gn5  outp   outp   sky130_fd_pr__pfet_01v8_hvt w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ minimum junction

* reset inverter
xivp  pupb pup  vdd    vdd    sky130_fd_pr__pfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives gates only
xivn  pupb pup  vss    vss    sky130_fd_pr__nfet_01v8     w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ drives gates only

* Each reset path lies across its feedback capacitor, from the summing node to the
* output it feeds back from, like the pseudo-resistor. Every switch has its well on
* its own source and the pairs are back to back, so no junction runs from a summing
* node to a fixed potential; off, the path only adds 0.1 pA at 0.35 V to the stack.
* The 0.44 Mohm of poly sets the reset loop's pole and zero a decade below its
* crossover, whatever the switches do over the corners.

* reset path, sump to outn
xs1p  m1p  pupb sump   sump   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 to 40 kohm on, well on its own source
xs2p  m1p  pupb r1p    r1p    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1p
xs3p  m2p  pupb r1p    r1p    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1p
xs4p  m2p  pupb r2p    r2p    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1p
xr1p  r2p  r3p  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ 110 kohm segment, 0.44 Mohm in four
xr2p  r3p  r4p  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ same as xr1p
xr3p  r4p  r5p  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ same as xr1p
xr4p  r5p  r6p  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ same as xr1p
xs5p  m3p  pupb r6p    r6p    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1p
xs6p  m3p  pupb r7p    r7p    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1p
xs7p  m4p  pupb r7p    r7p    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1p
xs8p  m4p  pupb outn   outn   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1p

* reset path, sumn to outp
xs1n  m1n  pupb sumn   sumn   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 10 to 40 kohm on, well on its own source
xs2n  m1n  pupb r1n    r1n    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1n
xs3n  m2n  pupb r1n    r1n    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1n
xs4n  m2n  pupb r2n    r2n    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1n
xr1n  r2n  r3n  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ 110 kohm segment, 0.44 Mohm in four
xr2n  r3n  r4n  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ same as xr1n
xr3n  r4n  r5n  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ same as xr1n
xr4n  r5n  r6n  vss    sky130_fd_pr__res_high_po   w=0.35 l=120                                          $ same as xr1n
xs5n  m3n  pupb r6n    r6n    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1n
xs6n  m3n  pupb r7n    r7n    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1n
xs7n  m4n  pupb r7n    r7n    sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1n
xs8n  m4n  pupb outp   outp   sky130_fd_pr__pfet_01v8_lvt w=1    l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xs1n

* bank gate drivers
xd1n  bank1_on  gain0    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ static, drives gates only
xd1p  bank1_on  gain0    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ twice xd1n for a mid threshold
xd2n  bank1_off bank1_on vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xd1n
xd2p  bank1_off bank1_on vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xd1p
xd3n  bank2_on  gain1    vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xd1n
xd3p  bank2_on  gain1    vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xd1p
xd4n  bank2_off bank2_on vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xd1n
xd4p  bank2_off bank2_on vdd    vdd    sky130_fd_pr__pfet_01v8     w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ same as xd1p

* Each bank gate is a pair of lvt devices of 100 um, which passes 177 ohm or
* less from 0.45 to 1.15 V at ss_cold, where 90 um passes 199 ohm at 0.9 V and
* leaves no margin to 200 ohm. The bank of two takes the same gate, since its
* 0.18 ns is still far below the 1 ns input edge. An off bank's plate is held
* at vss on the input side of its units.

* bank of one, inp side
xg1np bank1p bank1_on  inp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ with xg1pp, 180 ohm or less at ss_cold
xg1pp bank1p bank1_off inp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same width as xg1np
xo1p  bank1p bank1_off vss vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ holds an off plate, no speed needed

* bank of two, inp side
xg2np bank2p bank2_on  inp vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same as xg1np
xg2pp bank2p bank2_off inp vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same as xg1pp
xo2p  bank2p bank2_off vss vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same as xo1p

* bank of one, inn side
xg1nn bank1n bank1_on  inn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same as xg1np
xg1pn bank1n bank1_off inn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same as xg1pp
xo1n  bank1n bank1_off vss vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same as xo1p

* bank of two, inn side
xg2nn bank2n bank2_on  inn vss sky130_fd_pr__nfet_01v8_lvt w=100 l=0.15 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same as xg1np
xg2pn bank2n bank2_off inn vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=0.35 nf=10 ad=14.5 as=17.4 pd=102.9 ps=123.5  $ same as xg1pp
xo2n  bank2n bank2_off vss vss sky130_fd_pr__nfet_01v8     w=1   l=0.15 nf=1  ad=0.29 as=0.29 pd=2.58 ps=2.58     $ same as xo1p

* power-down pulls
* The OTA is off in power-down, so small devices hold the outputs at vss and a
* wake starts from the state that a power-up starts from.
xpdp  outp pd   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ leakage only at rest, 2 fF on the output
xpdn  outn pd   vss    vss    sky130_fd_pr__nfet_01v8     w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same as xpdp

.ends feedback
