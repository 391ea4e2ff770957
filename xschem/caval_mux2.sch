v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Transmission gates 3 um / 0.15 um: ten in series stay under 100 kOhm at ss_cold mid-code, where both devices are near threshold} -60 -200 0 0 0.3 0.3 {}
T {PMOS carries the top of the window, where the NMOS is nearly off at 1.62 V} -60 -170 0 0 0.3 0.3 {}
T {NMOS in a deep n-well with its p-well on the window's bottom, PMOS n-well and deep n-well on its top: no switch sees over 0.25 V of body bias} -60 -140 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=a0}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=a1}
C {iopin.sym} -300 -140 0 0 {name=p3 lab=y}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=s}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=sb}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=nwell}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=pwell}
C {iopin.sym} -300 10 0 0 {name=p8 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN0 W=3 L=0.15 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=a0}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=sb}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=y}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=pwell}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=MP0 W=3 L=0.15 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 120 -30 0 0 {name=l5 lab=a0}
C {lab_pin.sym} 80 0 0 0 {name=l6 lab=s}
C {lab_pin.sym} 120 30 0 0 {name=l7 lab=y}
C {lab_pin.sym} 120 0 0 0 {name=l8 lab=nwell}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 0 0 0 {name=MN1 W=3 L=0.15 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l9 lab=a1}
C {lab_pin.sym} 180 0 0 0 {name=l10 lab=s}
C {lab_pin.sym} 220 30 0 0 {name=l11 lab=y}
C {lab_pin.sym} 220 0 0 0 {name=l12 lab=pwell}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=MP1 W=3 L=0.15 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l13 lab=a1}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=sb}
C {lab_pin.sym} 320 30 0 0 {name=l15 lab=y}
C {lab_pin.sym} 320 0 0 0 {name=l16 lab=nwell}
T {Wiring: output 1 fF, gate lines 0.5 fF a cell} 400 -140 0 0 0.3 0.3 {}
C {capa.sym} 400 0 0 0 {name=CWY m=1 value=1f}
C {lab_pin.sym} 400 -30 0 0 {name=l17 lab=y}
C {lab_pin.sym} 400 30 0 0 {name=l18 lab=vss}
C {capa.sym} 500 0 0 0 {name=CWS m=1 value=0.5f}
C {lab_pin.sym} 500 -30 0 0 {name=l19 lab=s}
C {lab_pin.sym} 500 30 0 0 {name=l20 lab=vss}
C {capa.sym} 600 0 0 0 {name=CWB m=1 value=0.5f}
C {lab_pin.sym} 600 -30 0 0 {name=l21 lab=sb}
C {lab_pin.sym} 600 30 0 0 {name=l22 lab=vss}
T {Tub junctions of the cell's share, as capacitors: p-well to deep n-well 9 um2 and 6 um of edge, deep n-well to substrate 25 um2 and 1 um of edge, at the kit's junction capacitances} 400 100 0 0 0.3 0.3 {}
C {capa.sym} 400 200 0 0 {name=CPW m=1 value=6f}
C {lab_pin.sym} 400 170 0 0 {name=l23 lab=nwell}
C {lab_pin.sym} 400 230 0 0 {name=l24 lab=pwell}
C {capa.sym} 500 200 0 0 {name=CNW m=1 value=3f}
C {lab_pin.sym} 500 170 0 0 {name=l25 lab=nwell}
C {lab_pin.sym} 500 230 0 0 {name=l26 lab=vss}
