v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -200 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 -160 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -120 0 0 {name=p3 lab=vout}
C {iopin.sym} -400 -80 0 0 {name=p4 lab=sense}
C {opin.sym} -340 -40 0 0 {name=p5 lab=vref}
C {ldo_bandgap.sym} 0 0 0 0 {name=xbandgap}
C {lab_pin.sym} -100 -20 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=vss}
C {lab_pin.sym} 100 -20 0 1 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 20 0 1 {name=l4 sig_type=std_logic lab=hold}
C {ldo_erroramp.sym} 400 0 0 0 {name=xerroramp}
C {lab_pin.sym} 300 -60 0 0 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} 300 -30 0 0 {name=l6 sig_type=std_logic lab=vref}
C {lab_pin.sym} 300 0 0 0 {name=l7 sig_type=std_logic lab=sense}
C {lab_pin.sym} 300 30 0 0 {name=l8 sig_type=std_logic lab=fb}
C {lab_pin.sym} 300 60 0 0 {name=l9 sig_type=std_logic lab=vss}
C {lab_pin.sym} 500 -30 0 1 {name=l10 sig_type=std_logic lab=gate}
C {lab_pin.sym} 500 30 0 1 {name=l11 sig_type=std_logic lab=hold}
C {ldo_pass.sym} 800 0 0 0 {name=xpass}
C {lab_pin.sym} 700 -20 0 0 {name=l12 sig_type=std_logic lab=vin}
C {lab_pin.sym} 700 20 0 0 {name=l13 sig_type=std_logic lab=gate}
C {lab_pin.sym} 900 -20 0 1 {name=l14 sig_type=std_logic lab=vout}
C {ldo_divider.sym} 1200 0 0 0 {name=xdivider}
C {lab_pin.sym} 1100 -20 0 0 {name=l15 sig_type=std_logic lab=sense}
C {lab_pin.sym} 1100 20 0 0 {name=l16 sig_type=std_logic lab=fb}
C {lab_pin.sym} 1300 -20 0 1 {name=l17 sig_type=std_logic lab=vss}
C {ldo_cout.sym} 1600 0 0 0 {name=xcout}
C {lab_pin.sym} 1500 0 0 0 {name=l18 sig_type=std_logic lab=vout}
C {lab_pin.sym} 1700 0 0 1 {name=l19 sig_type=std_logic lab=vss}
