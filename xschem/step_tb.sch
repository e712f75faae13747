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
C {vsource.sym} -600 0 0 0 {name=vvin value="dc \{vdd\} pulse(\{vdd\} \{vdd\} 5u 1u 1u 59u 200u)" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -450 0 0 0 {name=iload value="dc 10u pulse(10u 1m 5u 1u 1u 59u 200u)"}
C {lab_pin.sym} -450 -30 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -450 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* load step at the run's supply, then supply steps at 10 uA and 1 mA, each from the operating point
.control
option noinit

* load step
* Each edge takes 1 us, the first starting at 5 us and the second at 65 us. The settling time counts from the start of the first edge to the last time that vout lies more than 18 mV, 1 % of 1.8 V, from its mean over the last 5 us at 1 mA.
tran 10n 125u
meas tran before_v find v(vout) at=5u
meas tran dip_v min v(vout) from=5u to=65u
meas tran heavy_v avg v(vout) from=60u to=65u
meas tran release_v max v(vout) from=65u to=125u
meas tran release_least_v min v(vout) from=65u to=125u
meas tran final_v avg v(vout) from=120u to=125u
let undershoot_mv = abs(before_v - dip_v) * 1e3
print undershoot_mv
let overshoot_mv = abs(release_v - final_v) * 1e3
print overshoot_mv
let vout_after_release = release_least_v
print vout_after_release
let outside = abs(v(vout) - heavy_v) gt 18m
let heavy = (time ge 5u) * (time le 65u)
let settle_us = vecmax(outside * heavy * (time - 5u)) * 1e6
print settle_us
meas tran load_peak_v max v(vout) from=0 to=125u
set load_plot = $curplot

* supply steps
* Vin rises from 2.5 V to 5.0 V in 1 us at 5 us and falls back in 1 us at 65 us. The excursion is taken from vout at the operating point, and the dip on the fall from vout at 65 us.
alter @vvin[pulse] = [ 2.5 5.0 5u 1u 1u 59u 200u ]
alter @iload[pulse] = [ 10u 10u 5u 1u 1u 59u 200u ]
tran 10n 125u
meas tran line_peak_v max v(vout) from=0 to=125u
let excursion_mv = vecmax(abs(v(vout) - v(vout)[0])) * 1e3
meas tran fall_before_v find v(vout) at=65u
meas tran fall_least_v min v(vout) from=65u to=125u
let fall_dip_mv = (fall_before_v - fall_least_v) * 1e3
set light_plot = $curplot

alter @iload[pulse] = [ 1m 1m 5u 1u 1u 59u 200u ]
tran 10n 125u
meas tran line_peak_v max v(vout) from=0 to=125u
let excursion_mv = vecmax(abs(v(vout) - v(vout)[0])) * 1e3
meas tran fall_before_v find v(vout) at=65u
meas tran fall_least_v min v(vout) from=65u to=125u
let fall_dip_mv = (fall_before_v - fall_least_v) * 1e3

* figures over the three runs
let light_excursion_mv = \{$light_plot\}.excursion_mv
let light_peak_v = \{$light_plot\}.line_peak_v
let light_dip_mv = \{$light_plot\}.fall_dip_mv
let load_peak_v = \{$load_plot\}.load_peak_v
let line_step_mv = excursion_mv
if light_excursion_mv gt line_step_mv
  let line_step_mv = light_excursion_mv
end
print line_step_mv
let line_dip_mv = fall_dip_mv
if light_dip_mv gt line_dip_mv
  let line_dip_mv = light_dip_mv
end
print line_dip_mv
let vout_peak = line_peak_v
if light_peak_v gt vout_peak
  let vout_peak = light_peak_v
end
if load_peak_v gt vout_peak
  let vout_peak = load_peak_v
end
print vout_peak
.endc"}
