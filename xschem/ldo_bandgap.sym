v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -50 60 -50 {}
L 4 -60 50 60 50 {}
L 4 -60 -50 -60 50 {}
L 4 60 -50 60 50 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vin dir=inout}
L 7 -100 -20 -60 -20 {}
T {vin} -55 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=vss dir=inout}
L 7 -100 20 -60 20 {}
T {vss} -55 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=vref dir=out}
L 7 60 -20 100 -20 {}
T {vref} 55 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=hold dir=out}
L 7 60 20 100 20 {}
T {hold} 55 14 0 1 0.2 0.2 {}
T {@symname} -40 55 0 0 0.3 0.3 {}
T {@name} -40 -75 0 0 0.3 0.3 {}
