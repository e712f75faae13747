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
C {vsource.sym} -600 0 0 0 {name=vvin value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {bsource.sym} -450 0 0 0 {name=bload VAR=I FUNC="'v(level) * min(max(v(vout), 0) / 0.2, 1)'" m=1}
C {lab_pin.sym} -450 -30 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -450 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {vsource.sym} -300 0 0 0 {name=vlevel value=10u savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l10 sig_type=std_logic lab=level}
C {lab_pin.sym} -300 30 0 0 {name=l11 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* vin ramps from 0 V in 10 us, and vout is read 300 us after the ramp
.control

* start-up at each load
* The load sinks v(level) amperes above 0.2 V and falls linearly to zero below it, because a plain current source would drive vout far below ground while the hold keeps the pass device off.
* Start-up time runs from the start of the ramp to the last instant at which vout is more than 1 % away from its settled value.
foreach load 10u 1m
  alter vlevel dc = $load
  tran 0.1u 310u
  meas tran vout_settled find v(vout) at=310u
  meas tran vout_peak max v(vout) from=0 to=310u
  let error = abs(v(vout) / vout_settled - 1)
  meas tran startup_s when error=0.01 cross=last
  let startup_us = startup_s * 1e6
  print startup_us
end

* bandgap op amp offset at minus and plus 4 sigma (case S1)
* The offset is added to the delvto that the kit gives XMPAIRA of the bandgap, which carries the run's mismatch, and the kit's value is restored at the end. Low and high name the sign of the shift.
alter vlevel dc = 10u
let pair_delvto = @m.xdut.xbandgap.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set delvto = $&pair_delvto
alter @m.xdut.xbandgap.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $delvto - 1.45e-3
tran 0.1u 310u
meas tran vout_offset_low find v(vout) at=310u
alter @m.xdut.xbandgap.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $delvto + 1.45e-3
tran 0.1u 310u
meas tran vout_offset_high find v(vout) at=310u
alter @m.xdut.xbandgap.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $delvto
.endc"}
