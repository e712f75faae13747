* vout after a load step at 1 us: a monotone 3 us recovery
bvout vout 0 v = 1.8 - (time > 1u) * 10m * (exp(-(time - 1u) / 3u) - exp(-(time - 1u) / 100n))
iload vout 0 dc 10u
.end
