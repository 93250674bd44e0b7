* port 0 with its pre-driver, output forced through a trapezoid, at {corner}
.include "{header}"
{subckt}
Vpwr vpwr 0 {vdd}

* OUTPUT HELD LOW, INPUT AT 0 V
Xlow in_low out_low vpwr 0 ivex_port0
Vin_low in_low 0 0
Vlow out_low 0 PWL(0 0 100p 0 200p {vdd} 1800p {vdd} 1900p 0)

* OUTPUT HELD HIGH, INPUT AT VDD
Xhigh in_high out_high vpwr 0 ivex_port0
Vin_high in_high 0 {vdd}
Vhigh out_high 0 PWL(0 0 100p 0 200p {vdd} 1800p {vdd} 1900p 0)

.options reltol=1e-4
.tran 1p 3500p 0 1p

* CHARGE OF EACH RAMP AND HOLD
.meas tran low_up integ i(vlow) from=100p to=200p
.meas tran low_top integ i(vlow) from=200p to=1800p
.meas tran low_down integ i(vlow) from=1800p to=1900p
.meas tran low_bottom integ i(vlow) from=1900p to=3500p
.meas tran high_up integ i(vhigh) from=100p to=200p
.meas tran high_top integ i(vhigh) from=200p to=1800p
.meas tran high_down integ i(vhigh) from=1800p to=1900p
.meas tran high_bottom integ i(vhigh) from=1900p to=3500p

* SETTLED CURRENTS, A HUNDREDTH OF THE HOLD BEFORE ITS END
.meas tran low_top_settled find i(vlow) at=1784p
.meas tran low_bottom_settled find i(vlow) at=3484p
.meas tran high_top_settled find i(vhigh) at=1784p
.meas tran high_bottom_settled find i(vhigh) at=3484p

.control
set num_threads=1
run
quit
.endc
.end
