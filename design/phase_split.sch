v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=in}
C {opin.sym} -400 40 0 0 {name=p2 lab=out}
C {opin.sym} -400 80 0 0 {name=p3 lab=outb}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vdd}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=0.13u w=2.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=vdd}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=out}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=in}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {pass gate n, always on: its delay stands for the inverter's, so out and outb cross together} 60 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 0 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 0 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 420 -30 0 1 {name=l6 lab=in}
C {lab_pin.sym} 420 30 0 1 {name=l7 lab=out}
C {lab_pin.sym} 420 0 0 1 {name=l8 lab=vdd}
T {pass gate p, always on} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=M3 l=0.13u w=2.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 780 0 0 0 {name=l9 lab=in}
C {lab_pin.sym} 820 -30 0 1 {name=l10 lab=outb}
C {lab_pin.sym} 820 30 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 820 0 0 1 {name=l12 lab=vss}
T {inverter n} 860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M4 l=0.13u w=6.5u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1180 0 0 0 {name=l13 lab=in}
C {lab_pin.sym} 1220 -30 0 1 {name=l14 lab=vdd}
C {lab_pin.sym} 1220 30 0 1 {name=l15 lab=outb}
C {lab_pin.sym} 1220 0 0 1 {name=l16 lab=vdd}
T {inverter p: 2.5 x the n, so outb rises as fast as the pass gate's out falls} 1260 -60 0 0 0.2 0.2 {}
T {each output drives a pair of inv_8, and the cell is used alike on vctl's path and the dac's} 0 90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 0 270 0 1 {name=l17 lab=out}
C {lab_pin.sym} 0 330 0 1 {name=l18 lab=vss}
T {wire out} 60 240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 270 0 1 {name=l19 lab=outb}
C {lab_pin.sym} 400 330 0 1 {name=l20 lab=vss}
T {wire outb} 460 240 0 0 0.2 0.2 {}
