* ------------------------------------------------------------------------------
* loads.spice   Sampling capacitors and reference feed of the driver
* ------------------------------------------------------------------------------

* common-mode reference feed
rcm   vrsrc  vcmref 10k

* sampling capacitors, 4 x 0.5 pF a side
xcl1  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcl2  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcl3  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcl4  outp   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcl5  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcl6  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcl7  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcl8  outn   vss    sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
