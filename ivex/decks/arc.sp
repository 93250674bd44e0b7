* ivex transient arc: {subckt} at {corner}
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 0 1n 0)
Xdut {nodes} {subckt}
Cload out 0 1f
.options reltol=1e-4
.control
set num_threads=1
set rndseed=1
set filetype=binary
{points}
quit
.endc
.end
