Doorza first OTA with its integrator load
* Loop gains of the first integrator, benches/ota_loops.sp with stage = 1.

.param ac1=0 cm1=0 ac2=0 cm2=0
.param ic1=0 icm1=0 ic2=0 icm2=0
.param window=0
.include benches/ota_body.sp

.control
set stage = 1
.endc
.include benches/ota_loops.sp
.end
