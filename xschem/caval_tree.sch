v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Binary tree of 1,023 caval_mux2 in ten levels, bit 0 selects at the leaves: level k holds node[k][i] = node[k-1][2i + s[k-1]]} 0 -200 0 0 0.3 0.3 {}
C {iopin.sym} -300 -200 0 0 {name=p1 lab=in[1023:0]}
C {iopin.sym} -300 -170 0 0 {name=p2 lab=y}
C {ipin.sym} -300 -140 0 0 {name=p3 lab=s[9:0]}
C {ipin.sym} -300 -110 0 0 {name=p4 lab=sb[9:0]}
C {iopin.sym} -300 -80 0 0 {name=p5 lab=nwell}
C {iopin.sym} -300 -50 0 0 {name=p6 lab=pwell}
C {iopin.sym} -300 -20 0 0 {name=p7 lab=vss}
C {caval_mux2.sym} 0 0 0 0 {name=X1[511:0]}
C {lab_pin.sym} -120 10 0 0 {name=l1_0 lab=in[1022:0:2]}
C {lab_pin.sym} -120 30 0 0 {name=l1_1 lab=in[1023:1:2]}
C {lab_pin.sym} -120 50 0 0 {name=l1_2 lab=l1[511:0]}
C {lab_pin.sym} -120 70 0 0 {name=l1_3 lab=s[0]}
C {lab_pin.sym} -120 90 0 0 {name=l1_4 lab=sb[0]}
C {lab_pin.sym} -120 110 0 0 {name=l1_5 lab=nwell}
C {lab_pin.sym} -120 130 0 0 {name=l1_6 lab=pwell}
C {lab_pin.sym} -120 150 0 0 {name=l1_7 lab=vss}
C {caval_mux2.sym} 400 0 0 0 {name=X2[255:0]}
C {lab_pin.sym} 280 10 0 0 {name=l2_0 lab=l1[510:0:2]}
C {lab_pin.sym} 280 30 0 0 {name=l2_1 lab=l1[511:1:2]}
C {lab_pin.sym} 280 50 0 0 {name=l2_2 lab=l2[255:0]}
C {lab_pin.sym} 280 70 0 0 {name=l2_3 lab=s[1]}
C {lab_pin.sym} 280 90 0 0 {name=l2_4 lab=sb[1]}
C {lab_pin.sym} 280 110 0 0 {name=l2_5 lab=nwell}
C {lab_pin.sym} 280 130 0 0 {name=l2_6 lab=pwell}
C {lab_pin.sym} 280 150 0 0 {name=l2_7 lab=vss}
C {caval_mux2.sym} 800 0 0 0 {name=X3[127:0]}
C {lab_pin.sym} 680 10 0 0 {name=l3_0 lab=l2[254:0:2]}
C {lab_pin.sym} 680 30 0 0 {name=l3_1 lab=l2[255:1:2]}
C {lab_pin.sym} 680 50 0 0 {name=l3_2 lab=l3[127:0]}
C {lab_pin.sym} 680 70 0 0 {name=l3_3 lab=s[2]}
C {lab_pin.sym} 680 90 0 0 {name=l3_4 lab=sb[2]}
C {lab_pin.sym} 680 110 0 0 {name=l3_5 lab=nwell}
C {lab_pin.sym} 680 130 0 0 {name=l3_6 lab=pwell}
C {lab_pin.sym} 680 150 0 0 {name=l3_7 lab=vss}
C {caval_mux2.sym} 1200 0 0 0 {name=X4[63:0]}
C {lab_pin.sym} 1080 10 0 0 {name=l4_0 lab=l3[126:0:2]}
C {lab_pin.sym} 1080 30 0 0 {name=l4_1 lab=l3[127:1:2]}
C {lab_pin.sym} 1080 50 0 0 {name=l4_2 lab=l4[63:0]}
C {lab_pin.sym} 1080 70 0 0 {name=l4_3 lab=s[3]}
C {lab_pin.sym} 1080 90 0 0 {name=l4_4 lab=sb[3]}
C {lab_pin.sym} 1080 110 0 0 {name=l4_5 lab=nwell}
C {lab_pin.sym} 1080 130 0 0 {name=l4_6 lab=pwell}
C {lab_pin.sym} 1080 150 0 0 {name=l4_7 lab=vss}
C {caval_mux2.sym} 1600 0 0 0 {name=X5[31:0]}
C {lab_pin.sym} 1480 10 0 0 {name=l5_0 lab=l4[62:0:2]}
C {lab_pin.sym} 1480 30 0 0 {name=l5_1 lab=l4[63:1:2]}
C {lab_pin.sym} 1480 50 0 0 {name=l5_2 lab=l5[31:0]}
C {lab_pin.sym} 1480 70 0 0 {name=l5_3 lab=s[4]}
C {lab_pin.sym} 1480 90 0 0 {name=l5_4 lab=sb[4]}
C {lab_pin.sym} 1480 110 0 0 {name=l5_5 lab=nwell}
C {lab_pin.sym} 1480 130 0 0 {name=l5_6 lab=pwell}
C {lab_pin.sym} 1480 150 0 0 {name=l5_7 lab=vss}
C {caval_mux2.sym} 2000 0 0 0 {name=X6[15:0]}
C {lab_pin.sym} 1880 10 0 0 {name=l6_0 lab=l5[30:0:2]}
C {lab_pin.sym} 1880 30 0 0 {name=l6_1 lab=l5[31:1:2]}
C {lab_pin.sym} 1880 50 0 0 {name=l6_2 lab=l6[15:0]}
C {lab_pin.sym} 1880 70 0 0 {name=l6_3 lab=s[5]}
C {lab_pin.sym} 1880 90 0 0 {name=l6_4 lab=sb[5]}
C {lab_pin.sym} 1880 110 0 0 {name=l6_5 lab=nwell}
C {lab_pin.sym} 1880 130 0 0 {name=l6_6 lab=pwell}
C {lab_pin.sym} 1880 150 0 0 {name=l6_7 lab=vss}
C {caval_mux2.sym} 2400 0 0 0 {name=X7[7:0]}
C {lab_pin.sym} 2280 10 0 0 {name=l7_0 lab=l6[14:0:2]}
C {lab_pin.sym} 2280 30 0 0 {name=l7_1 lab=l6[15:1:2]}
C {lab_pin.sym} 2280 50 0 0 {name=l7_2 lab=l7[7:0]}
C {lab_pin.sym} 2280 70 0 0 {name=l7_3 lab=s[6]}
C {lab_pin.sym} 2280 90 0 0 {name=l7_4 lab=sb[6]}
C {lab_pin.sym} 2280 110 0 0 {name=l7_5 lab=nwell}
C {lab_pin.sym} 2280 130 0 0 {name=l7_6 lab=pwell}
C {lab_pin.sym} 2280 150 0 0 {name=l7_7 lab=vss}
C {caval_mux2.sym} 2800 0 0 0 {name=X8[3:0]}
C {lab_pin.sym} 2680 10 0 0 {name=l8_0 lab=l7[6:0:2]}
C {lab_pin.sym} 2680 30 0 0 {name=l8_1 lab=l7[7:1:2]}
C {lab_pin.sym} 2680 50 0 0 {name=l8_2 lab=l8[3:0]}
C {lab_pin.sym} 2680 70 0 0 {name=l8_3 lab=s[7]}
C {lab_pin.sym} 2680 90 0 0 {name=l8_4 lab=sb[7]}
C {lab_pin.sym} 2680 110 0 0 {name=l8_5 lab=nwell}
C {lab_pin.sym} 2680 130 0 0 {name=l8_6 lab=pwell}
C {lab_pin.sym} 2680 150 0 0 {name=l8_7 lab=vss}
C {caval_mux2.sym} 3200 0 0 0 {name=X9[1:0]}
C {lab_pin.sym} 3080 10 0 0 {name=l9_0 lab=l8[2:0:2]}
C {lab_pin.sym} 3080 30 0 0 {name=l9_1 lab=l8[3:1:2]}
C {lab_pin.sym} 3080 50 0 0 {name=l9_2 lab=l9[1:0]}
C {lab_pin.sym} 3080 70 0 0 {name=l9_3 lab=s[8]}
C {lab_pin.sym} 3080 90 0 0 {name=l9_4 lab=sb[8]}
C {lab_pin.sym} 3080 110 0 0 {name=l9_5 lab=nwell}
C {lab_pin.sym} 3080 130 0 0 {name=l9_6 lab=pwell}
C {lab_pin.sym} 3080 150 0 0 {name=l9_7 lab=vss}
C {caval_mux2.sym} 3600 0 0 0 {name=X10}
C {lab_pin.sym} 3480 10 0 0 {name=l10_0 lab=l9[0]}
C {lab_pin.sym} 3480 30 0 0 {name=l10_1 lab=l9[1]}
C {lab_pin.sym} 3480 50 0 0 {name=l10_2 lab=y}
C {lab_pin.sym} 3480 70 0 0 {name=l10_3 lab=s[9]}
C {lab_pin.sym} 3480 90 0 0 {name=l10_4 lab=sb[9]}
C {lab_pin.sym} 3480 110 0 0 {name=l10_5 lab=nwell}
C {lab_pin.sym} 3480 130 0 0 {name=l10_6 lab=pwell}
C {lab_pin.sym} 3480 150 0 0 {name=l10_7 lab=vss}
C {code.sym} 0 -400 0 0 {name=START only_toplevel=false value="* Start the upper five levels at the window's middle, where every switch conducts, because from
* zero the near-threshold switches at ss_cold need gmin stepping.
.nodeset v(l5_0_)=0.875 v(l5_1_)=0.875 v(l5_2_)=0.875 v(l5_3_)=0.875 v(l5_4_)=0.875 v(l5_5_)=0.875 v(l5_6_)=0.875 v(l5_7_)=0.875
.nodeset v(l5_8_)=0.875 v(l5_9_)=0.875 v(l5_10_)=0.875 v(l5_11_)=0.875 v(l5_12_)=0.875 v(l5_13_)=0.875 v(l5_14_)=0.875 v(l5_15_)=0.875
.nodeset v(l5_16_)=0.875 v(l5_17_)=0.875 v(l5_18_)=0.875 v(l5_19_)=0.875 v(l5_20_)=0.875 v(l5_21_)=0.875 v(l5_22_)=0.875 v(l5_23_)=0.875
.nodeset v(l5_24_)=0.875 v(l5_25_)=0.875 v(l5_26_)=0.875 v(l5_27_)=0.875 v(l5_28_)=0.875 v(l5_29_)=0.875 v(l5_30_)=0.875 v(l5_31_)=0.875
.nodeset v(l6_0_)=0.875 v(l6_1_)=0.875 v(l6_2_)=0.875 v(l6_3_)=0.875 v(l6_4_)=0.875 v(l6_5_)=0.875 v(l6_6_)=0.875 v(l6_7_)=0.875
.nodeset v(l6_8_)=0.875 v(l6_9_)=0.875 v(l6_10_)=0.875 v(l6_11_)=0.875 v(l6_12_)=0.875 v(l6_13_)=0.875 v(l6_14_)=0.875 v(l6_15_)=0.875
.nodeset v(l7_0_)=0.875 v(l7_1_)=0.875 v(l7_2_)=0.875 v(l7_3_)=0.875 v(l7_4_)=0.875 v(l7_5_)=0.875 v(l7_6_)=0.875 v(l7_7_)=0.875
.nodeset v(l8_0_)=0.875 v(l8_1_)=0.875 v(l8_2_)=0.875 v(l8_3_)=0.875 v(l9_0_)=0.875 v(l9_1_)=0.875 v(y)=0.875"}
