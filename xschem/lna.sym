v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=vdd dir=inout}
L 7 -100 -60 -60 -60 {}
T {vdd} -55 -66 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 7 -100 60 -60 60 {}
T {vss} -55 54 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=inp dir=in}
L 7 -100 -20 -60 -20 {}
T {inp} -55 -26 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=inn dir=in}
L 7 -100 20 -60 20 {}
T {inn} -55 14 0 0 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outp dir=out}
L 7 60 -20 100 -20 {}
T {outp} 55 -26 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=outn dir=out}
L 7 60 20 100 20 {}
T {outn} 55 14 0 1 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=bias dir=inout}
L 7 -100 40 -60 40 {}
T {bias} -55 34 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.3 0.3 {}
T {@name} -40 -105 0 0 0.3 0.3 {}
