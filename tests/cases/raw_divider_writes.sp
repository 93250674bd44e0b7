resistor divider, raw files the reader must refuse
v1 in 0 dc 1
r1 in out 1k
r2 out 0 2k

.control
set num_threads=1
set filetype=binary
dc v1 0 1 0.25
write divider.raw
write divider_twice.raw v(out) v(out) v(in)
set nopadding
let short = vector(3)
write divider_unpadded.raw v(out) short
.endc
.end
