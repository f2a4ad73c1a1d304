* mapped ESD NFET, junctions at zero bias
.option scale=1e-6
.lib {{MODELS}} tt

* terminals
vd d 0 0
vg g 0 0
vs s 0 0
vb b 0 0

* device
{{INSTANCE}}

.control
set num_threads=1
op
print @m.x1.msky130_fd_pr__esd_nfet_g5v0d10v5[capbd]
quit
.endc
.end
