Doorza loop at -0.4 V and +0.4 V DC with 1 kOhm on each reference pin

.param duty=0.5 rref=1k
.include benches/loop_body.sp
.end
