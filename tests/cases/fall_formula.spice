* vout of the fall bench as a formula: 1.8 V but for a notch of light_drop at 10 uA and heavy_drop at 1 mA, flat for 0.4 us about 1066 us, 1 ms after the end of the fall of vin
.param light_drop=0 heavy_drop=0
vvin vin 0 dc 2.5 pulse(2.5 5.0 5u 1u 1u 59u 2000u)
iload 0 load dc 10u
rload load 0 1k
bvout vout 0 v = 1.8 - (v(load) > 0.5 ? heavy_drop : light_drop) * min(1, max(0, 1 - (abs(time - 1066u) - 0.2u) / 0.2u))
.end
