* ivex waveform playback: {port} at {corner}
Vmodel model 0 PWL(0 0 1n 0)
Cload model 0 1f
.options reltol=1e-4
.control
set num_threads=1
set rndseed=1
set filetype=binary
{points}
quit
.endc
.end
