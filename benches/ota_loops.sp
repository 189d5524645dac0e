* Both loops of the integrator named by the variable stage, each opened at
* the OTA's gates and read by Middlebrook's double injection,
* T = (Tv Ti - 1) / (Tv + Ti + 2). Tv comes from a run with the series
* voltage source (the ratio of the voltages on its two sides) and Ti from a
* run with the shunt current source (the ratio of the currents into the
* driving side and into the gate side). The input pair's gate capacitance
* loads the summing node, so Tv alone would leave that load off the loop and
* read the margin high. gain_db is the OTA's own gain at 10 Hz; ugb_mhz and
* pm_deg are read where T falls through 0 dB for the last time, cm_ugb_mhz
* and cm_pm_deg likewise for the CMFB loop, at the design code and again at
* trim codes 0 and 15.

.control
set num_threads=1
define return_ratio(tv, ti) (tv * ti - 1) / (tv + ti + 2)
* The current run injects 1 A in all, so the gate side takes 1 - drive.
* Each margin is wrapped into -180 to 180 deg, because cph unwrapped from
* 1 Hz can carry a whole turn and read an unstable loop as a large margin.
define margin(phase) 180 + phase - 360 * floor((360 + phase) / 360)
op

* DIFFERENTIAL LOOP AT THE DESIGN CODE
alterparam ac{$stage}=1
reset
ac dec 40 1 1g
let gain = (v(x{$stage}p) - v(x{$stage}n)) / (v(gate{$stage}p) - v(gate{$stage}n))
let gain_db_vec = db(gain)
meas ac gain_db find gain_db_vec at=10
let tv = -(v(sum{$stage}n) - v(sum{$stage}p)) / (v(gate{$stage}p) - v(gate{$stage}n))
set tv_plot = $curplot
alterparam ac{$stage}=0
alterparam ic{$stage}=1
reset
ac dec 40 1 1g
let drive = i(vinj{$stage}p) - i(vinj{$stage}n)
let loopgain = return_ratio({$tv_plot}.tv, drive / (1 - drive))
let loop_db = db(loopgain)
let loop_phase = 180 / pi * cph(loopgain)
meas ac ugb when loop_db=0 fall=last
meas ac phase find loop_phase at=$&ugb
let ugb_mhz = ugb / 1e6
let pm_deg = margin(phase)
print ugb_mhz pm_deg
alterparam ic{$stage}=0

* CMFB LOOP AT THE DESIGN CODE
alterparam cm{$stage}=1
reset
ac dec 40 1 1g
let tv = -v(cms{$stage}) / v(cmg{$stage})
set tv_plot = $curplot
alterparam cm{$stage}=0
alterparam icm{$stage}=1
reset
ac dec 40 1 1g
let drive = i(vinj{$stage}cm)
let cm_loop = return_ratio({$tv_plot}.tv, drive / (1 - drive))
let cm_db = db(cm_loop)
let cm_phase = 180 / pi * cph(cm_loop)
meas ac cm_ugb when cm_db=0 fall=last
meas ac cm_phase_x find cm_phase at=$&cm_ugb
let cm_ugb_mhz = cm_ugb / 1e6
let cm_pm_deg = margin(cm_phase_x)
print cm_ugb_mhz cm_pm_deg
alterparam icm{$stage}=0

* BOTH LOOPS AT THE ENDS OF THE TRIM RANGE
foreach code 0 15
  alterparam trim_code=$code
  alterparam ac{$stage}=1
  reset
  ac dec 40 1 1g
  let tv = -(v(sum{$stage}n) - v(sum{$stage}p)) / (v(gate{$stage}p) - v(gate{$stage}n))
  set tv_plot = $curplot
  alterparam ac{$stage}=0
  alterparam ic{$stage}=1
  reset
  ac dec 40 1 1g
  let drive = i(vinj{$stage}p) - i(vinj{$stage}n)
  let end_loop = return_ratio({$tv_plot}.tv, drive / (1 - drive))
  let end_db = db(end_loop)
  let end_phase = 180 / pi * cph(end_loop)
  meas ac end_ugb when end_db=0 fall=last
  meas ac end_phase_x find end_phase at=$&end_ugb
  let pm_code{$code}_deg = margin(end_phase_x)
  print pm_code{$code}_deg
  alterparam ic{$stage}=0
  alterparam cm{$stage}=1
  reset
  ac dec 40 1 1g
  let tv = -v(cms{$stage}) / v(cmg{$stage})
  set tv_plot = $curplot
  alterparam cm{$stage}=0
  alterparam icm{$stage}=1
  reset
  ac dec 40 1 1g
  let drive = i(vinj{$stage}cm)
  let end_loop = return_ratio({$tv_plot}.tv, drive / (1 - drive))
  let end_db = db(end_loop)
  let end_phase = 180 / pi * cph(end_loop)
  meas ac end_ugb when end_db=0 fall=last
  meas ac end_phase_x find end_phase at=$&end_ugb
  let cm_pm_code{$code}_deg = margin(end_phase_x)
  print cm_pm_code{$code}_deg
  alterparam icm{$stage}=0
end
.endc
