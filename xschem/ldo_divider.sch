v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -100 0 0 {name=p1 lab=sense}
C {iopin.sym} -200 -60 0 0 {name=p2 lab=fb}
C {iopin.sym} -200 -20 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RD1
L=divider_top_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=lRD1p sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=lRD1m sig_type=std_logic lab=vss}
C {lab_pin.sym} -20 0 0 0 {name=lRD1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 100 0 0 0 {name=RT1
L=divider_top_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 100 -30 0 0 {name=lRT1p sig_type=std_logic lab=sense}
C {lab_pin.sym} 100 30 0 0 {name=lRT1m sig_type=std_logic lab=t1}
C {lab_pin.sym} 80 0 0 0 {name=lRT1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=RT2
L=divider_top_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=lRT2p sig_type=std_logic lab=t1}
C {lab_pin.sym} 200 30 0 0 {name=lRT2m sig_type=std_logic lab=t2}
C {lab_pin.sym} 180 0 0 0 {name=lRT2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 300 0 0 0 {name=RT3
L=divider_top_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 300 -30 0 0 {name=lRT3p sig_type=std_logic lab=t2}
C {lab_pin.sym} 300 30 0 0 {name=lRT3m sig_type=std_logic lab=t3}
C {lab_pin.sym} 280 0 0 0 {name=lRT3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 0 0 0 {name=RT4
L=divider_top_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=lRT4p sig_type=std_logic lab=t3}
C {lab_pin.sym} 400 30 0 0 {name=lRT4m sig_type=std_logic lab=t4}
C {lab_pin.sym} 380 0 0 0 {name=lRT4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 500 0 0 0 {name=RT5
L=divider_top_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 500 -30 0 0 {name=lRT5p sig_type=std_logic lab=t4}
C {lab_pin.sym} 500 30 0 0 {name=lRT5m sig_type=std_logic lab=t5}
C {lab_pin.sym} 480 0 0 0 {name=lRT5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 0 0 0 {name=RT6
L=divider_top_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 600 -30 0 0 {name=lRT6p sig_type=std_logic lab=t5}
C {lab_pin.sym} 600 30 0 0 {name=lRT6m sig_type=std_logic lab=fb}
C {lab_pin.sym} 580 0 0 0 {name=lRT6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 700 0 0 0 {name=RB1
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 700 -30 0 0 {name=lRB1p sig_type=std_logic lab=fb}
C {lab_pin.sym} 700 30 0 0 {name=lRB1m sig_type=std_logic lab=b1}
C {lab_pin.sym} 680 0 0 0 {name=lRB1b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 0 0 0 {name=RB2
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=lRB2p sig_type=std_logic lab=b1}
C {lab_pin.sym} 800 30 0 0 {name=lRB2m sig_type=std_logic lab=b2}
C {lab_pin.sym} 780 0 0 0 {name=lRB2b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 900 0 0 0 {name=RB3
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 900 -30 0 0 {name=lRB3p sig_type=std_logic lab=b2}
C {lab_pin.sym} 900 30 0 0 {name=lRB3m sig_type=std_logic lab=b3}
C {lab_pin.sym} 880 0 0 0 {name=lRB3b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 0 0 0 {name=RB4
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1000 -30 0 0 {name=lRB4p sig_type=std_logic lab=b3}
C {lab_pin.sym} 1000 30 0 0 {name=lRB4m sig_type=std_logic lab=b4}
C {lab_pin.sym} 980 0 0 0 {name=lRB4b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1100 0 0 0 {name=RB5
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1100 -30 0 0 {name=lRB5p sig_type=std_logic lab=b4}
C {lab_pin.sym} 1100 30 0 0 {name=lRB5m sig_type=std_logic lab=b5}
C {lab_pin.sym} 1080 0 0 0 {name=lRB5b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 0 0 0 {name=RB6
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=lRB6p sig_type=std_logic lab=b5}
C {lab_pin.sym} 1200 30 0 0 {name=lRB6m sig_type=std_logic lab=b6}
C {lab_pin.sym} 1180 0 0 0 {name=lRB6b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1300 0 0 0 {name=RB7
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1300 -30 0 0 {name=lRB7p sig_type=std_logic lab=b6}
C {lab_pin.sym} 1300 30 0 0 {name=lRB7m sig_type=std_logic lab=b7}
C {lab_pin.sym} 1280 0 0 0 {name=lRB7b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 0 0 0 {name=RB8
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1400 -30 0 0 {name=lRB8p sig_type=std_logic lab=b7}
C {lab_pin.sym} 1400 30 0 0 {name=lRB8m sig_type=std_logic lab=b8}
C {lab_pin.sym} 1380 0 0 0 {name=lRB8b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1500 0 0 0 {name=RB9
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1500 -30 0 0 {name=lRB9p sig_type=std_logic lab=b8}
C {lab_pin.sym} 1500 30 0 0 {name=lRB9m sig_type=std_logic lab=b9}
C {lab_pin.sym} 1480 0 0 0 {name=lRB9b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 0 0 0 {name=RB10
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=lRB10p sig_type=std_logic lab=b9}
C {lab_pin.sym} 1600 30 0 0 {name=lRB10m sig_type=std_logic lab=b10}
C {lab_pin.sym} 1580 0 0 0 {name=lRB10b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1700 0 0 0 {name=RB11
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1700 -30 0 0 {name=lRB11p sig_type=std_logic lab=b10}
C {lab_pin.sym} 1700 30 0 0 {name=lRB11m sig_type=std_logic lab=b11}
C {lab_pin.sym} 1680 0 0 0 {name=lRB11b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1800 0 0 0 {name=RB12
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1800 -30 0 0 {name=lRB12p sig_type=std_logic lab=b11}
C {lab_pin.sym} 1800 30 0 0 {name=lRB12m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1780 0 0 0 {name=lRB12b sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1900 0 0 0 {name=RD2
L=divider_bottom_l
model=res_high_po_2p85
spiceprefix=X
mult=1}
C {lab_pin.sym} 1900 -30 0 0 {name=lRD2p sig_type=std_logic lab=vss}
C {lab_pin.sym} 1900 30 0 0 {name=lRD2m sig_type=std_logic lab=vss}
C {lab_pin.sym} 1880 0 0 0 {name=lRD2b sig_type=std_logic lab=vss}
C {code.sym} 0 -200 0 0 {name=params only_toplevel=false value=".include ../../xschem/ldo_params.spice"}
