* one falling edge of {subckt} with its feedthrough glitch measured by ngspice's own .meas
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL(0 {vdd} 20p {vdd} {ramp_end} 0)
Xdut in out vpwr vgnd {subckt}
Cload out 0 {load}
.options reltol=1e-4
.control
set num_threads=1
tran {step} {tstop} 0 {step}
meas tran t50 when v(out)={half} fall=1
meas tran tdip max_at v(out) from=0 to=$&t50
meas tran lowest min v(out) from=0 to=$&tdip
let glitch = {vdd} - lowest
print glitch
quit
.endc
.end
