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
L 4 -100 130 100 130 {}
L 4 -100 -10 -100 130 {}
L 4 100 -10 100 130 {}
L 7 -120 10 -100 10 {}
B 5 -122.5 7.5 -117.5 12.5 {name=vref dir=inout}
T {vref} -95 5 0 0 0.15 0.15 {}
L 7 -120 30 -100 30 {}
B 5 -122.5 27.5 -117.5 32.5 {name=lo dir=inout}
T {lo} -95 25 0 0 0.15 0.15 {}
L 7 -120 50 -100 50 {}
B 5 -122.5 47.5 -117.5 52.5 {name=hi dir=inout}
T {hi} -95 45 0 0 0.15 0.15 {}
L 7 -120 70 -100 70 {}
B 5 -122.5 67.5 -117.5 72.5 {name=vss dir=inout}
T {vss} -95 65 0 0 0.15 0.15 {}
L 7 -120 90 -100 90 {}
B 5 -122.5 87.5 -117.5 92.5 {name=gate_lo[6:0] dir=in}
T {gate_lo[6:0]} -95 85 0 0 0.15 0.15 {}
L 7 -120 110 -100 110 {}
B 5 -122.5 107.5 -117.5 112.5 {name=gate_hi[6:0] dir=in}
T {gate_hi[6:0]} -95 105 0 0 0.15 0.15 {}
T {@symname} -50 135 0 0 0.2 0.2 {}
T {@name} -50 -30 0 0 0.2 0.2 {}
