* regulator loop broken at sense by an inductor and a capacitor at 100 uA, the second simulation of the ac bench's phase margin
.include ../../build/netlist/ldo.spice
vvin vin 0 {vdd}
xregulator vin 0 vout sense vref ldo
iload vout 0 100u
* The inductor carries the dc and is open above 10 Hz, where the capacitor ties sense to the drive.
lbreak vout sense 1e9
cinject drive sense 1
vdrive drive 0 dc 0 ac 1
.control
ac dec 40 10 100meg
let loop = -v(vout) / v(sense)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac break_ugf_deg find loop_deg when loop_db=0 fall=1
let break_pm_deg = 180 + break_ugf_deg
print break_pm_deg
.endc
.end
