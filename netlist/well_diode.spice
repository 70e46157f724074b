* ------------------------------------------------------------------------------
* well_diode.spice   N-well to substrate diode, leakage and shot noise
* ------------------------------------------------------------------------------

* The kit's parasitic n-well diode (sky130_fd_pr__model__parasitic__diode_ps2nw)
* as a noiseless current, a capacitor and a resistor pair. ngspice places its
* gmin of 1 pS across a diode element and takes the element's shot noise from
* that current too, 0.8 pA at 0.8 V against a junction leakage of 0.001 pA at
* 27 C, so the element read 20.8 uVrms of input noise at tt where the driver has
* 11.6. The leakage below is the kit element's at 0.8 V reverse, fitted to runs
* of it from 0 to 100 C within 0.5%: 5.511 fA/um2 and 11.41 fA/um at 85 C.
* The resistor pair gives the shot noise 2qI of the 85 C leakage and no
* current, and the capacitance is the element's at 0.8 V at typical. ngspice
* turns a resistor whose value holds the temperature into a noiseless source,
* so the shot noise is the 85 C one at every temperature, an overstatement
* where the well leaks less.

.subckt well_diode well sub a_um2=1 p_um=1

* temperature laws, thermal voltage and the 85 C leakage
.param tk  = {temper + 273.15}
.param fa  = {pow(tk/358.15, 3.5612)*exp(13003.3*(1/358.15 - 1/tk))}
.param fp  = {pow(tk/358.15, 5.1956)*exp(13579.0*(1/358.15 - 1/tk))}
.param vt  = {1.0791*8.617e-5*tk}
.param i85 = {a_um2*5.511e-15 + p_um*1.141e-14}

* leakage, well to substrate
* Forward bias grows linearly past 20 thermal voltages, so that a Newton step
* far into it stays finite; the exponential there stalled the operating point
* of stb_cm at ss_cold.
bleak well sub i=(a_um2*5.511e-15*{fa} + p_um*1.141e-14*{fp})*(1 - (-v(well,sub)/{vt} < 20 ? exp(-v(well,sub)/{vt}) : exp(20)*(-v(well,sub)/{vt} - 19)))

* shot noise of the 85 C leakage, 4kT/R = 2qI
rshot well sub {2*8.617e-5*358.15/i85}
rnull well sub {-2*8.617e-5*358.15/i85} noisy=0

* junction capacitance
cj   well sub {a_um2*0.0596f + p_um*0.461f}

.ends well_diode
