* receiver input charged by a constant current at {corner}
.include "{header}"
{subckt}
Vpwr vpwr 0 {vdd}

* RISING INPUT, HELD LOW BEFORE 100 PS
Xrise a_rise 0 0 vpwr vpwr y_rise {cell}
Rrise a_rise 0 1e9
Irise 0 a_rise PWL(0 0 100p 0 101p {current})

* FALLING INPUT, HELD HIGH BEFORE 100 PS
Xfall a_fall 0 0 vpwr vpwr y_fall {cell}
Rfall a_fall vpwr 1e9
Ifall a_fall 0 PWL(0 0 100p 0 101p {current})

.options reltol=1e-4
.tran 1p 3n 0 1p
.meas tran t_rise when v(a_rise)={vdd} rise=1
.meas tran t_fall when v(a_fall)=0 fall=1
.control
set num_threads=1
run
quit
.endc
.end
