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
C {vsource.sym} -450 0 0 0 {name=vloop value="dc 0 ac 0" savecurrent=false}
C {lab_pin.sym} -450 -30 0 0 {name=l7 sig_type=std_logic lab=xdut.stage_gate}
C {lab_pin.sym} -450 30 0 0 {name=l8 sig_type=std_logic lab=xdut.y}
C {isource.sym} -300 0 0 0 {name=iloop value="dc 0 ac 0"}
C {lab_pin.sym} -300 -30 0 0 {name=l9 sig_type=std_logic lab=0}
C {lab_pin.sym} -300 30 0 0 {name=l10 sig_type=std_logic lab=xdut.stage_gate}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* reference, supply current, PSRR, noise and the op amp's loop gain at the run's temperature and supply, then the drift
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

* loop gain of the op amp, broken at the tie RLOOPTIE between y and the second stage's gate
* vloop lies across the tie, so it injects in series, and with its ac at 0 the tie has no voltage across it and vloop carries the whole current of the loop.
* iloop injects into the gate side, so the gate takes what vloop does not carry back to y. T is (Tv Ti - 1) / (Tv + Ti + 2), as in the regulator's ac bench.
alter @vvin[acmag] = 0
alter @vloop[acmag] = 1
alter @iloop[acmag] = 0
ac dec 40 1 100meg
let tv = -v(xdut.y) / v(xdut.stage_gate)
set voltage_plot = $curplot

alter @vloop[acmag] = 0
alter @iloop[acmag] = 1
ac dec 40 1 100meg
let ti = i(vloop) / (1 - i(vloop))
let loop = (\{$voltage_plot\}.tv * ti - 1) / (\{$voltage_plot\}.tv + ti + 2)
let loop_db = db(loop)
let loop_deg = cph(loop) * 180 / pi
meas ac loop_ugf_hz when loop_db=0 fall=1
meas ac loop_ugf_deg find loop_deg when loop_db=0 fall=1
let loop_pm_deg = 180 + loop_ugf_deg
print loop_pm_deg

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
