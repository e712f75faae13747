v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo.sym} 0 300 0 0 {name=xdut}
C {lab_pin.sym} -100 260 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 340 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 260 0 1 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 100 300 0 1 {name=l4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 100 340 0 1 {name=l5 sig_type=std_logic lab=vref}
C {vsource.sym} -600 0 0 0 {name=vvin value="pwl(0 0 1m \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {res.sym} -450 0 0 0 {name=rload value=180k m=1}
C {lab_pin.sym} -450 -30 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -450 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* vin ramps from 0 V in 1 ms; peak of vout, and vout 300 us after the ramp
* The load is 180 kOhm, 10 uA at 1.8 V. A 10 uA current source would pull vout to -0.93 V through the divider while vin is still 0 V.
.control
tran 0.1u 1.3m 0 1u
meas tran vout_peak max v(vout)
meas tran vout_settled find v(vout) at=1.3m
print vout_peak vout_settled
.endc"}
