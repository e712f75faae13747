v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo.sym} 0 300 0 0 {name=xdut}
C {lab_pin.sym} -100 260 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 340 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 260 0 1 {name=l3 sig_type=std_logic lab=vout}
C {lab_pin.sym} 100 300 0 1 {name=l4 sig_type=std_logic lab=vout}
C {lab_pin.sym} 100 340 0 1 {name=l5 sig_type=std_logic lab=vref}
C {vsource.sym} -600 0 0 0 {name=vvin value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l6 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l7 sig_type=std_logic lab=0}
C {isource.sym} -450 0 0 0 {name=iload value=10u}
C {lab_pin.sym} -450 -30 0 0 {name=l8 sig_type=std_logic lab=vout}
C {lab_pin.sym} -450 30 0 0 {name=l9 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* output noise from 10 Hz to 100 kHz at 10 uA and 1 mA, and the bandgap's share of it
.control

* output noise at each load
* Each analysis is followed by destroy all, so that the next one again writes its spectrum to noise1 and its integral to noise2.
foreach load 10u 1m
  alter iload dc = $load
  noise v(vout) vvin dec 50 10 100k
  setplot noise2
  let vn_uvrms = onoise_total * 1e6
  print vn_uvrms
  destroy all
end

* bandgap share, the noise at vref through the divider's gain of 1.5
noise v(vref) vvin dec 50 10 100k
setplot noise2
let bandgap_uvrms = 1.5 * onoise_total * 1e6
print bandgap_uvrms
.endc"}
