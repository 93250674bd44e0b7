* two RC points, the first of which reports a failed final time step
V1 in 0 PWL(0 0 1n 0 1.01n 1)
R1 in out 1k
C1 out 0 1p
.control
set filetype=binary

* the report is quoted because ngspice takes a bare semicolon as the start of a comment
echo ivex-point p1
tran 1p 2n 0 10p
echo 'doAnalyses: TRAN:  Timestep too small; time = {time}, timestep = {step}: trouble with node "v1#branch"'
echo
echo
echo 'tran simulation(s) aborted'
write p1.raw v(in) v(out)

echo ivex-point p2
alter @r1[resistance] = 2k
tran 1p 2n 0 10p
write p2.raw v(in) v(out)
quit
.endc
.end
