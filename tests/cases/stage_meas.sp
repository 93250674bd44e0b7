* t_in of {subckt}: the output stage's input measured by ngspice's own meas, apart from the sweep's deck
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL({pwl})
Xdut {nodes} {subckt}
Cload out 0 {load_f}
.options reltol=1e-4
.control
set num_threads=1
tran {tmax} {tstop} 0 {tmax}
meas tran t80 when v(xdut.mid)={v80} fall=1
meas tran t20 when v(xdut.mid)={v20} fall=1
let t_in = (t20 - t80) / 0.6
print t_in
quit
.endc
.end
