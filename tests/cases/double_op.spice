* ------------------------------------------------------------------------------
* double_op.spice   Stand-in driver with known operating currents
* ------------------------------------------------------------------------------

* Each stand-in transistor carries the current given on its instance, in an
* island of its own, so the op bench reads known currents under the kit's names.
.model standin nmos level=1 vto=0.5 kp=100u

.subckt sky130_fd_pr__nfet_01v8 d g s b current=1u
msky130_fd_pr__nfet_01v8 n1 n1 0 0 standin w=10u l=1u
i1   0    n1   {current}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b current=1u
msky130_fd_pr__pfet_01v8 n1 n1 0 0 standin w=10u l=1u
i1   0    n1   {current}
.ends sky130_fd_pr__pfet_01v8

* stand-in devices, so that the bench prints a device table
.subckt standin_ota vdd vss
xmt  a a a a sky130_fd_pr__pfet_01v8 current=100u
xmsp a a a a sky130_fd_pr__nfet_01v8 current=70u
xmkp a a a a sky130_fd_pr__nfet_01v8 current=10u
xmsn a a a a sky130_fd_pr__nfet_01v8 current=75u
xmkn a a a a sky130_fd_pr__nfet_01v8 current=10u
rtie a vss 1k
.ends standin_ota

* outputs at 0.81 and 0.79 V, summing nodes at 0.83 and 0.78 V
.subckt doofold vdd vss inp inn outp outn vcmref iref rst pd gain0 gain1
xota vdd vss standin_ota
vop  outp vss 0.81
von  outn vss 0.79
vsp  sump vss 0.83
vsn  sumn vss 0.78
rr   iref vss 10k
.ends doofold
