Doorza loop with a -6 dBFS tone over 64 + 4096 periods at a chosen reltol
* Each run sets reltol (signoff sim --at rtol=...), so the cost of the loop
* benches' default setting can be read against 1e-4.

.param settle=64 counted=4096 tone_bin=3 rtol=1e-3 tone_dbfs=-6
.include benches/tone_body.sp
.end
