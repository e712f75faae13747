v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -340 -120 0 0 {name=p3 lab=vref}
C {ipin.sym} -340 -80 0 0 {name=p4 lab=sense}
C {ipin.sym} -340 -40 0 0 {name=p5 lab=fb}
C {opin.sym} -340 0 0 0 {name=p6 lab=gate}
C {ipin.sym} -340 40 0 0 {name=p7 lab=hold}
T {bias generator} -20 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RBIAS
L=ea_bias_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=r}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 0 0 0 {name=MBIAS
L=ea_bias_mirror_l
W='5*ea_bias_fingers'
nf=ea_bias_fingers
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
C {lab_pin.sym} 220 -30 0 1 {name=l4 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 0 0 0 {name=l5 sig_type=std_logic lab=o}
C {lab_pin.sym} 220 30 0 1 {name=l6 sig_type=std_logic lab=r}
C {lab_pin.sym} 220 0 0 1 {name=l7 sig_type=std_logic lab=vin}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CBIAS model=cap_mim_m3_1
W=ea_bias_cap_side
L=ea_bias_cap_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 400 -30 0 1 {name=l8 sig_type=std_logic lab=o}
C {lab_pin.sym} 400 30 0 1 {name=l9 sig_type=std_logic lab=r}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=MOTAREF
L=ea_ota_l
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l10 sig_type=std_logic lab=o}
C {lab_pin.sym} 580 0 0 0 {name=l11 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 30 0 1 {name=l12 sig_type=std_logic lab=ot}
C {lab_pin.sym} 620 0 0 1 {name=l13 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 0 0 0 {name=MOTASENSE
L=ea_ota_l
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 -30 0 1 {name=l14 sig_type=std_logic lab=od}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=r}
C {lab_pin.sym} 820 30 0 1 {name=l16 sig_type=std_logic lab=ot}
C {lab_pin.sym} 820 0 0 1 {name=l17 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MOTALOADDIODE
L=ea_ota_l
W=5
nf=1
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
C {lab_pin.sym} 1020 -30 0 1 {name=l18 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 0 0 0 {name=l19 sig_type=std_logic lab=od}
C {lab_pin.sym} 1020 30 0 1 {name=l20 sig_type=std_logic lab=od}
C {lab_pin.sym} 1020 0 0 1 {name=l21 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MOTALOAD
L=ea_ota_l
W=5
nf=1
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
C {lab_pin.sym} 1220 -30 0 1 {name=l22 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1180 0 0 0 {name=l23 sig_type=std_logic lab=od}
C {lab_pin.sym} 1220 30 0 1 {name=l24 sig_type=std_logic lab=o}
C {lab_pin.sym} 1220 0 0 1 {name=l25 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=MOTATAIL
L=ea_unit_l
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 1 {name=l26 sig_type=std_logic lab=ot}
C {lab_pin.sym} 1380 0 0 0 {name=l27 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1420 30 0 1 {name=l28 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 1 {name=l29 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 0 0 0 {name=MSTART
L=8
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 -30 0 1 {name=l30 sig_type=std_logic lab=o}
C {lab_pin.sym} 1580 0 0 0 {name=l31 sig_type=std_logic lab=hold}
C {lab_pin.sym} 1620 30 0 1 {name=l32 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1620 0 0 1 {name=l33 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MBIASCOPY
L=ea_bias_mirror_l
W='5*ea_bias_fingers'
nf=ea_bias_fingers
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
C {lab_pin.sym} 1820 -30 0 1 {name=l34 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1780 0 0 0 {name=l35 sig_type=std_logic lab=o}
C {lab_pin.sym} 1820 30 0 1 {name=l36 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1820 0 0 1 {name=l37 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2000 0 0 0 {name=MBIASDIODE
L=ea_unit_l
W='5*ea_diode_fingers'
nf=ea_diode_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2020 -30 0 1 {name=l38 sig_type=std_logic lab=nb}
C {lab_pin.sym} 1980 0 0 0 {name=l39 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2020 30 0 1 {name=l40 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2020 0 0 1 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MCASCOPY
L=ea_bias_mirror_l
W='5*ea_bias_fingers'
nf=ea_bias_fingers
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
C {lab_pin.sym} 2220 -30 0 1 {name=l42 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2180 0 0 0 {name=l43 sig_type=std_logic lab=o}
C {lab_pin.sym} 2220 30 0 1 {name=l44 sig_type=std_logic lab=cas}
C {lab_pin.sym} 2220 0 0 1 {name=l45 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2400 0 0 0 {name=MCASBIAS
L=ea_casbias_l
W=ea_casbias_w
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2420 -30 0 1 {name=l46 sig_type=std_logic lab=cas}
C {lab_pin.sym} 2380 0 0 0 {name=l47 sig_type=std_logic lab=cas}
C {lab_pin.sym} 2420 30 0 1 {name=l48 sig_type=std_logic lab=tail}
C {lab_pin.sym} 2420 0 0 1 {name=l49 sig_type=std_logic lab=vss}
T {stage one} -20 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MTAIL
L=ea_unit_l
W='5*ea_tail_fingers'
nf=ea_tail_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 1 {name=l50 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 300 0 0 {name=l51 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 330 0 1 {name=l52 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 300 0 1 {name=l53 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MPAIRFB
L=ea_pair_l
W='5*ea_pair_fingers'
nf=ea_pair_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 270 0 1 {name=l54 sig_type=std_logic lab=kd}
C {lab_pin.sym} 180 300 0 0 {name=l55 sig_type=std_logic lab=fb}
C {lab_pin.sym} 220 330 0 1 {name=l56 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 300 0 1 {name=l57 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 300 0 0 {name=MPAIRREF
L=ea_pair_l
W='5*ea_pair_fingers'
nf=ea_pair_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 270 0 1 {name=l58 sig_type=std_logic lab=k}
C {lab_pin.sym} 380 300 0 0 {name=l59 sig_type=std_logic lab=vref}
C {lab_pin.sym} 420 330 0 1 {name=l60 sig_type=std_logic lab=tail}
C {lab_pin.sym} 420 300 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=MCASCODEDIODE
L=ea_cascode_l
W='5*ea_cascode_fingers'
nf=ea_cascode_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 1 {name=l62 sig_type=std_logic lab=ad}
C {lab_pin.sym} 580 300 0 0 {name=l63 sig_type=std_logic lab=cas}
C {lab_pin.sym} 620 330 0 1 {name=l64 sig_type=std_logic lab=kd}
C {lab_pin.sym} 620 300 0 1 {name=l65 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=MCASCODEA
L=ea_cascode_l
W='5*ea_cascode_fingers'
nf=ea_cascode_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 1 {name=l66 sig_type=std_logic lab=a}
C {lab_pin.sym} 780 300 0 0 {name=l67 sig_type=std_logic lab=cas}
C {lab_pin.sym} 820 330 0 1 {name=l68 sig_type=std_logic lab=k}
C {lab_pin.sym} 820 300 0 1 {name=l69 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 300 0 0 {name=MLOADDIODE
L=ea_load_l
W='5*ea_load_fingers'
nf=ea_load_fingers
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
C {lab_pin.sym} 1020 270 0 1 {name=l70 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 300 0 0 {name=l71 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1020 330 0 1 {name=l72 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1020 300 0 1 {name=l73 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=MLOADA
L=ea_load_l
W='5*ea_load_fingers'
nf=ea_load_fingers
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
C {lab_pin.sym} 1220 270 0 1 {name=l74 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1180 300 0 0 {name=l75 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1220 330 0 1 {name=l76 sig_type=std_logic lab=la}
C {lab_pin.sym} 1220 300 0 1 {name=l77 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 300 0 0 {name=MCASCODELOADD
L=ea_load_cascode_l
W='5*ea_load_cascode_fingers'
nf=ea_load_cascode_fingers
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
C {lab_pin.sym} 1420 270 0 1 {name=l110 sig_type=std_logic lab=ld}
C {lab_pin.sym} 1380 300 0 0 {name=l111 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1420 330 0 1 {name=l112 sig_type=std_logic lab=ad}
C {lab_pin.sym} 1420 300 0 1 {name=l113 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=MCASCODELOADA
L=ea_load_cascode_l
W='5*ea_load_cascode_fingers'
nf=ea_load_cascode_fingers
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
C {lab_pin.sym} 1620 270 0 1 {name=l114 sig_type=std_logic lab=la}
C {lab_pin.sym} 1580 300 0 0 {name=l115 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1620 330 0 1 {name=l116 sig_type=std_logic lab=a}
C {lab_pin.sym} 1620 300 0 1 {name=l117 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=MCASCODELOADDIODE
L=ea_load_l
W='5*ea_load_bias_fingers'
nf=ea_load_bias_fingers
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
C {lab_pin.sym} 1820 270 0 1 {name=l118 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1780 300 0 0 {name=l119 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1820 330 0 1 {name=l120 sig_type=std_logic lab=pl}
C {lab_pin.sym} 1820 300 0 1 {name=l121 sig_type=std_logic lab=vin}
C {sky130_fd_pr/res_high_po_0p69.sym} 2000 300 0 0 {name=RCASCODELOAD
L=ea_load_bias_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 2000 270 0 1 {name=l122 sig_type=std_logic lab=pl}
C {lab_pin.sym} 2000 330 0 1 {name=l123 sig_type=std_logic lab=pc}
C {lab_pin.sym} 1980 300 0 0 {name=l124 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2200 300 0 0 {name=MCASCODELOADSINK
L=ea_unit_l
W='5*ea_diode_fingers'
nf=ea_diode_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2220 270 0 1 {name=l125 sig_type=std_logic lab=pc}
C {lab_pin.sym} 2180 300 0 0 {name=l126 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 2220 330 0 1 {name=l127 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2220 300 0 1 {name=l128 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2600 300 0 0 {name=MEXTRAD
L=ea_unit_l
W='5*ea_extra_fingers'
nf=ea_extra_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2620 270 0 1 {name=l78 sig_type=std_logic lab=kd}
C {lab_pin.sym} 2580 300 0 0 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2620 330 0 1 {name=l80 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2620 300 0 1 {name=l81 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 2800 300 0 0 {name=MEXTRAA
L=ea_unit_l
W='5*ea_extra_fingers'
nf=ea_extra_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 2820 270 0 1 {name=l82 sig_type=std_logic lab=k}
C {lab_pin.sym} 2780 300 0 0 {name=l83 sig_type=std_logic lab=nb}
C {lab_pin.sym} 2820 330 0 1 {name=l84 sig_type=std_logic lab=vss}
C {lab_pin.sym} 2820 300 0 1 {name=l85 sig_type=std_logic lab=vss}
T {compensation} -20 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=CCOMP model=cap_mim_m3_1
W=ea_comp_side
L=ea_comp_side
MF=ea_comp_units
spiceprefix=X}
C {lab_pin.sym} 0 570 0 1 {name=l86 sig_type=std_logic lab=k}
C {lab_pin.sym} 0 630 0 1 {name=l87 sig_type=std_logic lab=sense}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 600 0 0 {name=CNODEA model=cap_mim_m3_1
W=ea_nodea_side
L=ea_nodea_side
MF=ea_nodea_units
spiceprefix=X}
C {lab_pin.sym} 200 570 0 1 {name=l88 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 630 0 1 {name=l89 sig_type=std_logic lab=vin}
T {stage two and pass driver} -20 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MSTAGETWO
L=ea_stage_l
W='5*ea_stage_fingers'
nf=ea_stage_fingers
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
C {lab_pin.sym} 20 870 0 1 {name=l90 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 900 0 0 {name=l91 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 930 0 1 {name=l92 sig_type=std_logic lab=c}
C {lab_pin.sym} 20 900 0 1 {name=l93 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 900 0 0 {name=MMIRRORDIODE
L=ea_mirror_l
W='5*ea_mirror_fingers'
nf=ea_mirror_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 870 0 1 {name=l94 sig_type=std_logic lab=c}
C {lab_pin.sym} 180 900 0 0 {name=l95 sig_type=std_logic lab=c}
C {lab_pin.sym} 220 930 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 900 0 1 {name=l97 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=MMIRROROUT
L=ea_mirror_l
W='5*ea_mirror_fingers'
nf=ea_mirror_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 870 0 1 {name=l98 sig_type=std_logic lab=gate}
C {lab_pin.sym} 380 900 0 0 {name=l99 sig_type=std_logic lab=c}
C {lab_pin.sym} 420 930 0 1 {name=l100 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 900 0 1 {name=l101 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 900 0 0 {name=MDRIVER
L=pass_l
W='pass_w_finger*ea_driver_fingers'
nf=ea_driver_fingers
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
C {lab_pin.sym} 620 870 0 1 {name=l102 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 900 0 0 {name=l103 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 930 0 1 {name=l104 sig_type=std_logic lab=gate}
C {lab_pin.sym} 620 900 0 1 {name=l105 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 900 0 0 {name=MHOLD
L=1
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 870 0 1 {name=l106 sig_type=std_logic lab=c}
C {lab_pin.sym} 780 900 0 0 {name=l107 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 930 0 1 {name=l108 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 900 0 1 {name=l109 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 900 0 0 {name=MBLEED
L=ea_unit_l
W='5*ea_bleed_fingers'
nf=ea_bleed_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 870 0 1 {name=l129 sig_type=std_logic lab=c}
C {lab_pin.sym} 980 900 0 0 {name=l130 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 1020 930 0 1 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 900 0 1 {name=l132 sig_type=std_logic lab=vss}
T {boost} -20 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 1200 0 0 {name=RBOOSTLEAD
L=ea_boost_lead_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1170 0 1 {name=l134 sig_type=std_logic lab=fb}
C {lab_pin.sym} 0 1230 0 1 {name=l135 sig_type=std_logic lab=bf}
C {lab_pin.sym} -20 1200 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1200 0 0 {name=CBOOSTLEAD model=cap_mim_m3_1
W=ea_boost_lead_side
L=ea_boost_lead_side
MF=1
spiceprefix=X}
C {lab_pin.sym} 200 1170 0 1 {name=l137 sig_type=std_logic lab=bf}
C {lab_pin.sym} 200 1230 0 1 {name=l138 sig_type=std_logic lab=sense}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MBOOSTFB
L=ea_boost_pair_l
W='5*ea_boost_fb_fingers'
nf=ea_boost_fb_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 1170 0 1 {name=l139 sig_type=std_logic lab=bd}
C {lab_pin.sym} 380 1200 0 0 {name=l140 sig_type=std_logic lab=bf}
C {lab_pin.sym} 420 1230 0 1 {name=l141 sig_type=std_logic lab=bt}
C {lab_pin.sym} 420 1200 0 1 {name=l142 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 1200 0 0 {name=MBOOSTREF
L=ea_boost_pair_l
W='5*ea_boost_ref_fingers'
nf=ea_boost_ref_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 1170 0 1 {name=l143 sig_type=std_logic lab=bo}
C {lab_pin.sym} 580 1200 0 0 {name=l144 sig_type=std_logic lab=vref}
C {lab_pin.sym} 620 1230 0 1 {name=l145 sig_type=std_logic lab=bt}
C {lab_pin.sym} 620 1200 0 1 {name=l146 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 1200 0 0 {name=RBOOSTTAIL
L=ea_boost_tail_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 1170 0 1 {name=l147 sig_type=std_logic lab=bt}
C {lab_pin.sym} 800 1230 0 1 {name=l148 sig_type=std_logic lab=vss}
C {lab_pin.sym} 780 1200 0 0 {name=l149 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 1200 0 0 {name=MBOOSTDIODE
L=ea_boost_mirror_l
W=5
nf=1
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
C {lab_pin.sym} 1020 1170 0 1 {name=l150 sig_type=std_logic lab=vin}
C {lab_pin.sym} 980 1200 0 0 {name=l151 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1020 1230 0 1 {name=l152 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1020 1200 0 1 {name=l153 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 1200 0 0 {name=MBOOSTMIRROR
L=ea_boost_mirror_l
W=5
nf=1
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
C {lab_pin.sym} 1220 1170 0 1 {name=l154 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1180 1200 0 0 {name=l155 sig_type=std_logic lab=bd}
C {lab_pin.sym} 1220 1230 0 1 {name=l156 sig_type=std_logic lab=bo}
C {lab_pin.sym} 1220 1200 0 1 {name=l157 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 1500 0 0 {name=MBOOSTCLAMP
L=ea_boost_clamp_l
W=ea_boost_clamp_w
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 1470 0 1 {name=l158 sig_type=std_logic lab=bo}
C {lab_pin.sym} -20 1500 0 0 {name=l159 sig_type=std_logic lab=bo}
C {lab_pin.sym} 20 1530 0 1 {name=l160 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 1500 0 1 {name=l161 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1500 0 0 {name=MBOOSTSWITCH
L=ea_boost_switch_l
W=5
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 1470 0 1 {name=l162 sig_type=std_logic lab=bg}
C {lab_pin.sym} 180 1500 0 0 {name=l163 sig_type=std_logic lab=bo}
C {lab_pin.sym} 220 1530 0 1 {name=l164 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1500 0 1 {name=l165 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1500 0 0 {name=MBOOSTLOAD
L=ea_boost_load_l
W=ea_boost_load_w
nf=1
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
C {lab_pin.sym} 420 1470 0 1 {name=l166 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 1500 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 1530 0 1 {name=l168 sig_type=std_logic lab=bg}
C {lab_pin.sym} 420 1500 0 1 {name=l169 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 1500 0 0 {name=MBOOSTOUTDIODE
L=ea_boost_out_l
W=ea_boost_outdiode_w
nf=1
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
C {lab_pin.sym} 620 1470 0 1 {name=l170 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 1500 0 0 {name=l171 sig_type=std_logic lab=bg}
C {lab_pin.sym} 620 1530 0 1 {name=l172 sig_type=std_logic lab=bg}
C {lab_pin.sym} 620 1500 0 1 {name=l173 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 1500 0 0 {name=MBOOSTOUT
L=ea_boost_out_l
W=ea_boost_out_w
nf=1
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
C {lab_pin.sym} 820 1470 0 1 {name=l174 sig_type=std_logic lab=vin}
C {lab_pin.sym} 780 1500 0 0 {name=l175 sig_type=std_logic lab=bg}
C {lab_pin.sym} 820 1530 0 1 {name=l176 sig_type=std_logic lab=gate}
C {lab_pin.sym} 820 1500 0 1 {name=l177 sig_type=std_logic lab=vin}
T {adaptive bias} 2980 1900 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3000 2000 0 0 {name=MBIASFIXED
L=ea_bias_mirror_l
W='5*ea_bias_fingers'
nf=ea_bias_fingers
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
C {lab_pin.sym} 3020 1970 0 1 {name=l300 sig_type=std_logic lab=vin}
C {lab_pin.sym} 2980 2000 0 0 {name=l301 sig_type=std_logic lab=o}
C {lab_pin.sym} 3020 2030 0 1 {name=l302 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 3020 2000 0 1 {name=l303 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3200 2000 0 0 {name=MFIXEDDIODE
L=ea_unit_l
W='5*ea_diode_fingers'
nf=ea_diode_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3220 1970 0 1 {name=l304 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 3180 2000 0 0 {name=l305 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 3220 2030 0 1 {name=l306 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3220 2000 0 1 {name=l307 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 3400 2000 0 0 {name=MREPLICA
L=ea_replica_l
W='pass_w_finger*ea_replica_fingers'
nf=ea_replica_fingers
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
C {lab_pin.sym} 3420 1970 0 1 {name=l308 sig_type=std_logic lab=rs}
C {lab_pin.sym} 3380 2000 0 0 {name=l309 sig_type=std_logic lab=gate}
C {lab_pin.sym} 3420 2030 0 1 {name=l310 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3420 2000 0 1 {name=l311 sig_type=std_logic lab=rs}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3600 2000 0 0 {name=MCASSINK
L=ea_unit_l
W='5*ea_diode_fingers'
nf=ea_diode_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3620 1970 0 1 {name=l312 sig_type=std_logic lab=tail}
C {lab_pin.sym} 3580 2000 0 0 {name=l313 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 3620 2030 0 1 {name=l314 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3620 2000 0 1 {name=l315 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 3800 2000 0 0 {name=MLEVELTRACK
L=ea_unit_l
W='5*ea_level_fingers'
nf=ea_level_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 3820 1970 0 1 {name=l316 sig_type=std_logic lab=pl}
C {lab_pin.sym} 3780 2000 0 0 {name=l317 sig_type=std_logic lab=nb}
C {lab_pin.sym} 3820 2030 0 1 {name=l318 sig_type=std_logic lab=vss}
C {lab_pin.sym} 3820 2000 0 1 {name=l319 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3400 1800 0 0 {name=RREPLICA
L=ea_replica_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 3400 1770 0 1 {name=l320 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3400 1830 0 1 {name=l321 sig_type=std_logic lab=rs}
C {lab_pin.sym} 3380 1800 0 0 {name=l322 sig_type=std_logic lab=vss}
C {code.sym} -400 100 0 0 {name=params only_toplevel=false value=".include ../../xschem/ldo_params.spice
.include ../../xschem/ldo_erroramp_params.spice"}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 4000 2000 0 0 {name=MSTARTREF
L=ea_start_l
W=ea_start_w
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 4020 1970 0 1 {name=l323 sig_type=std_logic lab=start}
C {lab_pin.sym} 3980 2000 0 0 {name=l324 sig_type=std_logic lab=vref}
C {lab_pin.sym} 4020 2030 0 1 {name=l325 sig_type=std_logic lab=r}
C {lab_pin.sym} 4020 2000 0 1 {name=l326 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4000 1800 0 0 {name=MSTARTDIODE
L=ea_bias_mirror_l
W=5
nf=1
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
C {lab_pin.sym} 4020 1770 0 1 {name=l327 sig_type=std_logic lab=vin}
C {lab_pin.sym} 3980 1800 0 0 {name=l328 sig_type=std_logic lab=start}
C {lab_pin.sym} 4020 1830 0 1 {name=l329 sig_type=std_logic lab=start}
C {lab_pin.sym} 4020 1800 0 1 {name=l330 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 4200 1800 0 0 {name=MSTARTCOPY
L=ea_bias_mirror_l
W=5
nf=1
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
C {lab_pin.sym} 4220 1770 0 1 {name=l331 sig_type=std_logic lab=vin}
C {lab_pin.sym} 4180 1800 0 0 {name=l332 sig_type=std_logic lab=start}
C {lab_pin.sym} 4220 1830 0 1 {name=l333 sig_type=std_logic lab=nbf}
C {lab_pin.sym} 4220 1800 0 1 {name=l334 sig_type=std_logic lab=vin}
