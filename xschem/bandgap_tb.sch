v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ldo_bandgap.sym} 0 300 0 0 {name=xdut}
C {lab_pin.sym} -100 280 0 0 {name=l1 sig_type=std_logic lab=vin}
C {lab_pin.sym} -100 320 0 0 {name=l2 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 280 0 1 {name=l3 sig_type=std_logic lab=vref}
C {lab_pin.sym} 100 320 0 1 {name=l4 sig_type=std_logic lab=hold}
C {vsource.sym} -600 0 0 0 {name=vvin value="dc \{vdd\} ac 1" savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l5 sig_type=std_logic lab=vin}
C {lab_pin.sym} -600 30 0 0 {name=l6 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* reference, supply current, PSRR and noise at the run's temperature and supply, then the drift
.control
op
let vref = v(vref)
let iq_ua = -i(vvin) * 1e6
print vref iq_ua

ac lin 1 1k 1k
let psrr_1k_db = -db(v(vref))
print psrr_1k_db

noise v(vref) vvin lin 1 1k 1k
setplot noise1
let noise_1k_nv = onoise_spectrum * 1e9
print noise_1k_nv

* drift over temperature
* The sweep sets option temp, which overrides the run's own temperature for the rest of the deck, so it comes last.
set vrefs = ( )
foreach celsius -40 27 125
  option temp=$celsius
  op
  let vref_now = v(vref)
  set vrefs = ( $vrefs $&vref_now )
end
let drift = vector(3)
let index = 0
foreach value $vrefs
  let drift[index] = $value
  let index = index + 1
end
let drift_mv = (vecmax(drift) - vecmin(drift)) * 1e3
print drift_mv
.endc"}
