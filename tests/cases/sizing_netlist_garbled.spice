* ------------------------------------------------------------------------------
* sizing_netlist_garbled.spice   Netlist with a garbled width
* ------------------------------------------------------------------------------

.subckt pair vdd vss in out

* sink, split over a continuation line
xmsp  out  in   vss  vss  sky130_fd_pr__nfet_01v8     l=6   w=525 nf=35
+ ad=78.3  as=78.3  pd=550.44 ps=550.44  $ 87.5 uA, area for flicker noise

* load
xmlp  out  vdd  vdd  vdd  sky130_fd_pr__pfet_01v8     l=2   w=19O nf=19 ad=29    as=29    pd=205.8  ps=205.8

.ends pair
