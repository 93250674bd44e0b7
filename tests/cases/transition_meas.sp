* aggressor Tr of {subckt} into {length_um} um of {layer}, near end measured by ngspice's own meas
.include "{header}"
{netlist}
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
Vin in 0 PWL({pwl_rise})
Xdut in out vpwr vgnd {subckt}
{ladder}
Xreceiver far vgnd vgnd vpwr vpwr receiver_y sky130_fd_sc_hd__inv_2
.options reltol=1e-4
.control
set num_threads=1
tran {tmax_rise} {tstop_rise} 0 {tmax_rise}
meas tran t20 when v(out)={v20} rise=1
meas tran t80 when v(out)={v80} rise=1
let tr_rise = (t80 - t20) / 0.6
print tr_rise
alter @vin[pwl] = [ {pwl_fall} ]
tran {tmax_fall} {tstop_fall} 0 {tmax_fall}
meas tran t80 when v(out)={v80} fall=1
meas tran t20 when v(out)={v20} fall=1
let tr_fall = (t20 - t80) / 0.6
print tr_fall
quit
.endc
.end
