* regulator at tt, 27 C, 3.3 V with the load mirror's node-A device raised by its sigma, the second simulation of the predicted sigma of load regulation
.include ../../build/netlist/ldo.spice
vvin vin 0 3.3
xregulator vin 0 vout vout vref ldo
iload vout 0 10u
* the threshold step in V, carried on a source so that the control section can read it
vloadstep loadstep 0 {load_step}
.control
set numdgt = 10
op
let level = v(vout)
set light = $&level
alter iload dc = 1m
op
let level = v(vout)
set heavy = $&level

* The kit's own delvto is read first and put back after the step, as in the startup bench.
let kit = @m.xregulator.xerroramp.xmloada.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set kit = $&kit
let raised = kit + v(loadstep)
alter @m.xregulator.xerroramp.xmloada.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&raised
op
let level = v(vout)
set raised_heavy = $&level
alter iload dc = 10u
op
let level = v(vout)
set raised_light = $&level
alter @m.xregulator.xerroramp.xmloada.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $kit

let regulation_change = (($raised_heavy - $raised_light) - ($heavy - $light)) * 1e3 / 0.99
print regulation_change
.endc
.end
