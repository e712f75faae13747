v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo_bandgap.sym} 0 300 0 0 {name=xdut}
C {lab_pin.sym} -100 280 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 320 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 280 0 1 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 320 0 1 {name=l4 sig_type=std_logic lab=hold}
C {vsource.sym} -600 0 0 0 {name=vvin value="pwl(0 0 10u \{vdd\})" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* vin ramps from 0 V in 10 us, and vref is read 300 us after the ramp
.control
tran 0.5u 310u
meas tran vref_startup find v(vref) at=310u
let settled = 0.99 * vref_startup
meas tran startup_s when v(vref)=$&settled rise=1
let startup_us = startup_s * 1e6
print startup_us

* pair offset at minus and plus 4 sigma (case S1)
* The offset is added to the delvto that the kit gives XMPAIRA, which carries the run's mismatch, and the kit's value is restored at the end. Low and high name the sign of the shift.
let pair_delvto = @m.xdut.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto]
set delvto = $&pair_delvto
alter @m.xdut.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $delvto - 1.45e-3
tran 0.5u 310u
meas tran vref_offset_low find v(vref) at=310u
alter @m.xdut.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $delvto + 1.45e-3
tran 0.5u 310u
meas tran vref_offset_high find v(vref) at=310u
alter @m.xdut.xmpaira.msky130_fd_pr__pfet_g5v0d10v5[delvto] = $delvto
.endc"}
