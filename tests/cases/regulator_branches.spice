* regulator cells wired as in the top cell with an ammeter in each quiescent branch, the second count of the dc bench's quiescent current
.include ../../build/netlist/ldo_bandgap.spice
.include ../../build/netlist/ldo_erroramp.spice
.include ../../build/netlist/ldo_pass.spice
.include ../../build/netlist/ldo_divider.spice
.include ../../build/netlist/ldo_cout.spice
vvin vin 0 {vdd}
vbandgap vin bandgap_vin 0
verroramp vin erroramp_vin 0
vdivider vout divider_sense 0
xbandgap bandgap_vin 0 vref hold ldo_bandgap
xerroramp erroramp_vin 0 vref vout fb gate hold ldo_erroramp
xpass vin gate vout ldo_pass
xdivider divider_sense fb 0 ldo_divider
xcout vout 0 ldo_cout
iload vout 0 10u
.control
op
let bandgap_ua = i(vbandgap) * 1e6
let erroramp_ua = i(verroramp) * 1e6
let divider_ua = i(vdivider) * 1e6
print bandgap_ua erroramp_ua divider_ua
.endc
.end
