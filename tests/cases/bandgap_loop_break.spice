* bandgap op amp loop broken at the second stage's gate by an inductor and a capacitor, the second simulation of the bench's loop_pm_deg; the test writes the cell without its tie beside this deck
.include ldo_bandgap_open.spice
vvin vin 0 {vdd}
xbandgap vin 0 vref hold ldo_bandgap
* The inductor carries the dc from y to the gate and is open above 1 Hz, where the capacitor ties the gate to the drive.
lbreak xbandgap.y xbandgap.stage_gate 1e9
cbreak drive xbandgap.stage_gate 1
vdrive drive 0 dc 0 ac 1
.control
ac dec 40 1 100meg
let loop = -v(xbandgap.y) / v(xbandgap.stage_gate)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac break_ugf_hz when loop_db=0 fall=1
meas ac break_ugf_deg find loop_deg when loop_db=0 fall=1
let break_pm_deg = 180 + break_ugf_deg
print break_pm_deg
.endc
.end
