* ------------------------------------------------------------------------------
* kit_standin.spice   Ideal MIM stand-in for bench measurement tests
* ------------------------------------------------------------------------------

* The kit's area term at the typical corner, with no edge, mismatch or corner.
.subckt sky130_fd_pr__cap_mim_m3_1 c0 c1 w=1 l=1
c1 c0 c1 {2e-15 * (w + 0.15) * (l + 0.15)}
.ends sky130_fd_pr__cap_mim_m3_1
