Doorza input-referred noise of the first integrator with its DAC
* Schematic of the open core with its estimated wire loads; the second
* integrator loads the first as in the loop.

.param ac1=0 cm1=0 ac2=0 cm2=0
.param ic1=0 icm1=0 ic2=0 icm2=0
.param window=0
.include benches/ota_body.sp
.include benches/noise_states.sp
.end
