* the replica of the pass device with its source resistor, at a pass gate and drain that the test sets
.include ../../xschem/ldo_params.spice
.include ../../xschem/ldo_erroramp_params.spice
vvin vin 0 {vdd}
vgate gate 0 {gate}
vdrain drain 0 {drain}
xresistor rs vin 0 sky130_fd_pr__res_high_po_0p69 l=ea_replica_source_l mult=1 m=1
xreplica drain gate rs rs sky130_fd_pr__pfet_g5v0d10v5 l=ea_replica_l w='pass_w_finger*ea_replica_fingers'
+ nf=ea_replica_fingers
.control
op
let replica_ua = i(vdrain) * 1e6
print replica_ua
.endc
.end
