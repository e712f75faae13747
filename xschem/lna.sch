v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 -120 0 0 {name=p3 lab=inp}
C {ipin.sym} -400 -80 0 0 {name=p4 lab=inn}
C {opin.sym} -340 -40 0 0 {name=p5 lab=outp}
C {opin.sym} -340 0 0 0 {name=p6 lab=outn}
C {iopin.sym} -400 40 0 0 {name=p7 lab=bias}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 20 -130 0 0 {name=R1
L=lna_load_l
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 20 -160 0 1 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 -100 0 1 {name=l2 sig_type=std_logic lab=outp}
C {lab_pin.sym} 0 -130 0 0 {name=l3 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 220 -130 0 0 {name=R2
L=lna_load_l
model=res_xhigh_po_1p41
spiceprefix=X
mult=1}
C {lab_pin.sym} 220 -160 0 1 {name=l4 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 220 -100 0 1 {name=l5 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 -130 0 0 {name=l6 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1
L=lna_l
W='lna_w_finger*lna_fingers'
nf=lna_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l7 sig_type=std_logic lab=outp}
C {lab_pin.sym} -20 0 0 0 {name=l8 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 1 {name=l9 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l10 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=M2
L=lna_l
W='lna_w_finger*lna_fingers'
nf=lna_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 1 {name=l11 sig_type=std_logic lab=outn}
C {lab_pin.sym} 180 0 0 0 {name=l12 sig_type=std_logic lab=inn}
C {lab_pin.sym} 220 30 0 1 {name=l13 sig_type=std_logic lab=tail}
C {lab_pin.sym} 220 0 0 1 {name=l14 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=M3
L=lna_tail_l
W='lna_w_finger*lna_tail_fingers'
nf=lna_tail_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 120 120 0 1 {name=l15 sig_type=std_logic lab=tail}
C {lab_pin.sym} 80 150 0 0 {name=l16 sig_type=std_logic lab=bias}
C {lab_pin.sym} 120 180 0 1 {name=l17 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 150 0 1 {name=l18 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 150 0 0 {name=M4
L=lna_tail_l
W='lna_w_finger*lna_ref_fingers'
nf=lna_ref_fingers
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} -80 120 0 1 {name=l19 sig_type=std_logic lab=bias}
C {lab_pin.sym} -120 150 0 0 {name=l20 sig_type=std_logic lab=bias}
C {lab_pin.sym} -80 180 0 1 {name=l21 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 150 0 1 {name=l22 sig_type=std_logic lab=vss}
C {code.sym} 400 -200 0 0 {name=params only_toplevel=false value=".include ../../xschem/lna_params.spice"}
