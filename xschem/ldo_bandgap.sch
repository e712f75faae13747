v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {opin.sym} -340 -120 0 0 {name=p3 lab=vref}
C {opin.sym} -340 -80 0 0 {name=p4 lab=hold}
T {mirrors} -20 -100 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 0 0 0 0 {name=RSOURCEA
L=bg_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 sig_type=std_logic lab=s1}
C {lab_pin.sym} 0 30 0 1 {name=l2 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 0 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 200 0 0 0 {name=RSOURCEB
L=bg_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 1 {name=l4 sig_type=std_logic lab=s2}
C {lab_pin.sym} 200 30 0 1 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 0 0 0 {name=RSOURCEOUT
L=bg_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 1 {name=l7 sig_type=std_logic lab=s3}
C {lab_pin.sym} 400 30 0 1 {name=l8 sig_type=std_logic lab=vin}
C {lab_pin.sym} 380 0 0 0 {name=l9 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 0 0 0 {name=RSOURCETAIL
L=bg_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 1 {name=l10 sig_type=std_logic lab=s4}
C {lab_pin.sym} 600 30 0 1 {name=l11 sig_type=std_logic lab=vin}
C {lab_pin.sym} 580 0 0 0 {name=l12 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 0 0 0 {name=RSOURCEDIODE
L=bg_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 1 {name=l13 sig_type=std_logic lab=sd}
C {lab_pin.sym} 800 30 0 1 {name=l14 sig_type=std_logic lab=vin}
C {lab_pin.sym} 780 0 0 0 {name=l15 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=MMIRRORA
L=bg_mirror_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 1020 -30 0 1 {name=l16 sig_type=std_logic lab=s1}
C {lab_pin.sym} 980 0 0 0 {name=l17 sig_type=std_logic lab=g}
C {lab_pin.sym} 1020 30 0 1 {name=l18 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1020 0 0 1 {name=l19 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 0 0 0 {name=MMIRRORB
L=bg_mirror_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 1220 -30 0 1 {name=l20 sig_type=std_logic lab=s2}
C {lab_pin.sym} 1180 0 0 0 {name=l21 sig_type=std_logic lab=g}
C {lab_pin.sym} 1220 30 0 1 {name=l22 sig_type=std_logic lab=d2}
C {lab_pin.sym} 1220 0 0 1 {name=l23 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 0 0 0 {name=MMIRROROUT
L=bg_mirror_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 1420 -30 0 1 {name=l24 sig_type=std_logic lab=s3}
C {lab_pin.sym} 1380 0 0 0 {name=l25 sig_type=std_logic lab=g}
C {lab_pin.sym} 1420 30 0 1 {name=l26 sig_type=std_logic lab=d3}
C {lab_pin.sym} 1420 0 0 1 {name=l27 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=MMIRRORTAIL
L=bg_mirror_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 1620 -30 0 1 {name=l28 sig_type=std_logic lab=s4}
C {lab_pin.sym} 1580 0 0 0 {name=l29 sig_type=std_logic lab=g}
C {lab_pin.sym} 1620 30 0 1 {name=l30 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1620 0 0 1 {name=l31 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=MMIRRORDIODE
L=bg_mirror_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 1820 -30 0 1 {name=l32 sig_type=std_logic lab=sd}
C {lab_pin.sym} 1780 0 0 0 {name=l33 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 30 0 1 {name=l34 sig_type=std_logic lab=g}
C {lab_pin.sym} 1820 0 0 1 {name=l35 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2000 0 0 0 {name=MCASCODEA
L=bg_cascode_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 2020 -30 0 1 {name=l36 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1980 0 0 0 {name=l37 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2020 30 0 1 {name=l38 sig_type=std_logic lab=a}
C {lab_pin.sym} 2020 0 0 1 {name=l39 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2200 0 0 0 {name=MCASCODEB
L=bg_cascode_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 2220 -30 0 1 {name=l40 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2180 0 0 0 {name=l41 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2220 30 0 1 {name=l42 sig_type=std_logic lab=b}
C {lab_pin.sym} 2220 0 0 1 {name=l43 sig_type=std_logic lab=vin}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2400 0 0 0 {name=MCASCODEOUT
L=bg_cascode_l
W='5*bg_mirror_fingers'
nf=bg_mirror_fingers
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
C {lab_pin.sym} 2420 -30 0 1 {name=l44 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2380 0 0 0 {name=l45 sig_type=std_logic lab=gc}
C {lab_pin.sym} 2420 30 0 1 {name=l46 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 2420 0 0 1 {name=l47 sig_type=std_logic lab=vin}
T {cascode gate follower} -20 200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 300 0 0 {name=MFOLLOWER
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
C {lab_pin.sym} 20 270 0 1 {name=l48 sig_type=std_logic lab=vin}
C {lab_pin.sym} -20 300 0 0 {name=l49 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 330 0 1 {name=l50 sig_type=std_logic lab=gc}
C {lab_pin.sym} 20 300 0 1 {name=l51 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 300 0 0 {name=MFOLLOWERSINK
L=bg_load_l
W='5*bg_load_fingers'
nf=bg_load_fingers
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
C {lab_pin.sym} 220 270 0 1 {name=l52 sig_type=std_logic lab=gc}
C {lab_pin.sym} 180 300 0 0 {name=l53 sig_type=std_logic lab=x}
C {lab_pin.sym} 220 330 0 1 {name=l54 sig_type=std_logic lab=nf}
C {lab_pin.sym} 220 300 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 300 0 0 {name=RFOLLOWERSINK
L=bg_load_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 270 0 1 {name=l56 sig_type=std_logic lab=vss}
C {lab_pin.sym} 400 330 0 1 {name=l57 sig_type=std_logic lab=nf}
C {lab_pin.sym} 380 300 0 0 {name=l58 sig_type=std_logic lab=vss}
T {core} -20 500 0 0 0.4 0.4 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 600 0 0 {name=QA
model=pnp_05v5_W3p40L3p40
m=1
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l59 sig_type=std_logic lab=a}
C {lab_pin.sym} -20 600 0 0 {name=l60 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 630 0 1 {name=l61 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pnp_05v5.sym} 200 600 0 0 {name=QB
model=pnp_05v5_W3p40L3p40
m=8
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 1 {name=l62 sig_type=std_logic lab=e2}
C {lab_pin.sym} 180 600 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 630 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 400 600 0 0 {name=R1
L=bg_r1_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 570 0 1 {name=l65 sig_type=std_logic lab=e2}
C {lab_pin.sym} 400 630 0 1 {name=l66 sig_type=std_logic lab=b}
C {lab_pin.sym} 380 600 0 0 {name=l67 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 600 0 0 {name=R2A
L=bg_r2_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 570 0 1 {name=l68 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 630 0 1 {name=l69 sig_type=std_logic lab=a}
C {lab_pin.sym} 580 600 0 0 {name=l70 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 600 0 0 {name=R2B
L=bg_r2_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 570 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 630 0 1 {name=l72 sig_type=std_logic lab=b}
C {lab_pin.sym} 780 600 0 0 {name=l73 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 600 0 0 {name=R3
L=bg_r3_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 570 0 1 {name=l74 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 630 0 1 {name=l75 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 980 600 0 0 {name=l76 sig_type=std_logic lab=vss}
T {op amp} -20 800 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 900 0 0 {name=MPAIRA
L=bg_pair_l
W='5*bg_pair_fingers'
nf=bg_pair_fingers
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
C {lab_pin.sym} 20 870 0 1 {name=l77 sig_type=std_logic lab=tail}
C {lab_pin.sym} -20 900 0 0 {name=l78 sig_type=std_logic lab=a}
C {lab_pin.sym} 20 930 0 1 {name=l79 sig_type=std_logic lab=x}
C {lab_pin.sym} 20 900 0 1 {name=l80 sig_type=std_logic lab=tail}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 900 0 0 {name=MPAIRB
L=bg_pair_l
W='5*bg_pair_fingers'
nf=bg_pair_fingers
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
C {lab_pin.sym} 220 870 0 1 {name=l81 sig_type=std_logic lab=tail}
C {lab_pin.sym} 180 900 0 0 {name=l82 sig_type=std_logic lab=b}
C {lab_pin.sym} 220 930 0 1 {name=l83 sig_type=std_logic lab=y}
C {lab_pin.sym} 220 900 0 1 {name=l84 sig_type=std_logic lab=tail}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 900 0 0 {name=MLOADA
L=bg_load_l
W='5*bg_load_fingers'
nf=bg_load_fingers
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
C {lab_pin.sym} 420 870 0 1 {name=l85 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 900 0 0 {name=l86 sig_type=std_logic lab=x}
C {lab_pin.sym} 420 930 0 1 {name=l87 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 900 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 900 0 0 {name=MLOADB
L=bg_load_l
W='5*bg_load_fingers'
nf=bg_load_fingers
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
C {lab_pin.sym} 620 870 0 1 {name=l89 sig_type=std_logic lab=y}
C {lab_pin.sym} 580 900 0 0 {name=l90 sig_type=std_logic lab=x}
C {lab_pin.sym} 620 930 0 1 {name=l91 sig_type=std_logic lab=n2}
C {lab_pin.sym} 620 900 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 800 900 0 0 {name=RLOADA
L=bg_load_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 870 0 1 {name=l93 sig_type=std_logic lab=vss}
C {lab_pin.sym} 800 930 0 1 {name=l94 sig_type=std_logic lab=n1}
C {lab_pin.sym} 780 900 0 0 {name=l95 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 900 0 0 {name=RLOADB
L=bg_load_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 870 0 1 {name=l96 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1000 930 0 1 {name=l97 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 900 0 0 {name=l98 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 900 0 0 {name=MSECONDSTAGE
L=bg_load_l
W='10*bg_load_fingers'
nf='2*bg_load_fingers'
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
C {lab_pin.sym} 1220 870 0 1 {name=l99 sig_type=std_logic lab=g}
C {lab_pin.sym} 1180 900 0 0 {name=l100 sig_type=std_logic lab=stage_gate}
C {lab_pin.sym} 1220 930 0 1 {name=l101 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1220 900 0 1 {name=l102 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1400 900 0 0 {name=RSECONDSTAGEA
L=bg_load_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 870 0 1 {name=l103 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1400 930 0 1 {name=l104 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1380 900 0 0 {name=l105 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 1600 900 0 0 {name=RSECONDSTAGEB
L=bg_load_source_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 870 0 1 {name=l106 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1600 930 0 1 {name=l107 sig_type=std_logic lab=nx}
C {lab_pin.sym} 1580 900 0 0 {name=l108 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 900 0 0 {name=CCOMPENSATION model=cap_mim_m3_1
W=bg_comp_cap_w
L=bg_comp_cap_w
MF=bg_comp_cap_units
spiceprefix=X}
C {lab_pin.sym} 1800 870 0 1 {name=l109 sig_type=std_logic lab=y}
C {lab_pin.sym} 1800 930 0 1 {name=l110 sig_type=std_logic lab=vss}
T {tie for the bench's loop probe} 1980 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_generic_m1.sym} 2000 900 0 0 {name=RLOOPTIE
W=1
L=1
model=res_generic_m1
mult=1}
C {lab_pin.sym} 2000 870 0 1 {name=l137 sig_type=std_logic lab=stage_gate}
C {lab_pin.sym} 2000 930 0 1 {name=l138 sig_type=std_logic lab=y}
T {start-up and hold} -20 1100 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1200 0 0 {name=MHOLD
L=bg_mirror_l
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
C {lab_pin.sym} 20 1170 0 1 {name=l111 sig_type=std_logic lab=s4}
C {lab_pin.sym} -20 1200 0 0 {name=l112 sig_type=std_logic lab=g}
C {lab_pin.sym} 20 1230 0 1 {name=l113 sig_type=std_logic lab=hold}
C {lab_pin.sym} 20 1200 0 1 {name=l114 sig_type=std_logic lab=vin}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 1200 0 0 {name=MDETECT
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
C {lab_pin.sym} 220 1170 0 1 {name=l115 sig_type=std_logic lab=hold}
C {lab_pin.sym} 180 1200 0 0 {name=l116 sig_type=std_logic lab=vbg}
C {lab_pin.sym} 220 1230 0 1 {name=l117 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 1200 0 1 {name=l118 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1200 0 0 {name=MSTART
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
C {lab_pin.sym} 420 1170 0 1 {name=l119 sig_type=std_logic lab=g}
C {lab_pin.sym} 380 1200 0 0 {name=l120 sig_type=std_logic lab=hold}
C {lab_pin.sym} 420 1230 0 1 {name=l121 sig_type=std_logic lab=su}
C {lab_pin.sym} 420 1200 0 1 {name=l122 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 600 1200 0 0 {name=RSTART
L=bg_startup_l
model=res_high_po_0p69
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 1170 0 1 {name=l123 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 1230 0 1 {name=l124 sig_type=std_logic lab=su}
C {lab_pin.sym} 580 1200 0 0 {name=l125 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 1200 0 0 {name=MCASCODEPULL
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
C {lab_pin.sym} 820 1170 0 1 {name=l126 sig_type=std_logic lab=gc}
C {lab_pin.sym} 780 1200 0 0 {name=l127 sig_type=std_logic lab=hold}
C {lab_pin.sym} 820 1230 0 1 {name=l128 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 1200 0 1 {name=l129 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1200 0 0 {name=CKICK model=cap_mim_m3_1
W=10
L=10
MF=1
spiceprefix=X}
C {lab_pin.sym} 1000 1170 0 1 {name=l130 sig_type=std_logic lab=vin}
C {lab_pin.sym} 1000 1230 0 1 {name=l131 sig_type=std_logic lab=hold}
T {vref filter} -20 1400 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 1500 0 0 {name=RFILTER
L=bg_filter_l
model=res_high_po_0p35
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 1470 0 1 {name=l132 sig_type=std_logic lab=vref}
C {lab_pin.sym} 0 1530 0 1 {name=l133 sig_type=std_logic lab=vbg}
C {lab_pin.sym} -20 1500 0 0 {name=l134 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 1500 0 0 {name=CFILTER model=cap_mim_m3_1
W=bg_filter_cap_w
L=bg_filter_cap_w
MF=bg_filter_cap_units
spiceprefix=X}
C {lab_pin.sym} 200 1470 0 1 {name=l135 sig_type=std_logic lab=vref}
C {lab_pin.sym} 200 1530 0 1 {name=l136 sig_type=std_logic lab=vss}
C {code.sym} -400 100 0 0 {name=params only_toplevel=false value=".include ../../xschem/ldo_params.spice"}
