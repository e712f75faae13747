* vout after a load step at 1 us: an overshoot that settles over 3 us without a ring
bvout vout 0 v = 1.8 + (time > 1u) * (5m * exp(-(time - 1u) / 3u) - 20m * exp(-(time - 1u) / 500n) + 15m * exp(-(time - 1u) / 100n))
iload vout 0 dc 10u
.end
