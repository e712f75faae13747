* bandgap under a 1 kHz ripple of 100 mV on vin, the second simulation of the bench's psrr_1k_db
.include ../../build/netlist/ldo_bandgap.spice
vvin vin 0 dc {vdd} sin({vdd} 0.1 1k)
xbandgap vin 0 vref hold ldo_bandgap
.options reltol=1e-5
.control
tran 1u 4m
meas tran top max v(vref) from=2m to=4m
meas tran bottom min v(vref) from=2m to=4m
let ripple_psrr_db = -20 * log10((top - bottom) / 0.2)
print ripple_psrr_db
.endc
.end
