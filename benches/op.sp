op bench: quiescent point of the driver at rest

.include rig.spice
.include inputs.spice

* device under test
.include ../netlist/doofold.spice
xdut  vdd vss inp inn outp outn vcmref iref doofold

.control
op

* output common mode
let vocm_v = (v(outp) + v(outn)) / 2
print vocm_v

* fold ratio, each side
let half_tail  = @m.xdut.xota.xmt.msky130_fd_pr__pfet_01v8[id] / 2
let fold_ratio = (@m.xdut.xota.xmsp.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xota.xmkp.msky130_fd_pr__nfet_01v8[id]) / half_tail
print fold_ratio
let fold_ratio = (@m.xdut.xota.xmsn.msky130_fd_pr__nfet_01v8[id] + @m.xdut.xota.xmkn.msky130_fd_pr__nfet_01v8[id]) / half_tail
print fold_ratio

* summing nodes against the output common mode
let vsum_dev_v = abs(v(xdut.sump) - vocm_v)
print vsum_dev_v
let vsum_dev_v = abs(v(xdut.sumn) - vocm_v)
print vsum_dev_v

* every device, for the audit
show m : id vds vgs vdsat vth gm gds
.endc

.end
