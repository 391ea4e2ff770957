v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window ladder in series with the string, 3 : 1 : 0.8 at the reset words, so lo = 0.75 V and hi = 1.0 V from vref = 1.2 V} -60 -420 0 0 0.3 0.3 {}
T {Every resistor is one segment, res_high_po 2.85 um x 3.1 um: the string unit's length, so heads and bodies share out as in the string, and the window ends and the trim steps hold over corners and temperature} -60 -390 0 0 0.3 0.3 {}
T {Trim: each bit k shunts its own portion P of the ladder through a switch and a string Rx, so the bits add exactly, and a switch's R_on enters scaled by (P / (P + Rx))^2} -60 -360 0 0 0.3 0.3 {}
T {Bottom word, NMOS at the vss end, on while its bit is 0: P = 2^k segments, Rx = 4 x 2^k, a step of 0.4 unit, R_on over 25} -60 -330 0 0 0.3 0.3 {}
T {Top word, PMOS from the vref end in n-wells on vref, on while its bit is 1: P = 2 x 2^k and Rx = 26 x 2^k below bit 4, P = 2^k and Rx = 6 x 2^k from bit 4, a step of 2/7 unit, R_on over 196 and 49} -60 -300 0 0 0.3 0.3 {}
T {Bottom: 1,422 fixed segments above 127 of portions. Top: 142 of portions above 275 fixed. At words 62 and 49 the ends are the untrimmed 3 : 1 : 0.8} -60 -270 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=lo}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=hi}
C {iopin.sym} -300 -110 0 0 {name=p4 lab=vss}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=gate_lo[6:0]}
C {ipin.sym} -300 -50 0 0 {name=p6 lab=gate_hi[6:0]}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RB[1548:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=lo,bottom[1547:0]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom[1547:0],vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=RT[416:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=vref,top[415:0]}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=top[415:0],hi}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 400 400 0 0 {name=MNL6 W=4 L=0.15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 370 0 0 {name=l7 lab=shunt_lo6}
C {lab_pin.sym} 380 400 0 0 {name=l8 lab=gate_lo[6]}
C {lab_pin.sym} 420 430 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 420 400 0 0 {name=l10 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 250 0 0 {name=RXL6[255:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 220 0 0 {name=l11 lab=bottom[63],rx_lo6[254:0]}
C {lab_pin.sym} 400 280 0 0 {name=l12 lab=rx_lo6[254:0],shunt_lo6}
C {lab_pin.sym} 380 250 0 0 {name=l13 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 600 400 0 0 {name=MNL5 W=4 L=0.15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 370 0 0 {name=l14 lab=shunt_lo5}
C {lab_pin.sym} 580 400 0 0 {name=l15 lab=gate_lo[5]}
C {lab_pin.sym} 620 430 0 0 {name=l16 lab=bottom[63]}
C {lab_pin.sym} 620 400 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 250 0 0 {name=RXL5[127:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 220 0 0 {name=l18 lab=bottom[95],rx_lo5[126:0]}
C {lab_pin.sym} 600 280 0 0 {name=l19 lab=rx_lo5[126:0],shunt_lo5}
C {lab_pin.sym} 580 250 0 0 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MNL4 W=4 L=0.15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l21 lab=shunt_lo4}
C {lab_pin.sym} 780 400 0 0 {name=l22 lab=gate_lo[4]}
C {lab_pin.sym} 820 430 0 0 {name=l23 lab=bottom[95]}
C {lab_pin.sym} 820 400 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 250 0 0 {name=RXL4[63:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 220 0 0 {name=l25 lab=bottom[111],rx_lo4[62:0]}
C {lab_pin.sym} 800 280 0 0 {name=l26 lab=rx_lo4[62:0],shunt_lo4}
C {lab_pin.sym} 780 250 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1000 400 0 0 {name=MNL3 W=4 L=0.15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 370 0 0 {name=l28 lab=shunt_lo3}
C {lab_pin.sym} 980 400 0 0 {name=l29 lab=gate_lo[3]}
C {lab_pin.sym} 1020 430 0 0 {name=l30 lab=bottom[111]}
C {lab_pin.sym} 1020 400 0 0 {name=l31 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 250 0 0 {name=RXL3[31:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 220 0 0 {name=l32 lab=bottom[119],rx_lo3[30:0]}
C {lab_pin.sym} 1000 280 0 0 {name=l33 lab=rx_lo3[30:0],shunt_lo3}
C {lab_pin.sym} 980 250 0 0 {name=l34 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MNL2 W=4 L=0.15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l35 lab=shunt_lo2}
C {lab_pin.sym} 1180 400 0 0 {name=l36 lab=gate_lo[2]}
C {lab_pin.sym} 1220 430 0 0 {name=l37 lab=bottom[119]}
C {lab_pin.sym} 1220 400 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 250 0 0 {name=RXL2[15:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 220 0 0 {name=l39 lab=bottom[123],rx_lo2[14:0]}
C {lab_pin.sym} 1200 280 0 0 {name=l40 lab=rx_lo2[14:0],shunt_lo2}
C {lab_pin.sym} 1180 250 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1400 400 0 0 {name=MNL1 W=4 L=0.15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 370 0 0 {name=l42 lab=shunt_lo1}
C {lab_pin.sym} 1380 400 0 0 {name=l43 lab=gate_lo[1]}
C {lab_pin.sym} 1420 430 0 0 {name=l44 lab=bottom[123]}
C {lab_pin.sym} 1420 400 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 250 0 0 {name=RXL1[7:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 220 0 0 {name=l46 lab=bottom[125],rx_lo1[6:0]}
C {lab_pin.sym} 1400 280 0 0 {name=l47 lab=rx_lo1[6:0],shunt_lo1}
C {lab_pin.sym} 1380 250 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MNL0 W=4 L=0.15 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=shunt_lo0}
C {lab_pin.sym} 1580 400 0 0 {name=l50 lab=gate_lo[0]}
C {lab_pin.sym} 1620 430 0 0 {name=l51 lab=bottom[125]}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 250 0 0 {name=RXL0[3:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 220 0 0 {name=l53 lab=bottom[126],rx_lo0[2:0]}
C {lab_pin.sym} 1600 280 0 0 {name=l54 lab=rx_lo0[2:0],shunt_lo0}
C {lab_pin.sym} 1580 250 0 0 {name=l55 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 800 0 0 {name=MPH6 W=40 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l56 lab=vref}
C {lab_pin.sym} 380 800 0 0 {name=l57 lab=gate_hi[6]}
C {lab_pin.sym} 420 830 0 0 {name=l58 lab=shunt_hi6}
C {lab_pin.sym} 420 800 0 0 {name=l59 lab=vref}
C {sky130_fd_pr/res_high_po_2p85.sym} 400 950 0 0 {name=RXH6[383:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 400 920 0 0 {name=l60 lab=shunt_hi6,rx_hi6[382:0]}
C {lab_pin.sym} 400 980 0 0 {name=l61 lab=rx_hi6[382:0],top[352]}
C {lab_pin.sym} 380 950 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 800 0 0 {name=MPH5 W=40 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 770 0 0 {name=l63 lab=top[352]}
C {lab_pin.sym} 580 800 0 0 {name=l64 lab=gate_hi[5]}
C {lab_pin.sym} 620 830 0 0 {name=l65 lab=shunt_hi5}
C {lab_pin.sym} 620 800 0 0 {name=l66 lab=vref}
C {sky130_fd_pr/res_high_po_2p85.sym} 600 950 0 0 {name=RXH5[191:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 600 920 0 0 {name=l67 lab=shunt_hi5,rx_hi5[190:0]}
C {lab_pin.sym} 600 980 0 0 {name=l68 lab=rx_hi5[190:0],top[320]}
C {lab_pin.sym} 580 950 0 0 {name=l69 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 800 800 0 0 {name=MPH4 W=40 L=0.15 nf=8 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l70 lab=top[320]}
C {lab_pin.sym} 780 800 0 0 {name=l71 lab=gate_hi[4]}
C {lab_pin.sym} 820 830 0 0 {name=l72 lab=shunt_hi4}
C {lab_pin.sym} 820 800 0 0 {name=l73 lab=vref}
C {sky130_fd_pr/res_high_po_2p85.sym} 800 950 0 0 {name=RXH4[95:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 800 920 0 0 {name=l74 lab=shunt_hi4,rx_hi4[94:0]}
C {lab_pin.sym} 800 980 0 0 {name=l75 lab=rx_hi4[94:0],top[304]}
C {lab_pin.sym} 780 950 0 0 {name=l76 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 800 0 0 {name=MPH3 W=16 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 770 0 0 {name=l77 lab=top[304]}
C {lab_pin.sym} 980 800 0 0 {name=l78 lab=gate_hi[3]}
C {lab_pin.sym} 1020 830 0 0 {name=l79 lab=shunt_hi3}
C {lab_pin.sym} 1020 800 0 0 {name=l80 lab=vref}
C {sky130_fd_pr/res_high_po_2p85.sym} 1000 950 0 0 {name=RXH3[207:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1000 920 0 0 {name=l81 lab=shunt_hi3,rx_hi3[206:0]}
C {lab_pin.sym} 1000 980 0 0 {name=l82 lab=rx_hi3[206:0],top[288]}
C {lab_pin.sym} 980 950 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MPH2 W=16 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 770 0 0 {name=l84 lab=top[288]}
C {lab_pin.sym} 1180 800 0 0 {name=l85 lab=gate_hi[2]}
C {lab_pin.sym} 1220 830 0 0 {name=l86 lab=shunt_hi2}
C {lab_pin.sym} 1220 800 0 0 {name=l87 lab=vref}
C {sky130_fd_pr/res_high_po_2p85.sym} 1200 950 0 0 {name=RXH2[103:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1200 920 0 0 {name=l88 lab=shunt_hi2,rx_hi2[102:0]}
C {lab_pin.sym} 1200 980 0 0 {name=l89 lab=rx_hi2[102:0],top[280]}
C {lab_pin.sym} 1180 950 0 0 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 800 0 0 {name=MPH1 W=16 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 770 0 0 {name=l91 lab=top[280]}
C {lab_pin.sym} 1380 800 0 0 {name=l92 lab=gate_hi[1]}
C {lab_pin.sym} 1420 830 0 0 {name=l93 lab=shunt_hi1}
C {lab_pin.sym} 1420 800 0 0 {name=l94 lab=vref}
C {sky130_fd_pr/res_high_po_2p85.sym} 1400 950 0 0 {name=RXH1[51:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1400 920 0 0 {name=l95 lab=shunt_hi1,rx_hi1[50:0]}
C {lab_pin.sym} 1400 980 0 0 {name=l96 lab=rx_hi1[50:0],top[276]}
C {lab_pin.sym} 1380 950 0 0 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 800 0 0 {name=MPH0 W=16 L=0.15 nf=3 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l98 lab=top[276]}
C {lab_pin.sym} 1580 800 0 0 {name=l99 lab=gate_hi[0]}
C {lab_pin.sym} 1620 830 0 0 {name=l100 lab=shunt_hi0}
C {lab_pin.sym} 1620 800 0 0 {name=l101 lab=vref}
C {sky130_fd_pr/res_high_po_2p85.sym} 1600 950 0 0 {name=RXH0[25:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 1600 920 0 0 {name=l102 lab=shunt_hi0,rx_hi0[24:0]}
C {lab_pin.sym} 1600 980 0 0 {name=l103 lab=rx_hi0[24:0],top[274]}
C {lab_pin.sym} 1580 950 0 0 {name=l104 lab=vss}
T {Leakage replicas: the tree's 1,022 floating nodes each pass the junction leakage of three p and three n diffusions from tap[1024] into tap[0], about 2 nA at ff and 80 C, which narrows the window as it heats} -60 1100 0 0 0.3 0.3 {}
T {The tree's own devices, 3 um / 0.15 um, with drain on source and gate on body so no channel conducts, return it: 2,704 PMOS diffusion pairs on hi in n-wells on vref feed hi, and 1,808 NMOS pairs on lo over vss drain lo, which return about 88 % of the tree's current at ff and 80 C and so centre the window's whole drift there} -60 1130 0 0 0.3 0.3 {}
T {No floating node of their own: replicas built as the tree's nodes, between vref and hi and between lo and vss, kept the whole DAC's operating point from converging} -60 1160 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 1300 0 0 {name=MPT W=3 L=0.15 mult=2704 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 1270 0 0 {name=l105 lab=hi}
C {lab_pin.sym} 180 1300 0 0 {name=l106 lab=vref}
C {lab_pin.sym} 220 1330 0 0 {name=l107 lab=hi}
C {lab_pin.sym} 220 1300 0 0 {name=l108 lab=vref}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 1300 0 0 {name=MNB W=3 L=0.15 mult=1808 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 1270 0 0 {name=l109 lab=lo}
C {lab_pin.sym} 380 1300 0 0 {name=l110 lab=vss}
C {lab_pin.sym} 420 1330 0 0 {name=l111 lab=lo}
C {lab_pin.sym} 420 1300 0 0 {name=l112 lab=vss}
