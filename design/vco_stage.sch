v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {ipin.sym} -400 80 0 0 {name=p3 lab=vctl}
C {ipin.sym} -400 120 0 0 {name=p4 lab=vctlb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=vbp}
C {ipin.sym} -400 200 0 0 {name=p6 lab=vbn}
C {ipin.sym} -400 240 0 0 {name=p7 lab=en}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vctlb}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=pa}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=pb}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {high-mode switch, inner side: keeps the main source's drain off pb in low mode} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=1u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vbp}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=pa}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {main source: 35 uA, 0.875 x the bias diode; ss_hot and ff_cold bound it} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 0 0 0 {name=M3 l=1u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=vbp}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=pb}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vdd}
T {bypass: 5.5 uA, always on, sets f_low near 10 % of f_high} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=pb}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=out}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {inverter p: 2 x the n; wide so the sources, not it, set the edge} 1260 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=M5 l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l17 lab=in}
C {lab_pin.sym} 20 270 0 1 {name=l18 lab=out}
C {lab_pin.sym} 20 330 0 1 {name=l19 lab=nb}
C {lab_pin.sym} 20 300 0 1 {name=l20 lab=vss}
T {inverter n: wide so the sources, not it, set the edge} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 300 0 0 {name=M6 l=1u w=7u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l21 lab=vbn}
C {lab_pin.sym} 420 270 0 1 {name=l22 lab=na}
C {lab_pin.sym} 420 330 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 420 300 0 1 {name=l24 lab=vss}
T {main source: 35 uA, 0.875 x the bias diode; ss_hot and ff_cold bound it} 460 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 300 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 300 0 0 {name=l25 lab=vctl}
C {lab_pin.sym} 820 270 0 1 {name=l26 lab=nb}
C {lab_pin.sym} 820 330 0 1 {name=l27 lab=na}
C {lab_pin.sym} 820 300 0 1 {name=l28 lab=vss}
T {high-mode switch, inner side: keeps the main source's drain off nb in low mode} 860 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 300 0 0 {name=M8 l=1u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1180 300 0 0 {name=l29 lab=vbn}
C {lab_pin.sym} 1220 270 0 1 {name=l30 lab=nb}
C {lab_pin.sym} 1220 330 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1220 300 0 1 {name=l32 lab=vss}
T {bypass: 5.5 uA, always on, sets f_low near 10 % of f_high} 1260 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 600 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 600 0 0 {name=l33 lab=enb}
C {lab_pin.sym} 20 570 0 1 {name=l34 lab=out}
C {lab_pin.sym} 20 630 0 1 {name=l35 lab=vss}
C {lab_pin.sym} 20 600 0 1 {name=l36 lab=vss}
T {en pull-down: outdrives the starved pull-up (40 uA) to hold out low} 60 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 600 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 600 0 0 {name=l37 lab=en}
C {lab_pin.sym} 420 570 0 1 {name=l38 lab=vdd}
C {lab_pin.sym} 420 630 0 1 {name=l39 lab=enb}
C {lab_pin.sym} 420 600 0 1 {name=l40 lab=vdd}
T {en inverter: static, minimum} 460 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 600 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 600 0 0 {name=l41 lab=en}
C {lab_pin.sym} 820 570 0 1 {name=l42 lab=enb}
C {lab_pin.sym} 820 630 0 1 {name=l43 lab=vss}
C {lab_pin.sym} 820 600 0 1 {name=l44 lab=vss}
T {en inverter: static, minimum} 860 540 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1200 600 0 0 {name=C1 model=cparasitic C=4f spiceprefix=X}
C {lab_pin.sym} 1200 570 0 1 {name=l45 lab=out}
C {lab_pin.sym} 1200 630 0 1 {name=l46 lab=vss}
T {estimated wire to the next stage and its flip-flop} 1260 540 0 0 0.2 0.2 {}
