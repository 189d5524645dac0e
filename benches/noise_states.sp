* Noise of the first integrator in both DAC states
* ngspice has no periodic noise analysis, so this is an estimate from .noise.
* The DAC spends half of each period with its window open and half with its
* heads joined; the noise power of the two states is averaged.

.control
set num_threads=1
noise v(x1p,x1n) vdiff dec 20 20 16k 1
setplot noise2
let joined = inoise_total
alterparam window=1
reset
noise v(x1p,x1n) vdiff dec 20 20 16k 1
setplot noise4
let open = inoise_total
let vn_joined_uvrms = 1e6 * noise2.joined
let vn_open_uvrms = 1e6 * open
let vn_uvrms = 1e6 * sqrt((noise2.joined^2 + open^2) / 2)
print vn_joined_uvrms vn_open_uvrms vn_uvrms
.endc
