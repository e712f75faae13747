* local loop of the regulator through Cc, the cascode, node A, stage two and the pass device, with fb, vref and the error amplifier's bias generator held at ac ground, output impedance at vout for the model's local pair
.include ../../build/netlist/ldo.spice
vvin vin 0 {vdd}
xdut vin 0 vout vout vref ldo
iload vout 0 {load}
* Each hold is 1 F to ground, open at dc, so that the divider, the bandgap and the bias loop still set
* the operating point while the ac leaves only the local loop closed.
choldfb xdut.fb 0 1
choldvref vref 0 1
choldo xdut.xerroramp.o 0 1
choldr xdut.xerroramp.r 0 1
choldod xdut.xerroramp.od 0 1
choldot xdut.xerroramp.ot 0 1
choldnbf xdut.xerroramp.nbf 0 1
iprobe 0 vout dc 0 ac 1
.control
op
let vout_dc = v(vout)
print vout_dc
ac dec 100 100k 20meg
let points = length(frequency)
print points
wrdata local_loop.txt v(vout)
.endc
.end
