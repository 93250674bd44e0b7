rc lowpass, raw file from ngspice -r
vin in 0 dc 0.5 ac 1 pulse(0 1 1n 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p
.tran 0.1n 20n
.ac dec 5 1e6 1e10
.op

.control
set num_threads=1
.endc
.end
