* regulator at tt, 27 C, 3.3 V and 100 uA with one device's threshold raised at a time, the second simulation of dibsize.offset
.include ../../build/netlist/ldo.spice
vvin vin 0 3.3
xregulator vin 0 vout vout vref ldo
iload vout 0 100u
* the threshold steps in V, carried on sources so that the control section can read them
vpairstep pairstep 0 {pair_step}
vloadstep loadstep 0 {load_step}
vsinkstep sinkstep 0 {sink_step}
.control
set numdgt = 10
op
set base_plot = $curplot

* The kit's own delvto of each device is read first and put back after its step, as in the startup bench.
let kit = @m.xregulator.xerroramp.xmpairfb.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set kit = $&kit
let raised = kit + v(pairstep)
alter @m.xregulator.xerroramp.xmpairfb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&raised
op
let pair_shift_mv = (v(vout) - {$base_plot}.vout) * 1e3
print pair_shift_mv
alter @m.xregulator.xerroramp.xmpairfb.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $kit

let kit = @m.xregulator.xerroramp.xmloada.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set kit = $&kit
let raised = kit + v(loadstep)
alter @m.xregulator.xerroramp.xmloada.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $&raised
op
let load_shift_mv = (v(vout) - {$base_plot}.vout) * 1e3
print load_shift_mv
alter @m.xregulator.xerroramp.xmloada.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $kit

let kit = @m.xregulator.xerroramp.xmextraa.msky130_fd_pr__nfet_g5v0d10v5[delvto]
set kit = $&kit
let raised = kit + v(sinkstep)
alter @m.xregulator.xerroramp.xmextraa.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $&raised
op
let sink_shift_mv = (v(vout) - {$base_plot}.vout) * 1e3
print sink_shift_mv
alter @m.xregulator.xerroramp.xmextraa.msky130_fd_pr__nfet_g5v0d10v5[delvto] = $kit

op
let restored_mv = (v(vout) - {$base_plot}.vout) * 1e3
print restored_mv
.endc
.end
