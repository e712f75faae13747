* bandgap output noise at vref and ahead of the filter at vbg, 1 kHz, the second check of the bench's noise_1k_nv
.include ../../build/netlist/ldo_bandgap.spice
vvin vin 0 dc {vdd} ac 1
xbandgap vin 0 vref hold ldo_bandgap
.control
noise v(vref) vvin lin 1 1k 1k
setplot noise1
let vref_nv = onoise_spectrum * 1e9
print vref_nv
destroy all
noise v(xbandgap.vbg) vvin lin 1 1k 1k
setplot noise1
let vbg_nv = onoise_spectrum * 1e9
print vbg_nv
.endc
.end
