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
C {vsource.sym} -600 0 0 0 {name=vvin value="dc \{vdd\} pulse(\{vdd\} 5.0 5u 1u 1u 59u 2000u)" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -450 0 0 0 {name=iload value="dc 10u"}
C {lab_pin.sym} -450 -30 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -450 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* vout 1 ms after the step bench's supply fall, at 10 uA and 1 mA
.control
option noinit

* Vin rises from the run's supply of 2.5 V to 5.0 V in 1 us at 5 us and falls back in 1 us at 65 us, as in the step bench, then stays at 2.5 V. Vout is read 1 ms after the end of the fall.
foreach load 10u 1m
  alter iload dc = $load
  tran 10n 1070u 0 100n
  meas tran reading find v(vout) at=1066u
  let vout_after_fall = reading
  print vout_after_fall
end
.endc"}
