v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Ladder ends are the string ends: lo = tap[0], hi = tap[1024]} 0 -200 0 0 0.3 0.3 {}
T {The tree's wells sit on the window's ends: p-well on tap[0], n-well and deep n-well on tap[1024]} 0 -170 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=vref}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=vss}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=s[9:0]}
C {ipin.sym} -300 -80 0 0 {name=p5 lab=sb[9:0]}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=y}
C {ipin.sym} -300 -20 0 0 {name=p7 lab=gate_lo[6:0]}
C {ipin.sym} -300 10 0 0 {name=p8 lab=gate_hi[6:0]}
C {caval_ladder.sym} 0 0 0 0 {name=xladder}
C {lab_pin.sym} -120 10 0 0 {name=l1 lab=vref}
C {lab_pin.sym} -120 30 0 0 {name=l2 lab=tap[0]}
C {lab_pin.sym} -120 50 0 0 {name=l3 lab=tap[1024]}
C {lab_pin.sym} -120 70 0 0 {name=l4 lab=vss}
C {lab_pin.sym} -120 90 0 0 {name=l14 lab=gate_lo[6:0]}
C {lab_pin.sym} -120 110 0 0 {name=l15 lab=gate_hi[6:0]}
C {caval_string.sym} 400 0 0 0 {name=xstring}
C {lab_pin.sym} 280 10 0 0 {name=l5 lab=tap[1024:0]}
C {lab_pin.sym} 280 30 0 0 {name=l6 lab=vss}
C {caval_tree.sym} 800 0 0 0 {name=xtree}
C {lab_pin.sym} 680 10 0 0 {name=l7 lab=tap[1023:0]}
C {lab_pin.sym} 680 30 0 0 {name=l8 lab=y}
C {lab_pin.sym} 680 50 0 0 {name=l9 lab=s[9:0]}
C {lab_pin.sym} 680 70 0 0 {name=l10 lab=sb[9:0]}
C {lab_pin.sym} 680 90 0 0 {name=l11 lab=tap[1024]}
C {lab_pin.sym} 680 110 0 0 {name=l12 lab=tap[0]}
C {lab_pin.sym} 680 130 0 0 {name=l13 lab=vss}
C {code.sym} 0 -400 0 0 {name=START only_toplevel=false value="* Start the window's ends, which bias the tree's wells, near their values.
.nodeset v(tap_0_)=0.75 v(tap_1024_)=1.0"}
