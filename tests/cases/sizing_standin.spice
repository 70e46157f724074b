* ------------------------------------------------------------------------------
* sizing_standin.spice   Square-law stand-ins under the kit's device names
* ------------------------------------------------------------------------------

* Level 1 gives gm/ID = 2/(Vgs - Vt) exactly, so the sizing's answer is known.
* Widths and lengths are in microns, as under the kit's scale option.
.model nstandin nmos level=1 vto=0.5  kp=200u lambda=0.1
.model pstandin pmos level=1 vto=-0.5 kp=100u lambda=0.1

.subckt sky130_fd_pr__nfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__nfet_01v8 d g s b nstandin l={l * 1e-6} w={w * 1e-6}
.ends sky130_fd_pr__nfet_01v8

.subckt sky130_fd_pr__pfet_01v8 d g s b l=1 w=1 nf=1 ad=0 as=0 pd=0 ps=0
msky130_fd_pr__pfet_01v8 d g s b pstandin l={l * 1e-6} w={w * 1e-6}
.ends sky130_fd_pr__pfet_01v8
