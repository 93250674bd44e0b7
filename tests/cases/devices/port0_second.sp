* second simulation of port 0's output devices at {corner}
.include "{header}"

* OUTPUT NFET ALONE
XN d g 0 0 {nfet}
Vd d 0 0.005
Vg g 0 {vdd}

* BOTH OUTPUT DEVICES, GATES HELD
XN2 out gate 0 0 {nfet}
XP2 out gate vpwr vpwr {pfet}
Vpwr vpwr 0 {vdd}
Vgate gate 0 {vdd}
Vout out 0 0 ac 1

.options reltol=1e-4
.control
set num_threads=1
op
let r_chord = 0.005 / -i(vd)
print r_chord
alter vd dc = {vdd}
op
let idsat = -i(vd)
print idsat
alter vd dc = 0.05
alter vg dc = {vt}
op
let vth = @m.xn.m{nfet_model}[vth]
print vth
foreach volts {volts}
  alter vout dc = $volts
  alter vgate dc = {vdd}
  ac lin 1 1e6 1e6
  print imag(-i(vout))
  alter vgate dc = 0
  ac lin 1 1e6 1e6
  print imag(-i(vout))
end
quit
.endc
.end
