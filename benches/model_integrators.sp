Doorza integrator coefficients and output swing for the model
* Both integrators closed as in the loop, with the first DAC joined. The
* first AC run gives 1/(R C) of each integrator from its gain at 100 kHz,
* far above the servo and far below the loop bandwidth, and the differential
* input resistance at the input pins. The DC sweep drives
* both outputs into their limits through the 100 GOhm servos.

.param ac1=0 cm1=0 ac2=0 cm2=0
.param ic1=0 icm1=0 ic2=0 icm2=0
.param window=0
.include benches/ota_body.sp

.control
set num_threads=1
op
alter @vdiff[acmag]=1
ac lin 1 100k 100k
let first = (v(x1p) - v(x1n)) / v(diff)
let second = (v(x2p) - v(x2n)) / (v(x1p) - v(x1n))
let a1 = 2 * pi * 100e3 * mag(first)
let a2 = 2 * pi * 100e3 * mag(second)
let a1_phase_deg = 180 / pi * cph(first)
let a2_phase_deg = 180 / pi * cph(second)
let input_kohm = 1e-3 * mag((v(vip) - v(vin)) / i(evip))
print a1 a2 a1_phase_deg a2_phase_deg input_kohm

alter @vdiff[acmag]=0
dc vdiff -2m 2m 0.1m
let v1 = v(x1p) - v(x1n)
let v2 = v(x2p) - v(x2n)
meas dc v1_high max v1
meas dc v1_low min v1
meas dc v2_high max v2
meas dc v2_low min v2
.endc
.end
