Doorza loop at -0.4 V and +0.4 V DC, clock duty 49.5 %
* The DAC pulse lasts the clock's high time, so the low end of the duty range
* (50 +- 0.5 %) takes 1 % off the feedback charge, in the same direction as
* the switch and reference resistance.

.param duty=0.495 rref=100
.include benches/loop_body.sp
.end
