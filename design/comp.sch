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
C {sg13g2_pr/sg13_lv_nmos.sym} 200 0 0 0 {name=Msa l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 -30 0 1 {name=l1 lab=fa}
C {lab_pin.sym} 180 0 0 0 {name=l2 lab=ibias}
C {lab_pin.sym} 220 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 220 0 0 1 {name=l4 lab=vss}
T {follower sink a: 3 ibias units, 30 uA} 240 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 0 0 0 {name=Msb l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 -30 0 1 {name=l5 lab=fb}
C {lab_pin.sym} 600 0 0 0 {name=l6 lab=ibias}
C {lab_pin.sym} 640 30 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 640 0 0 1 {name=l8 lab=vss}
T {follower sink b: 3 ibias units, 30 uA} 660 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 0 0 0 {name=M5 l=0.15u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 -30 0 1 {name=l9 lab=sa}
C {lab_pin.sym} 1020 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 1060 30 0 1 {name=l11 lab=fa}
C {lab_pin.sym} 1060 0 0 1 {name=l12 lab=vdd}
T {input a: fixed 30 ua; body at vdd, for a vsg that keeps it saturated at 1.32 v} 1080 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 0 0 0 {name=M6 l=0.15u w=8u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 -30 0 1 {name=l13 lab=sb}
C {lab_pin.sym} 1440 0 0 0 {name=l14 lab=inn}
C {lab_pin.sym} 1480 30 0 1 {name=l15 lab=fb}
C {lab_pin.sym} 1480 0 0 1 {name=l16 lab=vdd}
T {input b: as m5} 1500 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 0 0 0 {name=Mfa l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1900 -30 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 1860 0 0 0 {name=l18 lab=fa}
C {lab_pin.sym} 1900 30 0 1 {name=l19 lab=sa}
C {lab_pin.sym} 1900 0 0 1 {name=l20 lab=vdd}
T {follower feedback a: holds sa at inp plus a fixed vgs, small and at a high vgs, so that m5 stays saturated at 1.32 v} 1920 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 0 0 0 {name=Mfb l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 -30 0 1 {name=l21 lab=vdd}
C {lab_pin.sym} 2280 0 0 0 {name=l22 lab=fb}
C {lab_pin.sym} 2320 30 0 1 {name=l23 lab=sb}
C {lab_pin.sym} 2320 0 0 1 {name=l24 lab=vdd}
T {follower feedback b: holds sb at inn plus a fixed vgs} 2340 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 260 0 0 {name=R1 w=1u l=3u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 230 0 1 {name=l25 lab=sa}
C {lab_pin.sym} 200 290 0 1 {name=l26 lab=sb}
T {degeneration: carries exactly (inp - inn)/r, v_h = i r} 240 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 260 0 0 {name=Mca l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 230 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 600 260 0 0 {name=l28 lab=fa}
C {lab_pin.sym} 640 290 0 1 {name=l29 lab=la}
C {lab_pin.sym} 640 260 0 1 {name=l30 lab=vdd}
T {copy of mfa into the latch, 1:1} 660 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 260 0 0 {name=Mcb l=0.25u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1060 230 0 1 {name=l31 lab=vdd}
C {lab_pin.sym} 1020 260 0 0 {name=l32 lab=fb}
C {lab_pin.sym} 1060 290 0 1 {name=l33 lab=lb}
C {lab_pin.sym} 1060 260 0 1 {name=l34 lab=vdd}
T {copy of mfb into the latch, 1:1} 1080 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 260 0 0 {name=M7 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 230 0 1 {name=l35 lab=la}
C {lab_pin.sym} 1440 260 0 0 {name=l36 lab=cm}
C {lab_pin.sym} 1480 290 0 1 {name=l37 lab=vss}
C {lab_pin.sym} 1480 260 0 1 {name=l38 lab=vss}
T {load a: current sink on the common mode, high differential impedance} 1500 300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 260 0 0 {name=M8 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 230 0 1 {name=l39 lab=lb}
C {lab_pin.sym} 1860 260 0 0 {name=l40 lab=cm}
C {lab_pin.sym} 1900 290 0 1 {name=l41 lab=vss}
C {lab_pin.sym} 1900 260 0 1 {name=l42 lab=vss}
T {load b: current sink on the common mode} 1920 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 2300 260 0 0 {name=Ra w=0.5u l=12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2300 230 0 1 {name=l43 lab=la}
C {lab_pin.sym} 2300 290 0 1 {name=l44 lab=cm}
T {common-mode sense a: sets the latch's differential load} 2340 300 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 200 520 0 0 {name=Rb w=0.5u l=12u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 490 0 1 {name=l45 lab=lb}
C {lab_pin.sym} 200 550 0 1 {name=l46 lab=cm}
T {common-mode sense b} 240 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 520 0 0 {name=M9 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 490 0 1 {name=l47 lab=la}
C {lab_pin.sym} 600 520 0 0 {name=l48 lab=lb}
C {lab_pin.sym} 640 550 0 1 {name=l49 lab=sx}
C {lab_pin.sym} 640 520 0 1 {name=l50 lab=vss}
T {cross a: strong inversion for a sharp fold} 660 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 520 0 0 {name=M10 l=0.2u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 490 0 1 {name=l51 lab=lb}
C {lab_pin.sym} 1020 520 0 0 {name=l52 lab=la}
C {lab_pin.sym} 1060 550 0 1 {name=l53 lab=sx}
C {lab_pin.sym} 1060 520 0 1 {name=l54 lab=vss}
T {cross b: strong inversion for a sharp fold} 1080 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 520 0 0 {name=M11 l=1u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 490 0 1 {name=l55 lab=sx}
C {lab_pin.sym} 1440 520 0 0 {name=l56 lab=ibias}
C {lab_pin.sym} 1480 550 0 1 {name=l57 lab=vss}
C {lab_pin.sym} 1480 520 0 1 {name=l58 lab=vss}
T {cross tail: 30 uA, the i of v_h = i r} 1500 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 520 0 0 {name=Mnr l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 490 0 1 {name=l59 lab=rr}
C {lab_pin.sym} 1860 520 0 0 {name=l60 lab=cm}
C {lab_pin.sym} 1900 550 0 1 {name=l61 lab=qr}
C {lab_pin.sym} 1900 520 0 1 {name=l62 lab=vss}
T {replica of the side comparators at the common mode} 1920 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 520 0 0 {name=Mqr l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 490 0 1 {name=l63 lab=qr}
C {lab_pin.sym} 2280 520 0 0 {name=l64 lab=ibias}
C {lab_pin.sym} 2320 550 0 1 {name=l65 lab=vss}
C {lab_pin.sym} 2320 520 0 1 {name=l66 lab=vss}
T {replica limit: 15 uA} 2340 560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 780 0 0 {name=Mpr l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 750 0 1 {name=l67 lab=vdd}
C {lab_pin.sym} 180 780 0 0 {name=l68 lab=rr}
C {lab_pin.sym} 220 810 0 1 {name=l69 lab=rr}
C {lab_pin.sym} 220 780 0 1 {name=l70 lab=vdd}
T {replica diode: pull-up reference} 240 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 780 0 0 {name=Mna l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 640 750 0 1 {name=l71 lab=xa}
C {lab_pin.sym} 600 780 0 0 {name=l72 lab=la}
C {lab_pin.sym} 640 810 0 1 {name=l73 lab=qa}
C {lab_pin.sym} 640 780 0 1 {name=l74 lab=vss}
T {side comparator a: trips at la = cm} 660 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 780 0 0 {name=Mqa l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 750 0 1 {name=l75 lab=qa}
C {lab_pin.sym} 1020 780 0 0 {name=l76 lab=ibias}
C {lab_pin.sym} 1060 810 0 1 {name=l77 lab=vss}
C {lab_pin.sym} 1060 780 0 1 {name=l78 lab=vss}
T {limit a: twice the pull-up, equal rise and fall} 1080 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 780 0 0 {name=Mpa l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 750 0 1 {name=l79 lab=vdd}
C {lab_pin.sym} 1440 780 0 0 {name=l80 lab=rr}
C {lab_pin.sym} 1480 810 0 1 {name=l81 lab=xa}
C {lab_pin.sym} 1480 780 0 1 {name=l82 lab=vdd}
T {pull-up a: copy of the replica current} 1500 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 780 0 0 {name=Mnb l=0.5u w=0.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 750 0 1 {name=l83 lab=xb}
C {lab_pin.sym} 1860 780 0 0 {name=l84 lab=lb}
C {lab_pin.sym} 1900 810 0 1 {name=l85 lab=qb}
C {lab_pin.sym} 1900 780 0 1 {name=l86 lab=vss}
T {side comparator b: trips at lb = cm} 1920 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 780 0 0 {name=Mqb l=1u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2320 750 0 1 {name=l87 lab=qb}
C {lab_pin.sym} 2280 780 0 0 {name=l88 lab=ibias}
C {lab_pin.sym} 2320 810 0 1 {name=l89 lab=vss}
C {lab_pin.sym} 2320 780 0 1 {name=l90 lab=vss}
T {limit b: twice the pull-up, equal rise and fall} 2340 820 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 1040 0 0 {name=Mpb l=0.3u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 220 1010 0 1 {name=l91 lab=vdd}
C {lab_pin.sym} 180 1040 0 0 {name=l92 lab=rr}
C {lab_pin.sym} 220 1070 0 1 {name=l93 lab=xb}
C {lab_pin.sym} 220 1040 0 1 {name=l94 lab=vdd}
T {pull-up b: copy of the replica current} 240 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1040 0 0 {name=Mya_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1010 0 1 {name=l95 lab=vdd}
C {lab_pin.sym} 600 1040 0 0 {name=l96 lab=xa}
C {lab_pin.sym} 640 1070 0 1 {name=l97 lab=ya}
C {lab_pin.sym} 640 1040 0 1 {name=l98 lab=vdd}
T {first inverter a: light load on xa} 660 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1040 0 0 {name=Mya_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1010 0 1 {name=l99 lab=ya}
C {lab_pin.sym} 1020 1040 0 0 {name=l100 lab=xa}
C {lab_pin.sym} 1060 1070 0 1 {name=l101 lab=vss}
C {lab_pin.sym} 1060 1040 0 1 {name=l102 lab=vss}
T {first inverter a} 1080 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1040 0 0 {name=Mza_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1010 0 1 {name=l103 lab=vdd}
C {lab_pin.sym} 1440 1040 0 0 {name=l104 lab=ya}
C {lab_pin.sym} 1480 1070 0 1 {name=l105 lab=za}
C {lab_pin.sym} 1480 1040 0 1 {name=l106 lab=vdd}
T {second inverter a} 1500 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1040 0 0 {name=Mza_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1010 0 1 {name=l107 lab=za}
C {lab_pin.sym} 1860 1040 0 0 {name=l108 lab=ya}
C {lab_pin.sym} 1900 1070 0 1 {name=l109 lab=vss}
C {lab_pin.sym} 1900 1040 0 1 {name=l110 lab=vss}
T {second inverter a} 1920 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1040 0 0 {name=Mout_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1010 0 1 {name=l111 lab=vdd}
C {lab_pin.sym} 2280 1040 0 0 {name=l112 lab=za}
C {lab_pin.sym} 2320 1070 0 1 {name=l113 lab=out}
C {lab_pin.sym} 2320 1040 0 1 {name=l114 lab=vdd}
T {out driver: buffer and two mux inputs} 2340 1080 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1300 0 0 {name=Mout_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1270 0 1 {name=l115 lab=out}
C {lab_pin.sym} 180 1300 0 0 {name=l116 lab=za}
C {lab_pin.sym} 220 1330 0 1 {name=l117 lab=vss}
C {lab_pin.sym} 220 1300 0 1 {name=l118 lab=vss}
T {out driver} 240 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 1300 0 0 {name=Myb_p l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 640 1270 0 1 {name=l119 lab=vdd}
C {lab_pin.sym} 600 1300 0 0 {name=l120 lab=xb}
C {lab_pin.sym} 640 1330 0 1 {name=l121 lab=yb}
C {lab_pin.sym} 640 1300 0 1 {name=l122 lab=vdd}
T {first inverter b: as side a} 660 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 1300 0 0 {name=Myb_n l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1060 1270 0 1 {name=l123 lab=yb}
C {lab_pin.sym} 1020 1300 0 0 {name=l124 lab=xb}
C {lab_pin.sym} 1060 1330 0 1 {name=l125 lab=vss}
C {lab_pin.sym} 1060 1300 0 1 {name=l126 lab=vss}
T {first inverter b} 1080 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 1300 0 0 {name=Mzb_p l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1480 1270 0 1 {name=l127 lab=vdd}
C {lab_pin.sym} 1440 1300 0 0 {name=l128 lab=yb}
C {lab_pin.sym} 1480 1330 0 1 {name=l129 lab=zb}
C {lab_pin.sym} 1480 1300 0 1 {name=l130 lab=vdd}
T {second inverter b} 1500 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1880 1300 0 0 {name=Mzb_n l=0.13u w=0.75u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1900 1270 0 1 {name=l131 lab=zb}
C {lab_pin.sym} 1860 1300 0 0 {name=l132 lab=yb}
C {lab_pin.sym} 1900 1330 0 1 {name=l133 lab=vss}
C {lab_pin.sym} 1900 1300 0 1 {name=l134 lab=vss}
T {second inverter b} 1920 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 1300 0 0 {name=Moutb_p l=0.13u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2320 1270 0 1 {name=l135 lab=vdd}
C {lab_pin.sym} 2280 1300 0 0 {name=l136 lab=zb}
C {lab_pin.sym} 2320 1330 0 1 {name=l137 lab=outb}
C {lab_pin.sym} 2320 1300 0 1 {name=l138 lab=vdd}
T {outb driver: same as out, so the edges match} 2340 1340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 1560 0 0 {name=Moutb_n l=0.13u w=2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 220 1530 0 1 {name=l139 lab=outb}
C {lab_pin.sym} 180 1560 0 0 {name=l140 lab=zb}
C {lab_pin.sym} 220 1590 0 1 {name=l141 lab=vss}
C {lab_pin.sym} 220 1560 0 1 {name=l142 lab=vss}
T {outb driver} 240 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1560 0 0 {name=C1 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 620 1530 0 1 {name=l143 lab=la}
C {lab_pin.sym} 620 1590 0 1 {name=l144 lab=vss}
T {wire la} 660 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1560 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 1530 0 1 {name=l145 lab=lb}
C {lab_pin.sym} 1040 1590 0 1 {name=l146 lab=vss}
T {wire lb} 1080 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1560 0 0 {name=C3 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1460 1530 0 1 {name=l147 lab=fa}
C {lab_pin.sym} 1460 1590 0 1 {name=l148 lab=vss}
T {wire fa} 1500 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1880 1560 0 0 {name=C4 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 1880 1530 0 1 {name=l149 lab=fb}
C {lab_pin.sym} 1880 1590 0 1 {name=l150 lab=vss}
T {wire fb} 1920 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2300 1560 0 0 {name=C5 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 2300 1530 0 1 {name=l151 lab=xa}
C {lab_pin.sym} 2300 1590 0 1 {name=l152 lab=vss}
T {wire xa} 2340 1600 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 1820 0 0 {name=C6 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 200 1790 0 1 {name=l153 lab=xb}
C {lab_pin.sym} 200 1850 0 1 {name=l154 lab=vss}
T {wire xb} 240 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 620 1820 0 0 {name=C7 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} 620 1790 0 1 {name=l155 lab=cm}
C {lab_pin.sym} 620 1850 0 1 {name=l156 lab=vss}
T {wire cm} 660 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 1820 0 0 {name=C8 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1040 1790 0 1 {name=l157 lab=out}
C {lab_pin.sym} 1040 1850 0 1 {name=l158 lab=vss}
T {wire out} 1080 1860 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 1820 0 0 {name=C9 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1460 1790 0 1 {name=l159 lab=outb}
C {lab_pin.sym} 1460 1850 0 1 {name=l160 lab=vss}
T {wire outb} 1500 1860 0 0 0.2 0.2 {}
