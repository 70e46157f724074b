* ------------------------------------------------------------------------------
* well_diodes.spice   N-well diodes on the summing nodes
* ------------------------------------------------------------------------------

* Neither the MOSFET model nor Magic's capacitance-only extraction holds a
* well's junction to the substrate, so the n-well that sits on each summing
* node carries its diode here (netlist/well_diode.spice), with its area and
* perimeter as drawn in layout/feedback.tcl: one well for the first
* pseudo-resistor device and the first reset switch of each side, at the
* rules' minimum around them.

* well of xrpa1 and xs1p, on sump
xwp  sump vss well_diode a_um2=3.779 p_um=10.12

* well of xrna1 and xs1n, on sumn
xwn  sumn vss well_diode a_um2=3.779 p_um=10.12
