v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=db}
C {iopin.sym} -400 80 0 0 {name=p3 lab=dach}
C {iopin.sym} -400 120 0 0 {name=p4 lab=dacl}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vsum}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdump}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vdd}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 180 0 0 0 {name=l1 lab=d}
C {lab_pin.sym} 220 -30 0 1 {name=l2 lab=vsum}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=dach}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {about 115 ohm at ss_cold, 1.6 % of r_dac; minimum l, since channel charge goes as l squared over r_on} 140 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=M2 l=0.13u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 0 0 0 {name=l5 lab=db}
C {lab_pin.sym} 640 -30 0 1 {name=l6 lab=vdump}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=dach}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
T {same as m1} 560 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1020 0 0 0 {name=l9 lab=db}
C {lab_pin.sym} 1060 -30 0 1 {name=l10 lab=vsum}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=dacl}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {same as m1} 980 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 0 0 0 {name=M4 l=0.13u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1440 0 0 0 {name=l13 lab=d}
C {lab_pin.sym} 1480 -30 0 1 {name=l14 lab=vdump}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=dacl}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vss}
T {same as m1} 1400 45 0 0 0.2 0.2 {}
T {four equal switches: at each edge one vsum switch opens as the other closes, so their charges cancel;} 140 90 0 0 0.2 0.2 {}
T {each alone moves about 10 fC an edge, so keep them matched and d and db equally loaded} 140 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l17 lab=dach}
C {lab_pin.sym} 1880 30 0 1 {name=l18 lab=vss}
T {wire dach to r_dach} 1820 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2030 0 0 0 {name=C2 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2030 -30 0 1 {name=l19 lab=dacl}
C {lab_pin.sym} 2030 30 0 1 {name=l20 lab=vss}
T {wire dacl to r_dacl} 1970 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2180 0 0 0 {name=C3 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2180 -30 0 1 {name=l21 lab=vsum}
C {lab_pin.sym} 2180 30 0 1 {name=l22 lab=vss}
T {wire} 2120 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2330 0 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2330 -30 0 1 {name=l23 lab=vdump}
C {lab_pin.sym} 2330 30 0 1 {name=l24 lab=vss}
T {wire} 2270 45 0 0 0.2 0.2 {}
