v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=C1 model=cap_mim_m3_1
W=cout_w
L=cout_l
MF='cout_columns*cout_rows'
spiceprefix=X}
C {iopin.sym} 0 -30 0 0 {name=p1 lab=vout}
C {iopin.sym} 0 30 0 0 {name=p2 lab=vss}
C {code.sym} 0 -200 0 0 {name=params only_toplevel=false value=".include ../../xschem/ldo_params.spice"}
