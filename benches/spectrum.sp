Doorza loop with a tone near 1 kHz over 64 + 8192 periods at reltol 1e-4
* The amplitude is set by each run (signoff sim --at dbfs=...). At the
* default reltol of 1e-3 the DAC pulses' charge error lays a white floor
* near -69 dBFS in band, so these spectra run at 1e-4.

.param settle=64 counted=8192 tone_bin=5 rtol=1e-4 dbfs=-6
.param tone_dbfs={dbfs}
.include benches/tone_body.sp
.end
