v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -50 80 -50 {}
L 4 -80 50 80 50 {}
L 4 -80 -50 -80 50 {}
L 4 80 -50 80 50 {}
B 5 97.5 -32.5 102.5 -27.5 {name=ibias dir=out}
L 4 80 -30 100 -30 {}
T {ibias} 75 -36 0 1 0.2 0.2 {}
B 5 97.5 -12.5 102.5 -7.5 {name=ready dir=out}
L 4 80 -10 100 -10 {}
T {ready} 75 -16 0 1 0.2 0.2 {}
B 5 97.5 7.5 102.5 12.5 {name=hold dir=out}
L 4 80 10 100 10 {}
T {hold} 75 4 0 1 0.2 0.2 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=vsw dir=in}
L 4 -100 -30 -80 -30 {}
T {vsw} -75 -36 0 0 0.2 0.2 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=vref dir=in}
L 4 -100 -10 -80 -10 {}
T {vref} -75 -16 0 0 0.2 0.2 {}
B 5 -102.5 7.5 -97.5 12.5 {name=vdd dir=inout}
L 4 -100 10 -80 10 {}
T {vdd} -75 4 0 0 0.2 0.2 {}
B 5 -102.5 27.5 -97.5 32.5 {name=vss dir=inout}
L 4 -100 30 -80 30 {}
T {vss} -75 24 0 0 0.2 0.2 {}
T {@symname} -40 55 0 0 0.25 0.25 {}
T {@name} -40 -70 0 0 0.2 0.2 {}
