v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {ipin.sym} -400 40 0 0 {name=p2 lab=db}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vrefh}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vrefl}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdac}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=vrefh}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=d}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vdac}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {vrefh n: helps at tt, nearly off at ss_cold} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 l=0.13u w=48u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=vrefh}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=db}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=vdac}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vrefh}
T {vrefh p: own well on vrefh, no body effect} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 0 0 0 {name=M3 l=0.13u w=12u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=vrefl}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=db}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=vdac}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vss}
T {vrefl n: sized so both dac edges trail vctl alike} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M4 l=0.13u w=6u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=vrefl}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=d}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=vdac}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vdd}
T {vrefl p: evens the loads on d and db} 1500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 0 0 0 {name=C1 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1880 -30 0 1 {name=l17 lab=vdac}
C {lab_pin.sym} 1880 30 0 1 {name=l18 lab=vss}
T {wire vdac to r_dac} 1920 40 0 0 0.2 0.2 {}
