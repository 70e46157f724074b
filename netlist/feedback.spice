* ------------------------------------------------------------------------------
* feedback.spice   Capacitive feedback, pseudo-resistors and reset switches
* ------------------------------------------------------------------------------

.subckt feedback inp inn sump sumn outp outn vcmref pup vdd vss

* input capacitors, sump side
xcip1 sump inp  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcip2 sump inp  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcip3 sump inp  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcip4 sump inp  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit

* input capacitors, sumn side
xcin1 sumn inn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcin2 sumn inn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcin3 sumn inn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit
xcin4 sumn inn  sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit

* feedback capacitors
xcfp  sump outn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit, gain of 4
xcfn  sumn outp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66  $ 0.5 pF unit, gain of 4

* feed-forward capacitors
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

* The clamp runs from each summing node to its own opposite output, so the OTA sits
* in unity feedback while pup is high. The middle node goes to vcmref once pup falls,
* so the switch on the summing node is left with no voltage across it.

* reset switches, sump side
xs1p  swp  pupb sump   vcmref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.2 to 0.7 Mohm on
xs2p  swp  pupb outn   vdd    sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wide against body effect
xs3p  swp  pup  vcmref vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds middle node only

* reset switches, sumn side
xs1n  swn  pupb sumn   vcmref sky130_fd_pr__pfet_01v8_lvt w=0.42 l=2   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 0.2 to 0.7 Mohm on
xs2n  swn  pupb outp   vdd    sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ wide against body effect
xs3n  swn  pup  vcmref vdd    sky130_fd_pr__pfet_01v8_lvt w=0.42 l=1   ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ holds middle node only

.ends feedback
