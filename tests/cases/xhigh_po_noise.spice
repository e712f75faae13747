* one LNA load of res_xhigh_po at 0.9 V, noise density in V^2/Hz at 10 kHz
.include ../../xschem/lna_params.spice
vbias bias 0 dc 0.9 ac 1
* The 1 MH inductor passes the bias and leaves the resistor open at 10 kHz without adding noise of its own.
lfeed bias load 1e6
xload load 0 0 sky130_fd_pr__res_xhigh_po w=lna_load_w l=lna_load_l
.control
op
let load_ohm = v(load) / -i(vbias)
print load_ohm
noise v(load) vbias lin 1 10k 10k
setplot noise1
let noise_psd = onoise_spectrum^2
print noise_psd
.endc
.end
