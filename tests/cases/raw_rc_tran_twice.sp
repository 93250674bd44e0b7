rc lowpass, two tran plots appended
vin in 0 dc 0 pulse(0 1 1n 1n 1n 5n 10n)
r1 in out 1k
c1 out 0 1p

.control
set num_threads=1
set filetype=binary
tran 0.1n 20n
write rc_tran.raw
set appendwrite
alter r1 2k
tran 0.05n 10n
write rc_tran.raw
.endc
.end
