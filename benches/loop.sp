Doorza loop at -0.4 V and +0.4 V DC

.param duty=0.5 rref=100
.include benches/loop_body.sp
.end
