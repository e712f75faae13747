* substrate current of single 5 um fingers at high drain voltage, against the fit in dibsize/erroramp.py
vgn gn 0 0.9
vdn dn 0 4.0
xn2 dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
vgc gc 0 1.1
vdc dc 0 3.5
xn1 dc gc 0 0 sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
vgp gp 0 -0.9
vdp dp 0 -3.2
xp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 l=0.5 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058
.control
op
let n2_isub = abs(@m.xn2.msky130_fd_pr__nfet_g5v0d10v5[isub])
let n1_isub = abs(@m.xn1.msky130_fd_pr__nfet_g5v0d10v5[isub])
let p_isub = abs(@m.xp.msky130_fd_pr__pfet_g5v0d10v5[isub])
print n2_isub n1_isub p_isub
.endc
.end
