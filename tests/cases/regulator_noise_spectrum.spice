* regulator output noise spectra at 10 uA and 1 mA, written to files for the second integration of the noise bench's vn_uvrms
.include ../../build/netlist/ldo.spice
vvin vin 0 dc {vdd} ac 1
xregulator vin 0 vout vout vref ldo
iload vout 0 10u
.control
foreach load 10u 1m
  alter iload dc = $load
  noise v(vout) vvin dec 50 10 100k
  setplot noise1
  wrdata spectrum_$load onoise_spectrum
  destroy all
end
.endc
.end
