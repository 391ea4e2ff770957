v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caval_bias} -400 -560 0 0 0.4 0.4 {}
C {opin.sym} -400 -480 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -450 0 0 {name=p2 lab=ready}
C {iopin.sym} -400 -420 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -390 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -200 0 0 {name=MP1
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -170 0 1 {name=l1 lab=diode}
C {lab_pin.sym} 20 -230 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} -20 -200 0 0 {name=l3 lab=gate}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=vdd}
T {2/4 lvt: 1 uA at Vsg 0.74 V, headroom at 1.62 V} 110 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -200 0 0 {name=MP2
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 -170 0 1 {name=l5 lab=gate}
C {lab_pin.sym} 620 -230 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 580 -200 0 0 {name=l7 lab=gate}
C {lab_pin.sym} 620 -200 0 1 {name=l8 lab=vdd}
T {matches MP1} 710 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MN1
W=1
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l9 lab=diode}
C {lab_pin.sym} 20 130 0 1 {name=l10 lab=vss}
C {lab_pin.sym} -20 100 0 0 {name=l11 lab=diode}
C {lab_pin.sym} 20 100 0 1 {name=l12 lab=vss}
T {1/8, strong inversion (Vov 0.28 V), constant gm} 110 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MN2
W=4
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l13 lab=gate}
C {lab_pin.sym} 620 130 0 1 {name=l14 lab=degen}
C {lab_pin.sym} 580 100 0 0 {name=l15 lab=diode}
C {lab_pin.sym} 620 100 0 1 {name=l16 lab=vss}
T {4x MN1} 710 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 640 300 0 0 {name=RB L=280 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 640 270 0 1 {name=l17 lab=degen}
C {lab_pin.sym} 640 330 0 1 {name=l18 lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l19 lab=vss}
T {132 kOhm, 280 um of 0.69 um poly: 1.0 uA at tt} 730 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 -200 0 0 {name=MP3
W=2
L=4
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 -170 0 1 {name=l20 lab=ibias}
C {lab_pin.sym} 1220 -230 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 1180 -200 0 0 {name=l22 lab=gate}
C {lab_pin.sym} 1220 -200 0 1 {name=l23 lab=vdd}
T {1:1 copy, sources 1 uA into the amplifier diode} 1310 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -400 0 0 {name=MP5
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -370 0 1 {name=l24 lab=pullup}
C {lab_pin.sym} 1820 -430 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1780 -400 0 0 {name=l26 lab=vss}
C {lab_pin.sym} 1820 -400 0 1 {name=l27 lab=vdd}
T {two 0.42/20 in series: weak pull-up,
0.27 uA at tt, well below the MN4 copy} 1910 -420 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=MP4
W=0.42
L=20
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 -170 0 1 {name=l28 lab=sense}
C {lab_pin.sym} 1820 -230 0 1 {name=l29 lab=pullup}
C {lab_pin.sym} 1780 -200 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 1820 -200 0 1 {name=l31 lab=vdd}
T {second half of the pull-up stack} 1910 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 100 0 0 {name=MN4
W=2
L=8
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1820 70 0 1 {name=l32 lab=sense}
C {lab_pin.sym} 1820 130 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1780 100 0 0 {name=l34 lab=diode}
C {lab_pin.sym} 1820 100 0 1 {name=l35 lab=vss}
T {2x MN1: 2 uA copy pulls sense low once the core runs} 1910 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=MN5
W=0.42
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 70 0 1 {name=l36 lab=gate}
C {lab_pin.sym} 1220 130 0 1 {name=l37 lab=diode}
C {lab_pin.sym} 1180 100 0 0 {name=l38 lab=sense}
C {lab_pin.sym} 1220 100 0 1 {name=l39 lab=vss}
T {0.42/1 start-up: sense high pulls gate down and diode up
Vgs -0.8 V once the core runs} 1310 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2100 -50 0 0 {name=CU model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {lab_pin.sym} 2100 -80 0 1 {name=l40 lab=sense}
C {lab_pin.sym} 2100 -20 0 1 {name=l41 lab=vdd}
T {0.2 pF to vdd: holds sense high through a 1 us ramp,
so ready stays low until the core conducts} 2190 -70 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 -200 0 0 {name=MPI1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 -170 0 1 {name=l42 lab=sharp}
C {lab_pin.sym} 2420 -230 0 1 {name=l43 lab=vdd}
C {lab_pin.sym} 2380 -200 0 0 {name=l44 lab=sense}
C {lab_pin.sym} 2420 -200 0 1 {name=l45 lab=vdd}
T {1/1: long gate limits crowbar current while sense moves slowly} 2510 -220 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 100 0 0 {name=MNI1
W=1
L=1
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 2420 70 0 1 {name=l46 lab=sharp}
C {lab_pin.sym} 2420 130 0 1 {name=l47 lab=vss}
C {lab_pin.sym} 2380 100 0 0 {name=l48 lab=sense}
C {lab_pin.sym} 2420 100 0 1 {name=l49 lab=vss}
T {1/1} 2510 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 3000 -200 0 0 {name=MPI2
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 -170 0 1 {name=l50 lab=ready_n}
C {lab_pin.sym} 3020 -230 0 1 {name=l51 lab=vdd}
C {lab_pin.sym} 2980 -200 0 0 {name=l52 lab=sharp}
C {lab_pin.sym} 3020 -200 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3000 100 0 0 {name=MNI2
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3020 70 0 1 {name=l54 lab=ready_n}
C {lab_pin.sym} 3020 130 0 1 {name=l55 lab=vss}
C {lab_pin.sym} 2980 100 0 0 {name=l56 lab=sharp}
C {lab_pin.sym} 3020 100 0 1 {name=l57 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=MPI3
W=2
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 -170 0 1 {name=l58 lab=ready}
C {lab_pin.sym} 3620 -230 0 1 {name=l59 lab=vdd}
C {lab_pin.sym} 3580 -200 0 0 {name=l60 lab=ready_n}
C {lab_pin.sym} 3620 -200 0 1 {name=l61 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 3600 100 0 0 {name=MNI3
W=1
L=0.15
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 3620 70 0 1 {name=l62 lab=ready}
C {lab_pin.sym} 3620 130 0 1 {name=l63 lab=vss}
C {lab_pin.sym} 3580 100 0 0 {name=l64 lab=ready_n}
C {lab_pin.sym} 3620 100 0 1 {name=l65 lab=vss}
T {estimated wire loads} -600 620 0 0 0.25 0.25 {}
C {capa.sym} -300 700 0 0 {name=CW1 m=1 value=20f}
C {lab_pin.sym} -300 670 0 1 {name=l66 lab=gate}
C {lab_pin.sym} -300 730 0 1 {name=l67 lab=vss}
C {capa.sym} -210 700 0 0 {name=CW2 m=1 value=20f}
C {lab_pin.sym} -210 670 0 1 {name=l68 lab=diode}
C {lab_pin.sym} -210 730 0 1 {name=l69 lab=vss}
C {capa.sym} -120 700 0 0 {name=CW3 m=1 value=20f}
C {lab_pin.sym} -120 670 0 1 {name=l70 lab=degen}
C {lab_pin.sym} -120 730 0 1 {name=l71 lab=vss}
C {capa.sym} -30 700 0 0 {name=CW4 m=1 value=10f}
C {lab_pin.sym} -30 670 0 1 {name=l72 lab=sense}
C {lab_pin.sym} -30 730 0 1 {name=l73 lab=vss}
C {capa.sym} 60 700 0 0 {name=CW5 m=1 value=50f}
C {lab_pin.sym} 60 670 0 1 {name=l74 lab=ibias}
C {lab_pin.sym} 60 730 0 1 {name=l75 lab=vss}
C {capa.sym} 150 700 0 0 {name=CW6 m=1 value=20f}
C {lab_pin.sym} 150 670 0 1 {name=l76 lab=ready}
C {lab_pin.sym} 150 730 0 1 {name=l77 lab=vss}
C {code.sym} 0 -600 0 0 {name=START only_toplevel=false value="* Start the beta multiplier near its working point, away from its zero-current state.
.nodeset v(ibias)=0.58 v(diode)=0.82 v(gate)=\{vdd-0.745\}"}
