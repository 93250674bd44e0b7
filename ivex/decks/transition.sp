* ivex aggressor transition: {subckt} into {sections} L-sections of {layer} ({length_um} um) and {receiver} at {corner}
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 0 1n 0)
Xdut {nodes} {subckt}

* line from the near end (out) to the far end (far)
{ladder}

Xreceiver {receiver_nodes} {receiver}
.options reltol=1e-4
.control
set num_threads=1
set rndseed=1
set filetype=binary
{points}
quit
.endc
.end
