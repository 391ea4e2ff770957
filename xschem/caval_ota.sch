v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {caval_ota} -400 -560 0 0 0.4 0.4 {}
C {ipin.sym} -400 -480 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 -450 0 0 {name=p2 lab=inn}
C {opin.sym} -400 -420 0 0 {name=p3 lab=out}
C {ipin.sym} -400 -390 0 0 {name=p4 lab=ibias}
C {ipin.sym} -400 -360 0 0 {name=p7 lab=hold}
C {ipin.sym} -400 -330 0 0 {name=p8 lab=ready}
C {iopin.sym} -400 -300 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 -270 0 0 {name=p6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 300 0 0 {name=M0
W=8
L=4
nf=2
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
C {lab_pin.sym} -380 270 0 1 {name=l1 lab=ibias}
C {lab_pin.sym} -380 330 0 1 {name=l2 lab=vss}
C {lab_pin.sym} -420 300 0 0 {name=l3 lab=ibias}
C {lab_pin.sym} -380 300 0 1 {name=l4 lab=vss}
T {1 uA reference diode, two 4 um fingers
L 4 um in every copy for matching and sink ro} -290 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=M5
W=60
L=4
nf=15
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
C {lab_pin.sym} 220 270 0 1 {name=l5 lab=tail}
C {lab_pin.sym} 220 330 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 180 300 0 0 {name=l7 lab=nbias}
C {lab_pin.sym} 220 300 0 1 {name=l8 lab=vss}
T {7.5x M0, tail 7.5 uA: pair gm sets the 23 nV/rtHz floor
Vdsat 0.07 V, 0.19 V spare at 0.75 V in (ss_cold)} 310 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 300 0 0 {name=M7
W=112
L=4
nf=28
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
C {lab_pin.sym} 1420 270 0 1 {name=l9 lab=out}
C {lab_pin.sym} 1420 330 0 1 {name=l10 lab=vss}
C {lab_pin.sym} 1380 300 0 0 {name=l11 lab=nbias}
C {lab_pin.sym} 1420 300 0 1 {name=l12 lab=vss}
T {14x M0, sink 14 uA: gm6 near 77 uS} 1510 280 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} -200 500 0 0 {name=RF L=2800 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} -200 470 0 1 {name=l13 lab=ibias}
C {lab_pin.sym} -200 530 0 1 {name=l14 lab=nbias}
C {lab_pin.sym} -220 500 0 0 {name=l15 lab=vss}
T {2.6 MOhm high_po with CF, pole near 15 kHz,
keeps reference noise off the sink and tail} -110 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 500 0 0 {name=CF model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 470 0 1 {name=l16 lab=nbias}
C {lab_pin.sym} 200 530 0 1 {name=l17 lab=vss}
T {4.1 pF, 45 x 45 um} 290 480 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=M1
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 70 0 1 {name=l18 lab=first}
C {lab_pin.sym} 20 130 0 1 {name=l19 lab=tail}
C {lab_pin.sym} -20 100 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 20 100 0 1 {name=l21 lab=vss}
T {80/2 lvt in weak inversion, gm 93 uS at 3.75 uA
area gives 1.5 uV/rtHz at 1 Hz
Cgs 0.55 pF, still 73 deg with 350 kOhm on inp} 110 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=M2
W=80
L=2
nf=8
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 620 70 0 1 {name=l22 lab=mirror}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 580 100 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 620 100 0 1 {name=l25 lab=vss}
T {matches M1} 710 80 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 600 -150 0 0 {name=M3
W=4
L=4
nf=2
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
C {lab_pin.sym} 620 -120 0 1 {name=l26 lab=mirror}
C {lab_pin.sym} 620 -180 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 580 -150 0 0 {name=l28 lab=mirror}
C {lab_pin.sym} 620 -150 0 1 {name=l29 lab=vdd}
T {4/4 lvt as two 2 um fingers, interdigitated with M4: gm 20 uS, load noise 6 nV/rtHz
small gate keeps the mirror pole clear of the crossover} 710 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 -150 0 0 {name=M4
W=4
L=4
nf=2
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
C {lab_pin.sym} 20 -120 0 1 {name=l30 lab=first}
C {lab_pin.sym} 20 -180 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} -20 -150 0 0 {name=l32 lab=mirror}
C {lab_pin.sym} 20 -150 0 1 {name=l33 lab=vdd}
T {matches M3} 110 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1400 -150 0 0 {name=M6
W=16
L=4
nf=4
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
C {lab_pin.sym} 1420 -120 0 1 {name=l34 lab=out}
C {lab_pin.sym} 1420 -180 0 1 {name=l35 lab=vdd}
C {lab_pin.sym} 1380 -150 0 0 {name=l36 lab=first}
C {lab_pin.sym} 1420 -150 0 1 {name=l37 lab=vdd}
T {16/4, four 4 um fingers: 14 uA at the M3 current per um,
so little systematic offset} 1510 -170 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p69.sym} 1000 0 0 0 {name=RZ L=40 model=res_high_po_0p69 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 -30 0 1 {name=l38 lab=first}
C {lab_pin.sym} 1000 30 0 1 {name=l39 lab=zero}
C {lab_pin.sym} 980 0 0 0 {name=l40 lab=vss}
T {19.4 kOhm, about 6 kOhm above 1/gm6: zero in the LHP, 62 deg at ff_hot
(34 um left 54.5 deg once drawn); loop gain above 5 MHz under -4.8 dB} 1090 -20 0 0 0.18 0.18 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 120 0 0 {name=CC model=cap_mim_m3_1 W=45 L=45 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 90 0 1 {name=l41 lab=zero}
C {lab_pin.sym} 1000 150 0 1 {name=l42 lab=out}
T {4.1 pF, 45 x 45 um: GBW gm1/Cc 3.4 MHz at tt, 2.6 MHz at ss_cold
bottom plate on out} 1090 100 0 0 0.18 0.18 {}
T {power-up hold, off in operation} 0 900 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1100 0 0 {name=MH1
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
C {lab_pin.sym} 20 1070 0 1 {name=l989 lab=nbias}
C {lab_pin.sym} 20 1130 0 1 {name=l990 lab=vss}
C {lab_pin.sym} -20 1100 0 0 {name=l991 lab=hold}
C {lab_pin.sym} 20 1100 0 1 {name=l992 lab=vss}
T {turns the tail and M7 off while held} 110 1080 0 0 0.18 0.18 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 1000 0 0 {name=MH3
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 620 970 0 1 {name=l993 lab=vdd}
C {lab_pin.sym} 620 1030 0 1 {name=l994 lab=first}
C {lab_pin.sym} 580 1000 0 0 {name=l995 lab=ready}
C {lab_pin.sym} 620 1000 0 1 {name=l996 lab=vdd}
T {keeps M6 off while held} 710 980 0 0 0.18 0.18 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1100 0 0 {name=MH2
W=0.42
L=0.5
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
C {lab_pin.sym} 1220 1070 0 1 {name=l997 lab=out}
C {lab_pin.sym} 1220 1130 0 1 {name=l998 lab=vss}
C {lab_pin.sym} 1180 1100 0 0 {name=l999 lab=hold}
C {lab_pin.sym} 1220 1100 0 1 {name=l1000 lab=vss}
T {holds the buffer, and through Rf the output, at vss} 1310 1080 0 0 0.18 0.18 {}
