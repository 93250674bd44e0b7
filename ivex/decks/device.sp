* ivex device data at {corner}
.include "{header}"
{netlist}
.options reltol=1e-4
.control
set num_threads=1
set rndseed=1
set filetype=binary
{points}
quit
.endc
.end
