v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=vin dir=inout}
L 7 -100 -40 -60 -40 {}
T {vin} -55 -46 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vss dir=inout}
L 7 -100 40 -60 40 {}
T {vss} -55 34 0 0 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vout dir=inout}
L 7 60 -40 100 -40 {}
T {vout} 55 -46 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=sense dir=inout}
L 7 60 0 100 0 {}
T {sense} 55 -6 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vref dir=out}
L 7 60 40 100 40 {}
T {vref} 55 34 0 1 0.2 0.2 {}
T {@symname} -40 75 0 0 0.3 0.3 {}
T {@name} -40 -95 0 0 0.3 0.3 {}
