* ivex feedthrough record: {subckt} at {corner}, {edge} input
.include "{header}"
.include "{netlist}"
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 {low} {ramp_start} {low} {ramp_end} {high})
Xdut in out vpwr vgnd {subckt}
Cload out 0 {load}
.options reltol=1e-4
.control
set num_threads=1
set filetype=binary
tran {tmax} {tstop} 0 {tmax}
write {raw} v(in) v(out)
quit
.endc
.end
