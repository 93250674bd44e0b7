* one rising edge of {subckt} measured by ngspice's own .meas
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 0 20p 0 {ramp_end} {vdd})
Xdut in out vpwr vgnd {subckt}
Cload out 0 {load}
.options reltol=1e-4
.control
set num_threads=1
tran {step} {tstop} 0 {step}
meas tran t20 when v(out)={v20} rise=1
meas tran t80 when v(out)={v80} rise=1
meas tran lowest min v(out)
meas tran charge integ i(vin) from=0 to={tstop}
let rise_slew = t80 - t20
print rise_slew lowest charge
quit
.endc
.end
