v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Window ladder in series with the string, 3 : 1 : 0.8, so lo = 0.75 V and hi = 1.0 V from vref = 1.2 V} -60 -260 0 0 0.3 0.3 {}
T {Segments 2.85 um x 3.1 um: the string unit's length, so heads and bodies share out as in the string and the window ends hold over corners and temperature} -60 -230 0 0 0.3 0.3 {}
T {Bottom 1,536 segments (3,072 units), top 410 (820 units), bodies on vss} -60 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=lo}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=hi}
C {iopin.sym} -300 -170 0 0 {name=p4 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 0 0 0 0 {name=RB[1535:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=lo,bottom[1534:0]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=bottom[1534:0],vss}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_2p85.sym} 200 0 0 0 {name=RT[409:0] L=3.1 model=res_high_po_2p85 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -30 0 0 {name=l4 lab=vref,top[408:0]}
C {lab_pin.sym} 200 30 0 0 {name=l5 lab=top[408:0],hi}
C {lab_pin.sym} 180 0 0 0 {name=l6 lab=vss}
