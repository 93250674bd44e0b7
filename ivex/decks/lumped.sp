* ivex lumped crosstalk circuit, {direction} aggressor with Tr = {tr} s, victim held at {quiet} V
Vaggressor ramp 0 PWL(0 {start} {tr} {end})
Ra ramp aggressor {ra}
Ca aggressor 0 {ca}
Cc aggressor victim {cc}
Cv victim 0 {cv}
Rv victim quiet {rv}
Vquiet quiet 0 {quiet}
.options reltol=1e-4
.control
set num_threads=1
set filetype=binary
echo ivex-point {name}
stop after {limit}
tran {tmax} {tstop} 0 {tmax}
if time[length(time) - 1] < {tstop_least}
  echo ivex-limit {name} {limit}
  quit 3
end
write {raw} v(victim) v(aggressor)
quit
.endc
.end
