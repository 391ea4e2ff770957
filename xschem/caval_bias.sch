v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caval_bias} -400 -560 0 0 0.4 0.4 {}
C {opin.sym} -400 -480 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 -450 0 0 {name=p2 lab=ready}
C {opin.sym} -400 -420 0 0 {name=p5 lab=hold}
C {ipin.sym} -400 -390 0 0 {name=p6 lab=vsw}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=vref}
C {iopin.sym} -400 -330 0 0 {name=p3 lab=vdd}
C {iopin.sym} -400 -300 0 0 {name=p4 lab=vss}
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
W=1
L=8
nf=1
mult=4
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
T {4 units of MN1, drawn as four fingers: the binned models make one 4 um device stronger} 710 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 300 0 0 {name=RB1 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 270 0 1 {name=lr1 lab=degen}
C {lab_pin.sym} 3640 330 0 1 {name=lr2 lab=rb1}
C {lab_pin.sym} 3620 300 0 0 {name=lb1 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 380 0 0 {name=RB2 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 350 0 1 {name=lr3 lab=rb1}
C {lab_pin.sym} 3640 410 0 1 {name=lr4 lab=rb2}
C {lab_pin.sym} 3620 380 0 0 {name=lb2 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 460 0 0 {name=RB3 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 430 0 1 {name=lr5 lab=rb2}
C {lab_pin.sym} 3640 490 0 1 {name=lr6 lab=rb3}
C {lab_pin.sym} 3620 460 0 0 {name=lb3 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 540 0 0 {name=RB4 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 510 0 1 {name=lr7 lab=rb3}
C {lab_pin.sym} 3640 570 0 1 {name=lr8 lab=rb4}
C {lab_pin.sym} 3620 540 0 0 {name=lb4 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 620 0 0 {name=RB5 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 590 0 1 {name=lr9 lab=rb4}
C {lab_pin.sym} 3640 650 0 1 {name=lr10 lab=rb5}
C {lab_pin.sym} 3620 620 0 0 {name=lb5 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 700 0 0 {name=RB6 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 670 0 1 {name=lr11 lab=rb5}
C {lab_pin.sym} 3640 730 0 1 {name=lr12 lab=rb6}
C {lab_pin.sym} 3620 700 0 0 {name=lb6 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 780 0 0 {name=RB7 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 750 0 1 {name=lr13 lab=rb6}
C {lab_pin.sym} 3640 810 0 1 {name=lr14 lab=rb7}
C {lab_pin.sym} 3620 780 0 0 {name=lb7 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 860 0 0 {name=RB8 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 830 0 1 {name=lr15 lab=rb7}
C {lab_pin.sym} 3640 890 0 1 {name=lr16 lab=rb8}
C {lab_pin.sym} 3620 860 0 0 {name=lb8 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 940 0 0 {name=RB9 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 910 0 1 {name=lr17 lab=rb8}
C {lab_pin.sym} 3640 970 0 1 {name=lr18 lab=rb9}
C {lab_pin.sym} 3620 940 0 0 {name=lb9 lab=vss}
C {sky130_fd_pr/res_high_po_0p69.sym} 3640 1020 0 0 {name=RB10 L=24 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 3640 990 0 1 {name=lr19 lab=rb9}
C {lab_pin.sym} 3640 1050 0 1 {name=lr20 lab=vss}
C {lab_pin.sym} 3620 1020 0 0 {name=lb10 lab=vss}
T {RB: ten segments of 0.69 um poly in series, as drawn, each with its own end contacts: 1.0 uA at tt} 3730 280 0 0 0.18 0.18 {}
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
C {lab_pin.sym} 3020 -170 0 1 {name=l50 lab=hold}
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
C {lab_pin.sym} 3020 70 0 1 {name=l54 lab=hold}
C {lab_pin.sym} 3020 130 0 1 {name=l55 lab=chain}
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
C {lab_pin.sym} 3580 -200 0 0 {name=l60 lab=hold}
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
C {lab_pin.sym} 3580 100 0 0 {name=l64 lab=hold}
C {lab_pin.sym} 3620 100 0 1 {name=l65 lab=vss}
T {supply and reference check} 0 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 900 0 0 {name=MC7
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
C {lab_pin.sym} 1820 870 0 1 {name=l901 lab=cmp}
C {lab_pin.sym} 1820 930 0 1 {name=l902 lab=vss}
C {lab_pin.sym} 1780 900 0 0 {name=l903 lab=sense}
C {lab_pin.sym} 1820 900 0 1 {name=l904 lab=vss}
T {holds cmp low until the core runs, so that ok cannot
set the latch in the moment the core starts} 1910 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 700 0 0 {name=MC5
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
C {lab_pin.sym} 20 670 0 1 {name=l901 lab=ctail}
C {lab_pin.sym} 20 730 0 1 {name=l902 lab=vss}
C {lab_pin.sym} -20 700 0 0 {name=l903 lab=diode}
C {lab_pin.sym} 20 700 0 1 {name=l904 lab=vss}
T {MN1 copy: 1 uA tail once the core runs} 110 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 700 0 0 {name=MC2
W=2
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
C {lab_pin.sym} 1220 670 0 1 {name=l905 lab=vdd}
C {lab_pin.sym} 1220 730 0 1 {name=l906 lab=ctail}
C {lab_pin.sym} 1180 700 0 0 {name=l907 lab=vref}
C {lab_pin.sym} 1220 700 0 1 {name=l908 lab=vss}
T {matches MC1} 1310 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 900 0 0 {name=MC6
W=0.5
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
C {lab_pin.sym} 1220 870 0 1 {name=l909 lab=cmp}
C {lab_pin.sym} 1220 930 0 1 {name=l910 lab=vss}
C {lab_pin.sym} 1180 900 0 0 {name=l911 lab=diode}
C {lab_pin.sym} 1220 900 0 1 {name=l912 lab=vss}
T {half the tail: cmp rises only once MC1 takes more than half,
and is pulled to vss whenever vsw is below vref or the supply is low} 1310 880 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 700 0 0 {name=MC1
W=2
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
C {lab_pin.sym} 620 670 0 1 {name=l905 lab=cmirror}
C {lab_pin.sym} 620 730 0 1 {name=l906 lab=ctail}
C {lab_pin.sym} 580 700 0 0 {name=l907 lab=vsw}
C {lab_pin.sym} 620 700 0 1 {name=l908 lab=vss}
T {pair: vsw against vref, 2/1 for a few mV of offset} 710 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 500 0 0 {name=MC3
W=1
L=2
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
C {lab_pin.sym} 620 470 0 1 {name=l913 lab=vdd}
C {lab_pin.sym} 620 530 0 1 {name=l914 lab=cmirror}
C {lab_pin.sym} 580 500 0 0 {name=l915 lab=cmirror}
C {lab_pin.sym} 620 500 0 1 {name=l916 lab=vdd}
T {lvt mirror load: leaves the pair 0.4 V at 1.4 V supply} 710 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 500 0 0 {name=MC4
W=1
L=2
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
C {lab_pin.sym} 1220 470 0 1 {name=l917 lab=vdd}
C {lab_pin.sym} 1220 530 0 1 {name=l918 lab=cmp}
C {lab_pin.sym} 1180 500 0 0 {name=l919 lab=cmirror}
C {lab_pin.sym} 1220 500 0 1 {name=l920 lab=vdd}
T {copies MC1's current into cmp} 1310 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1800 500 0 0 {name=MCP1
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
C {lab_pin.sym} 1820 470 0 1 {name=l921 lab=vdd}
C {lab_pin.sym} 1820 530 0 1 {name=l922 lab=ok_n}
C {lab_pin.sym} 1780 500 0 0 {name=l923 lab=cmp}
C {lab_pin.sym} 1820 500 0 1 {name=l924 lab=vdd}
T {1/1: long gate limits crowbar current while cmp moves slowly} 1910 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1800 700 0 0 {name=MCN1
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
C {lab_pin.sym} 1820 670 0 1 {name=l925 lab=ok_n}
C {lab_pin.sym} 1820 730 0 1 {name=l926 lab=vss}
C {lab_pin.sym} 1780 700 0 0 {name=l927 lab=cmp}
C {lab_pin.sym} 1820 700 0 1 {name=l928 lab=vss}
T {1/1} 1910 680 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 500 0 0 {name=MCP2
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
C {lab_pin.sym} 2420 470 0 1 {name=l929 lab=vdd}
C {lab_pin.sym} 2420 530 0 1 {name=l930 lab=ok}
C {lab_pin.sym} 2380 500 0 0 {name=l931 lab=ok_n}
C {lab_pin.sym} 2420 500 0 1 {name=l932 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2400 700 0 0 {name=MCN2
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
C {lab_pin.sym} 2420 670 0 1 {name=l933 lab=ok}
C {lab_pin.sym} 2420 730 0 1 {name=l934 lab=vss}
C {lab_pin.sym} 2380 700 0 0 {name=l935 lab=ok_n}
C {lab_pin.sym} 2420 700 0 1 {name=l936 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MR2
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
C {lab_pin.sym} 20 970 0 1 {name=l937 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l938 lab=refsense}
C {lab_pin.sym} -20 1000 0 0 {name=l939 lab=vss}
C {lab_pin.sym} 20 1000 0 1 {name=l940 lab=vdd}
T {0.42/20 weak pull-up, about 0.5 uA at tt} 110 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MR1
W=1
L=4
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
C {lab_pin.sym} 20 1170 0 1 {name=l941 lab=refsense}
C {lab_pin.sym} 20 1230 0 1 {name=l942 lab=vss}
C {lab_pin.sym} -20 1200 0 0 {name=l943 lab=vref}
C {lab_pin.sym} 20 1200 0 1 {name=l944 lab=vss}
T {1/4: pulls refsense low once vref is above about Vt + 0.1 V} 110 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MRP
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
C {lab_pin.sym} 620 970 0 1 {name=l945 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l946 lab=refok}
C {lab_pin.sym} 580 1000 0 0 {name=l947 lab=refsense}
C {lab_pin.sym} 620 1000 0 1 {name=l948 lab=vdd}
T {1/1 against crowbar current} 710 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 1200 0 0 {name=MRN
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
C {lab_pin.sym} 620 1170 0 1 {name=l949 lab=refok}
C {lab_pin.sym} 620 1230 0 1 {name=l950 lab=vss}
C {lab_pin.sym} 580 1200 0 0 {name=l951 lab=refsense}
C {lab_pin.sym} 620 1200 0 1 {name=l952 lab=vss}
T {ready latches once the core runs, vref is present and vsw is above vref,
and falls only with the core or vref: hold = NOT(sharp AND refok AND (ok OR ready))} 1200 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1200 0 0 {name=MNA0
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
C {lab_pin.sym} 1220 1170 0 1 {name=l953 lab=chain}
C {lab_pin.sym} 1220 1230 0 1 {name=l954 lab=arm}
C {lab_pin.sym} 1180 1200 0 0 {name=l955 lab=refok}
C {lab_pin.sym} 1220 1200 0 1 {name=l956 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1800 1200 0 0 {name=MNA1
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
C {lab_pin.sym} 1820 1170 0 1 {name=l957 lab=arm}
C {lab_pin.sym} 1820 1230 0 1 {name=l958 lab=vss}
C {lab_pin.sym} 1780 1200 0 0 {name=l959 lab=ok}
C {lab_pin.sym} 1820 1200 0 1 {name=l960 lab=vss}
T {sets the latch} 1910 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 1200 0 0 {name=MNA2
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
C {lab_pin.sym} 2420 1170 0 1 {name=l961 lab=arm}
C {lab_pin.sym} 2420 1230 0 1 {name=l962 lab=vss}
C {lab_pin.sym} 2380 1200 0 0 {name=l963 lab=ready}
C {lab_pin.sym} 2420 1200 0 1 {name=l964 lab=vss}
T {holds it} 2510 1180 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1000 0 0 {name=MPA0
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
C {lab_pin.sym} 1220 970 0 1 {name=l965 lab=vdd}
C {lab_pin.sym} 1220 1030 0 1 {name=l966 lab=hold}
C {lab_pin.sym} 1180 1000 0 0 {name=l967 lab=refok}
C {lab_pin.sym} 1220 1000 0 1 {name=l968 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1800 1000 0 0 {name=MPA1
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
C {lab_pin.sym} 1820 970 0 1 {name=l969 lab=vdd}
C {lab_pin.sym} 1820 1030 0 1 {name=l970 lab=set}
C {lab_pin.sym} 1780 1000 0 0 {name=l971 lab=ok}
C {lab_pin.sym} 1820 1000 0 1 {name=l972 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2400 1000 0 0 {name=MPA2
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
C {lab_pin.sym} 2420 970 0 1 {name=l973 lab=set}
C {lab_pin.sym} 2420 1030 0 1 {name=l974 lab=hold}
C {lab_pin.sym} 2380 1000 0 0 {name=l975 lab=ready}
C {lab_pin.sym} 2420 1000 0 1 {name=l976 lab=vdd}
T {rail bypass: vsw follows vdd until ready} 3000 400 0 0 0.25 0.25 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 3000 600 0 0 {name=MPB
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 3020 570 0 1 {name=l977 lab=vdd}
C {lab_pin.sym} 3020 630 0 1 {name=l978 lab=vsw}
C {lab_pin.sym} 2980 600 0 0 {name=l979 lab=ready}
C {lab_pin.sym} 3020 600 0 1 {name=l980 lab=vdd}
T {hvt 1/1: tens of uA charge the 500 pF reservoir at ss_cold,
and off it leaks far below the 9.6 MOhm filter resistor at ff_hot} 3110 580 0 0 0.18 0.18 {}
