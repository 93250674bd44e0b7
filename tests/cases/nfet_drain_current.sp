* nfet drain current at vgs = vds = vdd
.include "models.spice"

XN1 drain gate 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Vgate gate 0 {vdd}
Vdrain drain 0 {vdd}

.control
set num_threads=1
op
let drain_current = -i(Vdrain)
print drain_current
.endc
.end
