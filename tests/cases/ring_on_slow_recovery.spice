* vout after a load step at 1 us: a 2.5 MHz ring on a 3 us recovery, every rebound under the final value
bvout vout 0 v = 1.8 - (time > 1u) * (10m * (exp(-(time - 1u) / 3u) - exp(-(time - 1u) / 50n)) + 4m * exp(-(time - 1u) / 1u) * sin(2 * pi * 2.5meg * (time - 1u)))
iload vout 0 dc 10u
.end
