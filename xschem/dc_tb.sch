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
C {vsource.sym} -600 0 0 0 {name=vvin value="\{vdd\}" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -450 0 0 0 {name=iload value=10u}
C {lab_pin.sym} -450 -30 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -450 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* vout, quiescent current and load regulation at the run's supply, then line regulation
.control
op
print vout
let iq_ua = abs(-i(vvin) - 10e-6) * 1e6
print iq_ua
set light_plot = $curplot

alter iload dc = 100u
op
let vout_mid = v(vout)
print vout_mid

alter iload dc = 1m
op
print vout
let load_mv_per_ma = abs(v(vout) - \{$light_plot\}.vout) * 1e3 / 0.99
print load_mv_per_ma

* line regulation at 10 uA and 1 mA
foreach load 10u 1m
  alter iload dc = $load
  dc vvin 2.5 5.0 2.5
  let line_mv_per_v = abs(v(vout)[1] - v(vout)[0]) * 1e3 / 2.5
  print line_mv_per_v
end
.endc"}
