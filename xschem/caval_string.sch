v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {1,024 units, each its own instance so that each draws its own mismatch} -60 -200 0 0 0.3 0.3 {}
T {Unit 5.73 um x 3.1 um, about 249 Ohm: kit sigma about 0.7 % a unit, DNL target 0.1 LSB} -60 -170 0 0 0.3 0.3 {}
T {Bodies on vss} -60 -140 0 0 0.3 0.3 {}
T {No wire loads here: the extracted layout carries them} -60 -110 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=tap[1024:0]}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {sky130_fd_pr/res_high_po_5p73.sym} 0 0 0 0 {name=RU[1023:0] L=3.1 model=res_high_po_5p73 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=tap[1024:1]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=tap[1023:0]}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
