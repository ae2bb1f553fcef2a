v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {opin.sym} -400 120 0 0 {name=p4 lab=outb}
C {ipin.sym} -400 160 0 0 {name=p5 lab=ibias}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vdd}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=pbias}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {bias copy: 10 uA, one ibias unit} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 0 0 0 {name=M2 l=1u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 30 0 1 {name=l5 lab=pbias}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=pbias}
C {lab_pin.sym} 640 -30 0 1 {name=l7 lab=vdd}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vdd}
T {tail diode: 10 uA} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M3 l=1u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 30 0 1 {name=l9 lab=sa}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=pbias}
C {lab_pin.sym} 1060 -30 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {half tail a: 4.5 diode units, 45 uA} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M4 l=1u w=18u ng=9 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 30 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=pbias}
C {lab_pin.sym} 1480 -30 0 1 {name=l15 lab=vdd}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vdd}
T {half tail b: 4.5 diode units, 45 uA} 1500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1880 0 0 0 {name=R1 w=0.5e-6 l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1880 -30 0 1 {name=l17 lab=sa}
C {lab_pin.sym} 1880 30 0 1 {name=l18 lab=sb}
T {degeneration: i r part of v_h, flat over t} 1920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=M5 l=0.15u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 30 0 1 {name=l19 lab=la}
C {lab_pin.sym} 2280 0 0 0 {name=l20 lab=inp}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=sa}
C {lab_pin.sym} 2320 0 0 1 {name=l22 lab=vdd}
T {input p: moderate inversion, small drain c} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 260 0 0 {name=M6 l=0.15u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 290 0 1 {name=l23 lab=lb}
C {lab_pin.sym} 180 260 0 0 {name=l24 lab=inn}
C {lab_pin.sym} 220 230 0 1 {name=l25 lab=sb}
C {lab_pin.sym} 220 260 0 1 {name=l26 lab=vdd}
T {input n: moderate inversion, small drain c} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 260 0 0 {name=M7 l=0.3u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l27 lab=la}
C {lab_pin.sym} 600 260 0 0 {name=l28 lab=la}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=vss}
C {lab_pin.sym} 640 260 0 1 {name=l30 lab=vss}
T {load diode a: strong inversion, low gm/i} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 260 0 0 {name=M8 l=0.3u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l31 lab=lb}
C {lab_pin.sym} 1020 260 0 0 {name=l32 lab=lb}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=vss}
C {lab_pin.sym} 1060 260 0 1 {name=l34 lab=vss}
T {load diode b: strong inversion, low gm/i} 1080 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=M9 l=0.15u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l35 lab=la}
C {lab_pin.sym} 1440 260 0 0 {name=l36 lab=lb}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=sx}
C {lab_pin.sym} 1480 260 0 1 {name=l38 lab=vss}
T {cross a: weak inversion, gm above the diode} 1500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=M10 l=0.15u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l39 lab=lb}
C {lab_pin.sym} 1860 260 0 0 {name=l40 lab=la}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=sx}
C {lab_pin.sym} 1900 260 0 1 {name=l42 lab=vss}
T {cross b: weak inversion, gm above the diode} 1920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 260 0 0 {name=M11 l=1u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 230 0 1 {name=l43 lab=sx}
C {lab_pin.sym} 2280 260 0 0 {name=l44 lab=ibias}
C {lab_pin.sym} 2320 290 0 1 {name=l45 lab=vss}
C {lab_pin.sym} 2320 260 0 1 {name=l46 lab=vss}
T {cross tail 50 uA: v_h follows its width, caps the swing} 2340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 520 0 0 {name=M12 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 490 0 1 {name=l47 lab=pm}
C {lab_pin.sym} 180 520 0 0 {name=l48 lab=lb}
C {lab_pin.sym} 220 550 0 1 {name=l49 lab=vss}
C {lab_pin.sym} 220 520 0 1 {name=l50 lab=vss}
T {output copy a: 1:1 of the diode} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=M13 l=0.3u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l51 lab=x}
C {lab_pin.sym} 600 520 0 0 {name=l52 lab=la}
C {lab_pin.sym} 640 550 0 1 {name=l53 lab=vss}
C {lab_pin.sym} 640 520 0 1 {name=l54 lab=vss}
T {output copy b: 1:1 of the diode} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 520 0 0 {name=M14 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 550 0 1 {name=l55 lab=pm}
C {lab_pin.sym} 1020 520 0 0 {name=l56 lab=pm}
C {lab_pin.sym} 1060 490 0 1 {name=l57 lab=vdd}
C {lab_pin.sym} 1060 520 0 1 {name=l58 lab=vdd}
T {output mirror diode: short, low c} 1080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 520 0 0 {name=M15 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 550 0 1 {name=l59 lab=x}
C {lab_pin.sym} 1440 520 0 0 {name=l60 lab=pm}
C {lab_pin.sym} 1480 490 0 1 {name=l61 lab=vdd}
C {lab_pin.sym} 1480 520 0 1 {name=l62 lab=vdd}
T {output mirror copy 1:1} 1500 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 520 0 0 {name=M16 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 550 0 1 {name=l63 lab=y}
C {lab_pin.sym} 1860 520 0 0 {name=l64 lab=x}
C {lab_pin.sym} 1900 490 0 1 {name=l65 lab=vdd}
C {lab_pin.sym} 1900 520 0 1 {name=l66 lab=vdd}
T {first inverter: light load on x} 1920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=M17 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l67 lab=y}
C {lab_pin.sym} 2280 520 0 0 {name=l68 lab=x}
C {lab_pin.sym} 2320 550 0 1 {name=l69 lab=vss}
C {lab_pin.sym} 2320 520 0 1 {name=l70 lab=vss}
T {first inverter: light load on x} 2340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=M18 l=0.13u w=3u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 810 0 1 {name=l71 lab=out}
C {lab_pin.sym} 180 780 0 0 {name=l72 lab=y}
C {lab_pin.sym} 220 750 0 1 {name=l73 lab=vdd}
C {lab_pin.sym} 220 780 0 1 {name=l74 lab=vdd}
T {out driver: muxes, buffer, outb} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=M19 l=0.13u w=1.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l75 lab=out}
C {lab_pin.sym} 600 780 0 0 {name=l76 lab=y}
C {lab_pin.sym} 640 810 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 640 780 0 1 {name=l78 lab=vss}
T {out driver: muxes, buffer, outb} 660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 780 0 0 {name=M20 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 810 0 1 {name=l79 lab=outb}
C {lab_pin.sym} 1020 780 0 0 {name=l80 lab=out}
C {lab_pin.sym} 1060 750 0 1 {name=l81 lab=vdd}
C {lab_pin.sym} 1060 780 0 1 {name=l82 lab=vdd}
T {outb inverter: one mux input} 1080 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 780 0 0 {name=M21 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l83 lab=outb}
C {lab_pin.sym} 1440 780 0 0 {name=l84 lab=out}
C {lab_pin.sym} 1480 810 0 1 {name=l85 lab=vss}
C {lab_pin.sym} 1480 780 0 1 {name=l86 lab=vss}
T {outb inverter: one mux input} 1500 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 780 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1880 750 0 1 {name=l87 lab=la}
C {lab_pin.sym} 1880 810 0 1 {name=l88 lab=vss}
T {wire a} 1920 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 780 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 2300 750 0 1 {name=l89 lab=lb}
C {lab_pin.sym} 2300 810 0 1 {name=l90 lab=vss}
T {wire b} 2340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1040 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1010 0 1 {name=l91 lab=x}
C {lab_pin.sym} 200 1070 0 1 {name=l92 lab=vss}
T {wire x} 240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1040 0 0 {name=C4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 620 1010 0 1 {name=l93 lab=out}
C {lab_pin.sym} 620 1070 0 1 {name=l94 lab=vss}
T {wire out} 660 1080 0 0 0.2 0.2 {}
