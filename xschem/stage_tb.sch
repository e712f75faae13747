v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo_pass.sym} 0 300 0 0 {name=xpass}
C {lab_pin.sym} -100 280 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 320 0 0 {name=l2 sig_type=std_logic lab=gate}
C {lab_pin.sym} 100 280 0 1 {name=l3 sig_type=std_logic lab=drain}
C {ldo_divider.sym} 0 500 0 0 {name=xdivider}
C {lab_pin.sym} -100 480 0 0 {name=l5 sig_type=std_logic lab=sense}
C {lab_pin.sym} -100 520 0 0 {name=l6 sig_type=std_logic lab=fb}
C {lab_pin.sym} 100 480 0 1 {name=l7 sig_type=std_logic lab=0}
C {ldo_cout.sym} 0 700 0 0 {name=xcout}
C {lab_pin.sym} -100 700 0 0 {name=l9 sig_type=std_logic lab=cap}
C {lab_pin.sym} 100 700 0 1 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} -600 0 0 0 {name=vvin value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l12 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {vsource.sym} -450 0 0 0 {name=vgate value="\{vdd - 1.5\}" savecurrent=false}
C {lab_pin.sym} -450 -30 0 0 {name=l15 sig_type=std_logic lab=gate}
C {lab_pin.sym} -450 30 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=vdrain value="\{vdd - 0.7\}" savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l18 sig_type=std_logic lab=drain}
C {lab_pin.sym} -300 30 0 0 {name=l19 sig_type=std_logic lab=0}
C {vsource.sym} -150 0 0 0 {name=vsense value="1.8" savecurrent=false}
C {lab_pin.sym} -150 -30 0 0 {name=l21 sig_type=std_logic lab=sense}
C {lab_pin.sym} -150 30 0 0 {name=l22 sig_type=std_logic lab=0}
C {vsource.sym} 0 0 0 0 {name=vcap value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} 0 -30 0 0 {name=l24 sig_type=std_logic lab=cap}
C {lab_pin.sym} 0 30 0 0 {name=l25 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* pass current at VSG 1.5 V and VSD 0.7 V, divider at 1.8 V, capacitance at 100 kHz
.control
op
let pass_ma = i(vdrain) * 1e3
let divider_ua = -i(vsense) * 1e6
let ratio = (v(sense) - v(fb)) / v(fb)
print pass_ma divider_ua ratio
ac lin 1 100k 100k
let cout_pf = imag(-i(vcap)) / (2 * pi * 100e3) * 1e12
print cout_pf
.endc"}
