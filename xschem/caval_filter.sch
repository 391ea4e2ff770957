v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Rf 770 kOhm in four 1.41 um segments: wide enough that the corner shift of poly width stays under 1 %} -300 -320 0 0 0.3 0.3 {}
T {Cf 200 pF: tau 170 us at tt, so a full-scale step settles in 2 ms at ss_cold with the 20 pF pin load} -300 -290 0 0 0.3 0.3 {}
C {iopin.sym} -300 -220 0 0 {name=p1 lab=in}
C {iopin.sym} -300 -190 0 0 {name=p2 lab=out}
C {iopin.sym} -300 -160 0 0 {name=p3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 0 -100 0 0 {name=RF1 L=834 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -130 0 0 {name=l1 lab=in}
C {lab_pin.sym} 0 -70 0 0 {name=l2 lab=rf1}
C {lab_pin.sym} -20 -100 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 100 -100 0 0 {name=RF2 L=834 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 100 -130 0 0 {name=l4 lab=rf1}
C {lab_pin.sym} 100 -70 0 0 {name=l5 lab=rf2}
C {lab_pin.sym} 80 -100 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 200 -100 0 0 {name=RF3 L=834 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 200 -130 0 0 {name=l7 lab=rf2}
C {lab_pin.sym} 200 -70 0 0 {name=l8 lab=rf3}
C {lab_pin.sym} 180 -100 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po_1p41.sym} 300 -100 0 0 {name=RF4 L=834 model=res_high_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 300 -130 0 0 {name=l10 lab=rf3}
C {lab_pin.sym} 300 -70 0 0 {name=l11 lab=out}
C {lab_pin.sym} 280 -100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -100 0 0 {name=CF model=cap_mim_m3_1 W=30 L=30 MF=108 spiceprefix=X}
C {lab_pin.sym} 400 -130 0 0 {name=l13 lab=out}
C {lab_pin.sym} 400 -70 0 0 {name=l14 lab=vss}
