* boost of the error amplifier at tt, 27 C and 3.3 V, against dibsize.erroramp.boost; the pass gate is held at vgate
.include ../../build/netlist/ldo_erroramp.spice
vvin vin 0 3.3
vvref vref 0 1.2
vfb fb 0 1.2
esense sense 0 fb 0 1.5
vgate gate 0 {vgate}
vhold hold 0 0
xamp vin 0 vref sense fb gate hold ldo_erroramp
.control
save all @m.xamp.xmboostout.msky130_fd_pr__pfet_g5v0d10v5[id] @m.xamp.xmboostfb.msky130_fd_pr__nfet_g5v0d10v5[id]
+ @m.xamp.xmboostref.msky130_fd_pr__nfet_g5v0d10v5[id] @m.xamp.xmboostload.msky130_fd_pr__pfet_g5v0d10v5[id]

* fb from 10 mV under vref to 90 mV over it
dc vfb 1.19 1.29 0.0005
let boost_out = @m.xamp.xmboostout.msky130_fd_pr__pfet_g5v0d10v5[id]
let boost_tail = @m.xamp.xmboostfb.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xmboostref.msky130_fd_pr__nfet_g5v0d10v5[id]
let idle_out = boost_out[0]
* the first point past the start, found on a boost current that rises with fb
let step = length(boost_out) * mean(boost_out lt 1e-6)
if step < 1 | step > length(boost_out) - 1
  echo no start of the boost in the sweep
  quit 1
end
let share = (1e-6 - boost_out[step - 1]) / (boost_out[step] - boost_out[step - 1])
let start_fb = v(fb)[step - 1] + share * (v(fb)[step] - v(fb)[step - 1])
let start_tail = boost_tail[step - 1] + share * (boost_tail[step] - boost_tail[step - 1])
let start_mv = (start_fb - 1.2) * 1e3
let start_tail_ua = start_tail * 1e6
let idle_out_ua = idle_out * 1e6
print start_mv start_tail_ua idle_out_ua

* full: MBOOSTREF off with vref lowered, fb at the start
alter vvref dc = 0.6
alter vfb dc = $&start_fb
op
let full_ua = @m.xamp.xmboostout.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
let full_tail_ua = (@m.xamp.xmboostfb.msky130_fd_pr__nfet_g5v0d10v5[id] + @m.xamp.xmboostref.msky130_fd_pr__nfet_g5v0d10v5[id]) * 1e6
let full_keeper_ua = @m.xamp.xmboostload.msky130_fd_pr__pfet_g5v0d10v5[id] * 1e6
print full_ua full_tail_ua full_keeper_ua
.endc
.end
