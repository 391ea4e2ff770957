v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
L 4 -100 -40 -80 -40 {}
T {inn} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=out dir=out}
L 4 80 -60 100 -60 {}
T {out} 75 -66 0 1 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=ibias dir=in}
L 4 -100 -20 -80 -20 {}
T {ibias} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=hold dir=in}
L 4 -100 0 -80 0 {}
T {hold} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=ready dir=in}
L 4 -100 20 -80 20 {}
T {ready} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=vdd dir=inout}
L 4 -100 40 -80 40 {}
T {vdd} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=vss dir=inout}
L 4 -100 60 -80 60 {}
T {vss} -75 54 0 0 0.2 0.2 {}
T {@symname} -40 85 0 0 0.25 0.25 {}
T {@name} -40 -100 0 0 0.2 0.2 {}
