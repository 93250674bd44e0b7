* ivex_drv4 through all sixteen input vectors
.include "{header}"
.include "{netlist}"
VPWR vpwr 0 {vdd}
VGND vgnd 0 0
{sources}
Xdut in0 in1 in2 in3 out0 out1 out2 out3 vpwr vgnd ivex_drv4
C0 out0 0 1f
C1 out1 0 1f
C2 out2 0 1f
C3 out3 0 1f
.options reltol=1e-4
.control
set num_threads=1
set filetype=binary
tran 5p {tstop} 0 20p
write logic.raw v(in0) v(in1) v(in2) v(in3) v(out0) v(out1) v(out2) v(out3)
quit
.endc
.end
