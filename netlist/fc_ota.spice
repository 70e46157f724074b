* ------------------------------------------------------------------------------
* fc_ota.spice   Fully differential PMOS-input folded-cascode OTA
* ------------------------------------------------------------------------------

.subckt fc_ota vdd vss vip vin vop von vbp vbpc vbnc vbn vcmc

* tail
xmt   tail vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=2   w=400 nf=40 ad=58    as=60.9  pd=411.6  ps=432.18  $ 10 bias units, 100 uA, Vdsat near 0.12 V

* input pair
xmip  fp   vip  tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=400 nf=40 ad=58    as=60.9  pd=411.6  ps=432.18  $ weak inversion, W/L 800 leaves the tail 0.2 V at ss_cold
xmin  fn   vin  tail tail sky130_fd_pr__pfet_01v8_lvt l=0.5 w=400 nf=40 ad=58    as=60.9  pd=411.6  ps=432.18  $ same as xmip

* folding sinks, fixed share
xmsp  fp   vbn  vss  vss  sky130_fd_pr__nfet_01v8     l=6   w=525 nf=35 ad=78.3  as=78.3  pd=550.44 ps=550.44  $ 8.75 bias units, 87.5 uA, 3150 um2 as the largest flicker source
xmsn  fn   vbn  vss  vss  sky130_fd_pr__nfet_01v8     l=6   w=525 nf=35 ad=78.3  as=78.3  pd=550.44 ps=550.44  $ same as xmsp

* folding sinks, common-mode share
xmkp  fp   vcmc vss  vss  sky130_fd_pr__nfet_01v8     l=4   w=40  nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74   $ 10 uA, a third of the vcmc diode
xmkn  fn   vcmc vss  vss  sky130_fd_pr__nfet_01v8     l=4   w=40  nf=4  ad=5.8   as=8.7   pd=41.16  ps=61.74   $ same as xmkp

* folding cascodes
xmcp  von  vbnc fp   vss  sky130_fd_pr__nfet_01v8     l=1   w=64  nf=8  ad=9.28  as=13.92 pd=66.32  ps=99.48   $ 47.5 uA at the density vbnc is made for
xmcn  vop  vbnc fn   vss  sky130_fd_pr__nfet_01v8     l=1   w=64  nf=8  ad=9.28  as=13.92 pd=66.32  ps=99.48   $ same as xmcp

* load cascodes
xmqp  von  vbpc lp   lp   sky130_fd_pr__pfet_01v8     l=1   w=190 nf=19 ad=29    as=31.9  pd=205.8  ps=226.38   $ well on source keeps Vsg near 1.1 V at ss_cold
xmqn  vop  vbpc ln   ln   sky130_fd_pr__pfet_01v8     l=1   w=190 nf=19 ad=29    as=31.9  pd=205.8  ps=226.38   $ same as xmqp

* loads
xmlp  lp   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=2   w=190 nf=19 ad=29    as=29    pd=205.8  ps=205.8    $ 4.75 bias units, 47.5 uA, fold ratio near 1.94 for near-equal slew
xmln  ln   vbp  vdd  vdd  sky130_fd_pr__pfet_01v8     l=2   w=190 nf=19 ad=29    as=29    pd=205.8  ps=205.8    $ same as xmlp

.ends fc_ota
