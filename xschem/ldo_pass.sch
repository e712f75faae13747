v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=M1
L=pass_l
W='pass_w_finger*pass_fingers'
nf=pass_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {iopin.sym} 20 -30 0 0 {name=p1 lab=vin}
C {lab_pin.sym} 20 0 0 1 {name=l1 sig_type=std_logic lab=vin}
C {ipin.sym} -20 0 0 0 {name=p2 lab=gate}
C {iopin.sym} 20 30 0 0 {name=p3 lab=vout}
C {code.sym} 100 -100 0 0 {name=params only_toplevel=false value=".include ../../xschem/ldo_params.spice"}
