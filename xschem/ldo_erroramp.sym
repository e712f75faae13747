v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -90 60 -90 {}
L 4 -60 90 60 90 {}
L 4 -60 -90 -60 90 {}
L 4 60 -90 60 90 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vin dir=inout}
L 7 -100 -60 -60 -60 {}
T {vin} -55 -66 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 7 -100 60 -60 60 {}
T {vss} -55 54 0 0 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vref dir=in}
L 7 -100 -30 -60 -30 {}
T {vref} -55 -36 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=sense dir=in}
L 7 -100 0 -60 0 {}
T {sense} -55 -6 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=fb dir=in}
L 7 -100 30 -60 30 {}
T {fb} -55 24 0 0 0.2 0.2 {}
B 5 97.5 -32.5 102.5 -27.5 {name=gate dir=out}
L 7 60 -30 100 -30 {}
T {gate} 55 -36 0 1 0.2 0.2 {}
B 5 97.5 27.5 102.5 32.5 {name=hold dir=in}
L 7 60 30 100 30 {}
T {hold} 55 24 0 1 0.2 0.2 {}
T {@symname} -40 95 0 0 0.3 0.3 {}
T {@name} -40 -115 0 0 0.3 0.3 {}
