Doorza second OTA with its integrator load
* gain_db is the OTA's own gain at 10 Hz; ugb_mhz and pm_deg are read where
* the differential loop gain falls through 0 dB; cm_pm_deg likewise for the
* CMFB loop, which is read again at trim codes 0 and 15.

.param ac1=0 cm1=0 ac2=1 cm2=0
.param window=0
.include benches/ota_body.sp

.control
set num_threads=1
op
ac dec 40 1 1g
let gain = (v(x2p) - v(x2n)) / (v(gate2p) - v(gate2n))
let loopgain = -(v(sum2n) - v(sum2p)) / (v(gate2p) - v(gate2n))
let gain_db_vec = db(gain)
let loop_db = db(loopgain)
let loop_phase = 180 / pi * cph(loopgain)
meas ac gain_db find gain_db_vec at=10
meas ac ugb when loop_db=0 fall=last
meas ac phase find loop_phase at=$&ugb
let ugb_mhz = ugb / 1e6
* Wrap each margin into -180 to 180 deg, because cph unwrapped from 1 Hz
* can carry a whole turn and read an unstable loop as a large margin.
let pm_raw = 180 + phase
let pm_deg = pm_raw - 360 * floor((pm_raw + 180) / 360)
print ugb_mhz pm_deg

alterparam ac2=0
alterparam cm2=1
reset
ac dec 40 1 1g
let cm_loop = -v(cms2) / v(cmg2)
let cm_db = db(cm_loop)
let cm_phase = 180 / pi * cph(cm_loop)
meas ac cm_ugb when cm_db=0 fall=last
meas ac cm_phase_x find cm_phase at=$&cm_ugb
let cm_pm_raw = 180 + cm_phase_x
let cm_pm_deg = cm_pm_raw - 360 * floor((cm_pm_raw + 180) / 360)
let cm_ugb_mhz = cm_ugb / 1e6
print cm_ugb_mhz cm_pm_deg

* CMFB LOOP AT THE ENDS OF THE TRIM RANGE
alterparam trim_code=0
reset
ac dec 40 1 1g
let cm_loop_0 = -v(cms2) / v(cmg2)
let cm_db_0 = db(cm_loop_0)
let cm_phase_0 = 180 / pi * cph(cm_loop_0)
meas ac cm_ugb_code0 when cm_db_0=0 fall=last
meas ac cm_phase_code0 find cm_phase_0 at=$&cm_ugb_code0
let cm_pm_raw_0 = 180 + cm_phase_code0
let cm_pm_code0_deg = cm_pm_raw_0 - 360 * floor((cm_pm_raw_0 + 180) / 360)
print cm_pm_code0_deg

alterparam trim_code=15
reset
ac dec 40 1 1g
let cm_loop_15 = -v(cms2) / v(cmg2)
let cm_db_15 = db(cm_loop_15)
let cm_phase_15 = 180 / pi * cph(cm_loop_15)
meas ac cm_ugb_code15 when cm_db_15=0 fall=last
meas ac cm_phase_code15 find cm_phase_15 at=$&cm_ugb_code15
let cm_pm_raw_15 = 180 + cm_phase_code15
let cm_pm_code15_deg = cm_pm_raw_15 - 360 * floor((cm_pm_raw_15 + 180) / 360)
print cm_pm_code15_deg
.endc
.end
