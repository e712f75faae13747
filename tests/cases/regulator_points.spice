* regulator at single operating points, the second simulation of the dc bench's line and load regulation
.include ../../build/netlist/ldo.spice
vvin vin 0 {vdd}
xregulator vin 0 vout vout vref ldo
iload vout 0 10u
.control
* Ten digits are printed, since each regulation figure is a difference of a few millivolts.
set numdgt = 10

* load at the run's supply
op
let light_v = v(vout)
print light_v
alter iload dc = 1m
op
let heavy_v = v(vout)
print heavy_v

* line at 1 mA and at 10 uA
alter vvin dc = 2.5
op
let heavy_low_v = v(vout)
print heavy_low_v
alter vvin dc = 5.0
op
let heavy_high_v = v(vout)
print heavy_high_v
alter iload dc = 10u
op
let light_high_v = v(vout)
print light_high_v
alter vvin dc = 2.5
op
let light_low_v = v(vout)
print light_low_v
.endc
.end
