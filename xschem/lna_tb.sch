v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lna.sym} 0 300 0 0 {name=xdut}
C {lab_pin.sym} -100 240 0 0 {name=l1 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 280 0 0 {name=l2 sig_type=std_logic lab=inp}
C {lab_pin.sym} -100 320 0 0 {name=l3 sig_type=std_logic lab=inn}
C {lab_pin.sym} -100 340 0 0 {name=l4 sig_type=std_logic lab=bias}
C {lab_pin.sym} -100 360 0 0 {name=l5 sig_type=std_logic lab=0}
C {lab_pin.sym} 100 280 0 1 {name=l6 sig_type=std_logic lab=outp}
C {lab_pin.sym} 100 320 0 1 {name=l7 sig_type=std_logic lab=outn}
C {capa.sym} 200 500 0 0 {name=C1 m=1 value=1p}
C {lab_pin.sym} 200 470 0 1 {name=l8 sig_type=std_logic lab=outp}
C {lab_pin.sym} 200 530 0 1 {name=l9 sig_type=std_logic lab=0}
C {capa.sym} 300 500 0 0 {name=C2 m=1 value=1p}
C {lab_pin.sym} 300 470 0 1 {name=l10 sig_type=std_logic lab=outn}
C {lab_pin.sym} 300 530 0 1 {name=l11 sig_type=std_logic lab=0}
C {vsource.sym} -600 0 0 0 {name=vvdd value=1.8 savecurrent=false}
C {lab_pin.sym} -600 -30 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -600 30 0 0 {name=l13 sig_type=std_logic lab=0}
C {isource.sym} -450 0 0 0 {name=ibias value=6u}
C {lab_pin.sym} -450 -30 0 0 {name=l14 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -450 30 0 0 {name=l15 sig_type=std_logic lab=bias}
C {vsource.sym} -300 0 0 0 {name=vcm value=0.9 savecurrent=false}
C {lab_pin.sym} -300 -30 0 0 {name=l16 sig_type=std_logic lab=cm}
C {lab_pin.sym} -300 30 0 0 {name=l17 sig_type=std_logic lab=0}
C {vsource.sym} -150 0 0 0 {name=vdiff value="dc 0 ac 1" savecurrent=false}
C {lab_pin.sym} -150 -30 0 0 {name=l18 sig_type=std_logic lab=diff}
C {lab_pin.sym} -150 30 0 0 {name=l19 sig_type=std_logic lab=0}
C {vcvs.sym} 50 0 0 0 {name=einp value=0.5}
C {lab_pin.sym} 50 -30 0 1 {name=l20 sig_type=std_logic lab=inp}
C {lab_pin.sym} 50 30 0 1 {name=l21 sig_type=std_logic lab=cm}
C {lab_pin.sym} 10 -20 0 0 {name=l22 sig_type=std_logic lab=diff}
C {lab_pin.sym} 10 20 0 0 {name=l23 sig_type=std_logic lab=0}
C {vcvs.sym} 200 0 0 0 {name=einn value=-0.5}
C {lab_pin.sym} 200 -30 0 1 {name=l24 sig_type=std_logic lab=inn}
C {lab_pin.sym} 200 30 0 1 {name=l25 sig_type=std_logic lab=cm}
C {lab_pin.sym} 160 -20 0 0 {name=l26 sig_type=std_logic lab=diff}
C {lab_pin.sym} 160 20 0 0 {name=l27 sig_type=std_logic lab=0}
C {code.sym} -600 -300 0 0 {name=control only_toplevel=false value="* figures of the LNA at the bench's bias, xm1 standing for the input pair
.control
op

* one input transistor
let id_ua = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[id] * 1e6
let gm_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gm] * 1e6
let gds_us = @m.xdut.xm1.msky130_fd_pr__nfet_01v8[gds] * 1e6
* ngspice's BSIM4 cgs, cgd and cdd leave out the overlaps and the drain junction, so they are added to give what an ac run sees.
let cgs_ff = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgso] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgs]) * 1e15
let cgd_ff = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgdo] - @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgd]) * 1e15
let cdd_ff = (@m.xdut.xm1.msky130_fd_pr__nfet_01v8[cdd] + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[cgdo] + @m.xdut.xm1.msky130_fd_pr__nfet_01v8[capbd]) * 1e15

* one load
* The kit's head resistor at the output end carries the load current against its positive sense.
let rload_ohm = (v(vdd) - v(outp)) / -@r.xdut.xr1.x0.rend1[i]
* The kit draws the capacitance to the body as a capacitor at each end, reported with its multiplier of 0.5 applied, so the sum is the whole device and half of it loads the output.
let cload_ff = (@c.xdut.xr1.x0.xc0.c0[capacitance] + @c.xdut.xr1.x0.xc1.c0[capacitance]) * 1e15
print id_ua gm_us gds_us cgs_ff cgd_ff cdd_ff rload_ohm cload_ff

* differential gain and bandwidth
ac dec 20 1k 1g
let gain = db(v(outp) - v(outn))
meas ac gain_db find gain at=1k
let drop = gain - gain_db
meas ac bw_hz when drop=-3

* input-referred noise, flicker part from the per-generator contributions
noise v(outp,outn) vdiff dec 20 1k 100meg 1
setplot noise1
let flicker = onoise.m.xdut.xm1.msky130_fd_pr__nfet_01v8.1overf^2
let flicker = flicker + onoise.m.xdut.xm2.msky130_fd_pr__nfet_01v8.1overf^2
let flicker = flicker + onoise.m.xdut.xm3.msky130_fd_pr__nfet_01v8.1overf^2
let flicker = flicker + onoise.m.xdut.xm4.msky130_fd_pr__nfet_01v8.1overf^2
let white = onoise_spectrum^2 - flicker

* spot frequency
* The spot is the lowest frequency at which flicker noise adds under 5 % to the rest, where the white prediction 8kT gamma/gm holds. The flicker corner moves with the pair's area, so no fixed frequency serves every sizing. A share still over that at 100 MHz is printed as found.
let last = length(frequency) - 1
let spot = 0
while spot < last and flicker[spot] >= 0.05 * white[spot]
  let spot = spot + 1
end
let spot_hz = frequency[spot]
let noise_psd = inoise_spectrum[spot]^2
let flicker_share = flicker[spot] / onoise_spectrum[spot]^2
print spot_hz noise_psd flicker_share
.endc"}
