* vout after a load step at 1 us: a 500 kHz ring with damping ratio zeta about 1.8 V
.param zeta=0.5
bvout vout 0 v = 1.8 - (time > 1u) * 10m * exp(-zeta / sqrt(1 - zeta * zeta) * pi * (time - 1u) / 1u) * sin(pi * (time - 1u) / 1u)
iload vout 0 dc 10u
.end
