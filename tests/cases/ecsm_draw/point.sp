* one {edge} edge of {subckt}, the output sampled at the model's times by ngspice's own .meas
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 {start} {ramp_start} {start} {ramp_end} {end})
Xdut in out vpwr vgnd {subckt}
Cload out 0 {load}
.options reltol=1e-4
.tran {step} {tstop} 0 {step}
{measures}
.end
