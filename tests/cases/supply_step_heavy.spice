* regulator on the step bench's supply transient at 1 mA, vout written for the second reading of line_dip_mv
.include ../../build/netlist/ldo.spice
vvin vin 0 dc 2.5 pulse(2.5 5.0 5u 1u 1u 59u 200u)
xregulator vin 0 vout vout vref ldo
iload vout 0 dc 1m
.control
option noinit
tran 10n 125u
wrdata supply_step_heavy.txt v(vout)
.endc
.end
