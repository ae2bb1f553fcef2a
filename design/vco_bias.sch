v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=ibias}
C {opin.sym} -400 40 0 0 {name=p2 lab=vbp}
C {opin.sym} -400 80 0 0 {name=p3 lab=vbn}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=vbp}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {40 uA, 4 x ibias: settles the ring bias in tens of ns} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=vbp}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {pmos diode: 0.6 V at 40 uA; stage sources scale from its width} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vbn}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {40 uA back into the local nmos diode} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 0 0 0 {name=M4 l=1u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=vbn}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vbn}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vss}
T {local diode keeps stage kickback off the shared ibias} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 300 0 0 {name=C1 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=vbp}
T {decoupling: holds the bias against the stages' edges and mode changes} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 300 0 0 {name=C2 model=cap_cmim w=20u l=20u m=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l19 lab=vbn}
C {lab_pin.sym} 400 330 0 1 {name=l20 lab=vss}
T {decoupling: holds the bias against the stages' edges and mode changes} 460 240 0 0 0.2 0.2 {}
