* ivex crosstalk ladder: victim {victim}, aggressor {aggressor} on both neighbours, {layer} at {spacing_um} um spacing, {corner}
* Each length is its own circuit file beside this deck, loaded in turn.
.control
set num_threads=1
set rndseed=1
set filetype=binary
{points}
quit
.endc
.end
