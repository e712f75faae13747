v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -30 60 -30 {}
L 4 -60 30 60 30 {}
L 4 -60 -30 -60 30 {}
L 4 60 -30 60 30 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vout dir=inout}
L 7 -100 0 -60 0 {}
T {vout} -55 -6 0 0 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=vss dir=inout}
L 7 60 0 100 0 {}
T {vss} 55 -6 0 1 0 0.2 0.2 {}
T {@symname} -40 35 0 0 0.3 0.3 {}
T {@name} -40 -55 0 0 0.3 0.3 {}
