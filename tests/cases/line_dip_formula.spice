* vout of the step bench as a formula: a rise of 20 mV with vin, a dip of 300 mV at 30 us, and after the fall of vin at 65 us a dip of light_dip at 10 uA and heavy_dip at 1 mA, each dip flat for 1 us
.param light_dip=0.1 heavy_dip=0.1
vvin vin 0 dc 3.3 pulse(3.3 3.3 5u 1u 1u 59u 200u)
iload 0 load dc 10u pulse(10u 1m 5u 1u 1u 59u 200u)
rload load 0 1k
bvout vout 0 v = 1.8 + 20m * min(1, max(0, (time - 5u) / 1u))
+ - 0.3 * min(1, max(0, 1 - (abs(time - 30u) - 0.5u) / 2u))
+ - (v(load) > 0.5 ? heavy_dip : light_dip) * min(1, max(0, 1 - (abs(time - 70u) - 0.5u) / 2u))
.end
