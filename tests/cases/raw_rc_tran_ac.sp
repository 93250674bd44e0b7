rc lowpass, tran and ac plots in one raw file
vin in 0 dc 0 ac 1 pulse(0 1 1n 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1

* binary copy
set filetype=binary
tran 0.1n 20n
write rc.raw
* ascii copy of the same plot
set filetype=ascii
write rc_ascii.raw

set appendwrite
ac dec 5 1e6 1e10
write rc_ascii.raw
set filetype=binary
write rc.raw
.endc
.end
