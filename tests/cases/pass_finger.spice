* one finger of the pass device at the stage bench's bias
.include ../../xschem/ldo_params.spice
vvin vin 0 {vdd}
vgate gate 0 {vdd - 1.5}
vdrain drain 0 {vdd - 0.7}
xfinger drain gate vin vin sky130_fd_pr__pfet_g5v0d10v5 l=pass_l w=pass_w_finger nf=1
.control
op
let finger_ma = i(vdrain) * 1e3
print finger_ma
.endc
.end
