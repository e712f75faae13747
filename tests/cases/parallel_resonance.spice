* parallel resonance at 1.80 MHz with damping factor 0.490, driven by a current and written as the local loop deck writes vout
iprobe 0 out dc 0 ac 1
rshunt out 0 90.2
lshunt out 0 7.82u
cshunt out 0 1n
.control
op
let vout_dc = v(out)
print vout_dc
ac dec 100 100k 20meg
let points = length(frequency)
print points
wrdata local_loop.txt v(out)
.endc
.end
