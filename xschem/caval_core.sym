v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -100 -10 100 -10 {}
L 4 -100 170 100 170 {}
L 4 -100 -10 -100 170 {}
L 4 100 -10 100 170 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vref dir=inout}
T {vref} -95 5 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=vss dir=inout}
T {vss} -95 25 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=s[9:0] dir=in}
T {s[9:0]} -95 65 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=sb[9:0] dir=in}
T {sb[9:0]} -95 85 0 0 0.15 0.15 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=y dir=inout}
T {y} -95 105 0 0 0.15 0.15 {}
L 7 -120 130 -100 130 {}
B 5 -122.5 127.5 -117.5 132.5 {name=gate_lo[6:0] dir=in}
T {gate_lo[6:0]} -95 125 0 0 0.15 0.15 {}
L 7 -120 150 -100 150 {}
B 5 -122.5 147.5 -117.5 152.5 {name=gate_hi[6:0] dir=in}
T {gate_hi[6:0]} -95 145 0 0 0.15 0.15 {}
T {@symname} -50 175 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
