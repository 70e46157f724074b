* ------------------------------------------------------------------------------
* bias_gen.spice   Wide-swing cascode bias and power-up pulse
* ------------------------------------------------------------------------------

.subckt bias_gen vdd vss iref rst pd vbp vbpc vbnc vbn vbf pup

* reference diode
xnr0 iref iref vss vss sky130_fd_pr__nfet_01v8 w=20    l=2    nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2      $ unit sink, takes the reference

* load bias
xnr1 vbp  iref vss vss sky130_fd_pr__nfet_01v8 w=20    l=2    nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2      $ same unit as xnr0
xpc1 vbp  vbpc np1 np1 sky130_fd_pr__pfet_01v8 w=40    l=1    nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7      $ load cascode density, so load Vsd matches
xp1  np1  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=40    l=2    nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7      $ unit source, 10 uA

* sink bias
* vbn is mirrored back from vbp, not from iref, so the fold sinks track the PMOS sources.
* The branch carries 120 uA rather than 10 so that vbn, loaded by 35 pF of sink gates,
* still tracks at 1 MHz and cancels the load and tail currents that supply ripple moves.
* At 80 uA the output common mode kept only 19.7 to 20.1 dB from the ripple at ss_cold.
xp3  np3  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=480   l=2    nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5 $ 12 units, 120 uA, so vbn follows vbp past 1 MHz
xpc3 vbn  vbpc np3 np3 sky130_fd_pr__pfet_01v8 w=480   l=1    nf=48 ad=69.6 as=72.5 pd=493.9 ps=514.5 $ 12 times xpc1
xnc3 vbn  vbnc nn3 vss sky130_fd_pr__nfet_01v8 w=160   l=1    nf=24 ad=23.2 as=25.1 pd=166.9 ps=180.9 $ fold cascode density, so sink Vds matches
xn3  nn3  vbn  vss vss sky130_fd_pr__nfet_01v8 w=720   l=6    nf=48 ad=104.4 as=108.8 pd=733.9 ps=764.5 $ 12 units of the fold sinks, 120 uA

* PMOS cascode bias
xnr2 vbpc iref vss vss sky130_fd_pr__nfet_01v8 w=20    l=2    nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2      $ same unit as xnr0
xpd  vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=6.5   l=2    nf=1 ad=1.88 as=1.88 pd=13.6 ps=13.6    $ Vsg of cascode plus 0.26 V load Vsd

* NMOS cascode bias
xp2  vbnc vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=40    l=2    nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7      $ unit source, 10 uA
xnd  vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=3     l=4    nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ Vgs of cascode plus 0.2 V sink Vds, so the cascode keeps 0.2 V at 0.45 V out

* follower sink bias
xp4  vbf  vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=40    l=2    nf=4 ad=5.8 as=8.7 pd=41.2 ps=61.7      $ unit source, 10 uA
xnf  vbf  vbf  vss vss sky130_fd_pr__nfet_01v8 w=20    l=2    nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2      $ unit of the follower sinks

* power-up timer
* xct charges from empty once vbp forms, and again after rst falls; pup falls
* when it crosses the threshold of xi1.
xpt  vc   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=1     l=20   nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ about 50 nA from vbp
xct  vc   vss          sky130_fd_pr__cap_mim_m3_1 w=22    l=22                                         $ about 1 pF, 10 us after the ramp
xrs  vc   rst  vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ empties xct within 1 us of rst
xps  vc   pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ same as xrs, for pd

* inverter chain
xi1n i1   vc   vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long L limits crowbar on slow ramp
xi1p i1   vc   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42  l=2    nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ long L limits crowbar on slow ramp
xi2n i2   i1   vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size
xi2p i2   i1   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ not minimum L, which leaks 37 nA at ff_hot with pd high
xi3n pup  i2   vss vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ drives about 20 fF
xi3p pup  i2   vdd vdd sky130_fd_pr__pfet_01v8 w=2     l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ drives about 20 fF

* wake assist
* xwa sinks about 100 uA from vbp while vbp sits near vdd, after pd falls and
* at power-up, so the 58 pC of load gates move in well under 1 us rather than
* the 6 us that the reference alone takes. xwd lifts ve over xws once the
* units carry a tenth of their current, and xwa lets go before they conduct in
* full. xws draws only while pup is high, so at rest the assist carries no
* current. With pd high xwu holds ve at vdd, so xwa leaves vbp to xdp.
xwd  ve   vbp  vdd vdd sky130_fd_pr__pfet_01v8 w=20    l=2    nf=2 ad=2.9 as=5.8 pd=20.6 ps=41.2      $ half a unit, trips at a tenth of the unit current
xws  ve   iref ws  vss sky130_fd_pr__nfet_01v8 w=1     l=2    nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ a twentieth of xnr0, 0.5 uA
xwg  ws   pup  vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ switch, drops millivolts at 0.5 uA
xwu  ve   pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ holds ve high with pd high
xwip veb  ve   vdd vdd sky130_fd_pr__pfet_01v8 w=0.42  l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives one small gate
xwin veb  ve   vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.5  nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ drives one small gate
xwa  vbp  veb  vss vss sky130_fd_pr__nfet_01v8 w=1.5   l=2    nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58  $ 80 to 160 uA over the corners with vdd on its gate, 100 uA at tt

* power-down pulls
* While pd is high the reference is shunted and every bias line is pulled to
* the rail that turns its devices off, so only leakage flows from vdd.
xdip pdb  pd   vdd vdd sky130_fd_pr__pfet_01v8 w=0.84  l=0.5  nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26  $ not minimum L, which passes 0.35 uA at ff_hot with pd 0.18 V under vdd
xdin pdb  pd   vss vss sky130_fd_pr__nfet_01v8 w=0.42  l=0.15 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum size, drives gates only
xdr  iref pd   vss vss sky130_fd_pr__nfet_01v8 w=2     l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58    $ takes 10 uA under 50 mV if the reference stays on
xdp  vbp  pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ load and tail gates to vdd
xdc  vbpc pdb  vdd vdd sky130_fd_pr__pfet_01v8 w=1     l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ cascode gates to vdd
xdn  vbn  pd   vss vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ sink gates to vss
xdnc vbnc pd   vss vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ cascode gates to vss
xdf  vbf  pd   vss vss sky130_fd_pr__nfet_01v8 w=1     l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58    $ follower sink gates to vss

.ends bias_gen
