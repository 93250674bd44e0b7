* input charge of ivex_port0 by ngspice's own integral, rising input at 0.122474 ns
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 0 20p 0 {ramp_end} {vdd})
Xdut in out vpwr vgnd ivex_port0
Cload out 0 0.5f
.options reltol=1e-4
.control
set num_threads=1
tran 0.5p 1.5n 0 0.5p
meas tran charge integ i(vin) from=0 to=1.5n
print charge
quit
.endc
.end
