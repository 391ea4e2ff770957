v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {vsw feeds the code buffers, whose high gate lines couple into the string through the tree's switches} -60 -260 0 0 0.3 0.3 {}
T {9.6 MOhm into 500 pF puts the corner near 33 Hz, so the rail path sits near -72 dB at tt} -60 -230 0 0 0.3 0.3 {}
T {500 pF reservoir as MOS gate under the filter capacitor: a full code change droops vsw by about 10 mV} -60 -200 0 0 0.3 0.3 {}
T {Diode charges vsw to vdd - Vt at power-up and is off once vsw is up; the resistor brings the rest with a 4.8 ms time constant} -60 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 -260 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -230 0 0 {name=p2 lab=vsw}
C {iopin.sym} -300 -200 0 0 {name=p3 lab=vss}
T {eight 1,290 um segments: the count is kept so that the mismatch draws after them do not move} 60 -60 0 0 0.18 0.18 {}
C {sky130_fd_pr/res_high_po_0p35.sym} 0 0 0 0 {name=RR[7:0] L=1290 model=res_high_po_0p35 spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=vdd,rail[6:0]}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=rail[6:0],vsw}
C {lab_pin.sym} -20 0 0 0 {name=l3 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MC W=20 L=20 mult=150 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -30 0 0 {name=l4 lab=vss}
C {lab_pin.sym} 180 0 0 0 {name=l5 lab=vsw}
C {lab_pin.sym} 220 30 0 0 {name=l6 lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l7 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 0 0 0 {name=MD W=1 L=0.5 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} 380 0 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} 420 30 0 0 {name=l10 lab=vsw}
C {lab_pin.sym} 420 0 0 0 {name=l11 lab=vss}
C {capa.sym} 600 0 0 0 {name=CWV m=1 value=100f}
C {lab_pin.sym} 600 -30 0 0 {name=l12 lab=vsw}
C {lab_pin.sym} 600 30 0 0 {name=l13 lab=vss}
