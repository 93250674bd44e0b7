* one {edge} edge of {subckt} timed by ngspice's own .meas from input to output at half the supply
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 {start} 20p {start} {ramp_end} {end})
Xdut in out vpwr vgnd {subckt}
Cload out 0 {load}
.options reltol=1e-4
.tran {step} {tstop} 0 {step}
.meas tran delay trig v(in) val={half} {edge}=1 targ v(out) val={half} {edge}=1
.end
