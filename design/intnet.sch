v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {ipin.sym} -400 40 0 0 {name=p2 lab=vdac}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vsum}
C {iopin.sym} -400 120 0 0 {name=p4 lab=vint}
C {ipin.sym} -400 160 0 0 {name=p5 lab=trim2}
C {ipin.sym} -400 200 0 0 {name=p6 lab=trim1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=trim0}
C {iopin.sym} -400 280 0 0 {name=p8 lab=vdd}
C {iopin.sym} -400 320 0 0 {name=p9 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vin}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=rin1}
T {unit 2.25 kOhm} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=R2 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 1 {name=l3 lab=vdac}
C {lab_pin.sym} 150 30 0 1 {name=l4 lab=rdac1}
T {unit 2.25 kOhm} 90 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R3 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=rin1}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=rin2}
T {unit 2.25 kOhm} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=R4 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 1 {name=l7 lab=rdac1}
C {lab_pin.sym} 450 30 0 1 {name=l8 lab=rdac2}
T {unit 2.25 kOhm} 390 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=rin2}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=rin3}
T {unit 2.25 kOhm} 540 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R6 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -30 0 1 {name=l11 lab=rdac2}
C {lab_pin.sym} 750 30 0 1 {name=l12 lab=rdac3}
T {unit 2.25 kOhm} 690 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R7 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=rin3}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=vsum}
T {unit 2.25 kOhm} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1050 0 0 0 {name=R8 w=1e-6 l=8.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l15 lab=rdac3}
C {lab_pin.sym} 1050 30 0 1 {name=l16 lab=vsum}
T {unit 2.25 kOhm} 990 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l17 lab=vsum}
C {lab_pin.sym} 0 280 0 1 {name=l18 lab=vint}
T {0.04 of c_nom} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 250 0 0 {name=C2 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 220 0 1 {name=l19 lab=vsum}
C {lab_pin.sym} 150 280 0 1 {name=l20 lab=vint}
T {0.04 of c_nom} 90 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C3 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l21 lab=vsum}
C {lab_pin.sym} 300 280 0 1 {name=l22 lab=vint}
T {0.04 of c_nom} 240 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 450 250 0 0 {name=C4 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 220 0 1 {name=l23 lab=vsum}
C {lab_pin.sym} 450 280 0 1 {name=l24 lab=vint}
T {0.04 of c_nom} 390 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C5 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l25 lab=vsum}
C {lab_pin.sym} 600 280 0 1 {name=l26 lab=vint}
T {0.04 of c_nom} 540 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 250 0 0 {name=C6 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 220 0 1 {name=l27 lab=vsum}
C {lab_pin.sym} 750 280 0 1 {name=l28 lab=vint}
T {0.04 of c_nom} 690 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C7 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l29 lab=vsum}
C {lab_pin.sym} 900 280 0 1 {name=l30 lab=vint}
T {0.04 of c_nom} 840 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1050 250 0 0 {name=C8 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 220 0 1 {name=l31 lab=vsum}
C {lab_pin.sym} 1050 280 0 1 {name=l32 lab=vint}
T {0.04 of c_nom} 990 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C9 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l33 lab=vsum}
C {lab_pin.sym} 1200 280 0 1 {name=l34 lab=vint}
T {0.04 of c_nom} 1140 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1350 250 0 0 {name=C10 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 220 0 1 {name=l35 lab=vsum}
C {lab_pin.sym} 1350 280 0 1 {name=l36 lab=vint}
T {0.04 of c_nom} 1290 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C11 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l37 lab=vsum}
C {lab_pin.sym} 1500 280 0 1 {name=l38 lab=vint}
T {0.04 of c_nom} 1440 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1650 250 0 0 {name=C12 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1650 220 0 1 {name=l39 lab=vsum}
C {lab_pin.sym} 1650 280 0 1 {name=l40 lab=vint}
T {0.04 of c_nom} 1590 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 250 0 0 {name=C13 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 220 0 1 {name=l41 lab=vsum}
C {lab_pin.sym} 1800 280 0 1 {name=l42 lab=vint}
T {0.04 of c_nom} 1740 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1950 250 0 0 {name=C14 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1950 220 0 1 {name=l43 lab=vsum}
C {lab_pin.sym} 1950 280 0 1 {name=l44 lab=vint}
T {0.04 of c_nom} 1890 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 250 0 0 {name=C15 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 220 0 1 {name=l45 lab=vsum}
C {lab_pin.sym} 2100 280 0 1 {name=l46 lab=vint}
T {0.04 of c_nom} 2040 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2250 250 0 0 {name=C16 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2250 220 0 1 {name=l47 lab=vsum}
C {lab_pin.sym} 2250 280 0 1 {name=l48 lab=vint}
T {0.04 of c_nom} 2190 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 250 0 0 {name=C17 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2400 220 0 1 {name=l49 lab=vsum}
C {lab_pin.sym} 2400 280 0 1 {name=l50 lab=vint}
T {0.04 of c_nom} 2340 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2550 250 0 0 {name=C18 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2550 220 0 1 {name=l51 lab=vsum}
C {lab_pin.sym} 2550 280 0 1 {name=l52 lab=vint}
T {0.04 of c_nom} 2490 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2700 250 0 0 {name=C19 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2700 220 0 1 {name=l53 lab=vsum}
C {lab_pin.sym} 2700 280 0 1 {name=l54 lab=vint}
T {0.04 of c_nom} 2640 295 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l55 lab=trim0}
C {lab_pin.sym} 20 470 0 1 {name=l56 lab=plate0}
C {lab_pin.sym} 20 530 0 1 {name=l57 lab=vsum}
C {lab_pin.sym} 20 500 0 1 {name=l58 lab=vss}
T {trim switch: about 320 ohm, 120 ps with its unit} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C20 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l59 lab=plate0}
C {lab_pin.sym} 0 730 0 1 {name=l60 lab=vint}
T {0.04 of c_nom} -60 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 80 700 0 0 {name=C21 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 80 670 0 1 {name=l61 lab=plate0}
C {lab_pin.sym} 80 730 0 1 {name=l62 lab=vint}
T {0.04 of c_nom} 20 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 160 700 0 0 {name=C22 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 160 670 0 1 {name=l63 lab=plate0}
C {lab_pin.sym} 160 730 0 1 {name=l64 lab=vss}
T {plate wire} 100 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 500 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 500 0 0 {name=l65 lab=trim1}
C {lab_pin.sym} 270 470 0 1 {name=l66 lab=plate1}
C {lab_pin.sym} 270 530 0 1 {name=l67 lab=vsum}
C {lab_pin.sym} 270 500 0 1 {name=l68 lab=vss}
T {trim switch: about 320 ohm, 120 ps with its unit} 190 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 250 700 0 0 {name=C23 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 250 670 0 1 {name=l69 lab=plate1}
C {lab_pin.sym} 250 730 0 1 {name=l70 lab=vint}
T {0.04 of c_nom} 190 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 330 700 0 0 {name=C24 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 330 670 0 1 {name=l71 lab=plate1}
C {lab_pin.sym} 330 730 0 1 {name=l72 lab=vint}
T {0.04 of c_nom} 270 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 410 700 0 0 {name=C25 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 410 670 0 1 {name=l73 lab=plate1}
C {lab_pin.sym} 410 730 0 1 {name=l74 lab=vss}
T {plate wire} 350 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 500 0 0 {name=M3 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 500 0 0 {name=l75 lab=trim1}
C {lab_pin.sym} 520 470 0 1 {name=l76 lab=plate2}
C {lab_pin.sym} 520 530 0 1 {name=l77 lab=vsum}
C {lab_pin.sym} 520 500 0 1 {name=l78 lab=vss}
T {trim switch: about 320 ohm, 120 ps with its unit} 440 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 700 0 0 {name=C26 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 670 0 1 {name=l79 lab=plate2}
C {lab_pin.sym} 500 730 0 1 {name=l80 lab=vint}
T {0.04 of c_nom} 440 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 580 700 0 0 {name=C27 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 580 670 0 1 {name=l81 lab=plate2}
C {lab_pin.sym} 580 730 0 1 {name=l82 lab=vint}
T {0.04 of c_nom} 520 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 660 700 0 0 {name=C28 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 660 670 0 1 {name=l83 lab=plate2}
C {lab_pin.sym} 660 730 0 1 {name=l84 lab=vss}
T {plate wire} 600 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 500 0 0 {name=M4 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 500 0 0 {name=l85 lab=trim2}
C {lab_pin.sym} 770 470 0 1 {name=l86 lab=plate3}
C {lab_pin.sym} 770 530 0 1 {name=l87 lab=vsum}
C {lab_pin.sym} 770 500 0 1 {name=l88 lab=vss}
T {trim switch: about 320 ohm, 120 ps with its unit} 690 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 750 700 0 0 {name=C29 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 670 0 1 {name=l89 lab=plate3}
C {lab_pin.sym} 750 730 0 1 {name=l90 lab=vint}
T {0.04 of c_nom} 690 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 830 700 0 0 {name=C30 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 830 670 0 1 {name=l91 lab=plate3}
C {lab_pin.sym} 830 730 0 1 {name=l92 lab=vint}
T {0.04 of c_nom} 770 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 910 700 0 0 {name=C31 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 910 670 0 1 {name=l93 lab=plate3}
C {lab_pin.sym} 910 730 0 1 {name=l94 lab=vss}
T {plate wire} 850 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 500 0 0 {name=M5 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 500 0 0 {name=l95 lab=trim2}
C {lab_pin.sym} 1020 470 0 1 {name=l96 lab=plate4}
C {lab_pin.sym} 1020 530 0 1 {name=l97 lab=vsum}
C {lab_pin.sym} 1020 500 0 1 {name=l98 lab=vss}
T {trim switch: about 320 ohm, 120 ps with its unit} 940 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1000 700 0 0 {name=C32 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1000 670 0 1 {name=l99 lab=plate4}
C {lab_pin.sym} 1000 730 0 1 {name=l100 lab=vint}
T {0.04 of c_nom} 940 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1080 700 0 0 {name=C33 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1080 670 0 1 {name=l101 lab=plate4}
C {lab_pin.sym} 1080 730 0 1 {name=l102 lab=vint}
T {0.04 of c_nom} 1020 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1160 700 0 0 {name=C34 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1160 670 0 1 {name=l103 lab=plate4}
C {lab_pin.sym} 1160 730 0 1 {name=l104 lab=vss}
T {plate wire} 1100 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 500 0 0 {name=M6 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 500 0 0 {name=l105 lab=trim2}
C {lab_pin.sym} 1270 470 0 1 {name=l106 lab=plate5}
C {lab_pin.sym} 1270 530 0 1 {name=l107 lab=vsum}
C {lab_pin.sym} 1270 500 0 1 {name=l108 lab=vss}
T {trim switch: about 320 ohm, 120 ps with its unit} 1190 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1250 700 0 0 {name=C35 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1250 670 0 1 {name=l109 lab=plate5}
C {lab_pin.sym} 1250 730 0 1 {name=l110 lab=vint}
T {0.04 of c_nom} 1190 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1330 700 0 0 {name=C36 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1330 670 0 1 {name=l111 lab=plate5}
C {lab_pin.sym} 1330 730 0 1 {name=l112 lab=vint}
T {0.04 of c_nom} 1270 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1410 700 0 0 {name=C37 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1410 670 0 1 {name=l113 lab=plate5}
C {lab_pin.sym} 1410 730 0 1 {name=l114 lab=vss}
T {plate wire} 1350 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 500 0 0 {name=M7 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l115 lab=trim2}
C {lab_pin.sym} 1520 470 0 1 {name=l116 lab=plate6}
C {lab_pin.sym} 1520 530 0 1 {name=l117 lab=vsum}
C {lab_pin.sym} 1520 500 0 1 {name=l118 lab=vss}
T {trim switch: about 320 ohm, 120 ps with its unit} 1440 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 700 0 0 {name=C38 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 670 0 1 {name=l119 lab=plate6}
C {lab_pin.sym} 1500 730 0 1 {name=l120 lab=vint}
T {0.04 of c_nom} 1440 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1580 700 0 0 {name=C39 model=cap_cmim w=11.26e-6 l=11.26e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1580 670 0 1 {name=l121 lab=plate6}
C {lab_pin.sym} 1580 730 0 1 {name=l122 lab=vint}
T {0.04 of c_nom} 1520 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1660 700 0 0 {name=C40 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1660 670 0 1 {name=l123 lab=plate6}
C {lab_pin.sym} 1660 730 0 1 {name=l124 lab=vss}
T {plate wire} 1600 745 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=C41 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l125 lab=vsum}
C {lab_pin.sym} 2000 30 0 1 {name=l126 lab=vss}
T {wire} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2150 0 0 0 {name=C42 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 2150 -30 0 1 {name=l127 lab=vint}
C {lab_pin.sym} 2150 30 0 1 {name=l128 lab=vss}
T {wire} 2090 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l129 lab=trim0}
C {lab_pin.sym} 20 970 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l131 lab=trim0_b}
C {lab_pin.sym} 20 1000 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l133 lab=trim0}
C {lab_pin.sym} 20 1170 0 1 {name=l134 lab=trim0_b}
C {lab_pin.sym} 20 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=M10 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1000 0 0 {name=l137 lab=trim1}
C {lab_pin.sym} 270 970 0 1 {name=l138 lab=vdd}
C {lab_pin.sym} 270 1030 0 1 {name=l139 lab=trim1_b}
C {lab_pin.sym} 270 1000 0 1 {name=l140 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=M11 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1200 0 0 {name=l141 lab=trim1}
C {lab_pin.sym} 270 1170 0 1 {name=l142 lab=trim1_b}
C {lab_pin.sym} 270 1230 0 1 {name=l143 lab=vss}
C {lab_pin.sym} 270 1200 0 1 {name=l144 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=M12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l145 lab=trim2}
C {lab_pin.sym} 520 970 0 1 {name=l146 lab=vdd}
C {lab_pin.sym} 520 1030 0 1 {name=l147 lab=trim2_b}
C {lab_pin.sym} 520 1000 0 1 {name=l148 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l149 lab=trim2}
C {lab_pin.sym} 520 1170 0 1 {name=l150 lab=trim2_b}
C {lab_pin.sym} 520 1230 0 1 {name=l151 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l152 lab=vss}
T {trim inverters: static, minimum} -60 1245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M14 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l153 lab=trim0_b}
C {lab_pin.sym} 20 1470 0 1 {name=l154 lab=plate0}
C {lab_pin.sym} 20 1530 0 1 {name=l155 lab=vint}
C {lab_pin.sym} 20 1500 0 1 {name=l156 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1500 0 0 {name=l157 lab=trim1_b}
C {lab_pin.sym} 270 1470 0 1 {name=l158 lab=plate1}
C {lab_pin.sym} 270 1530 0 1 {name=l159 lab=vint}
C {lab_pin.sym} 270 1500 0 1 {name=l160 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l161 lab=trim1_b}
C {lab_pin.sym} 520 1470 0 1 {name=l162 lab=plate2}
C {lab_pin.sym} 520 1530 0 1 {name=l163 lab=vint}
C {lab_pin.sym} 520 1500 0 1 {name=l164 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=M17 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1500 0 0 {name=l165 lab=trim2_b}
C {lab_pin.sym} 770 1470 0 1 {name=l166 lab=plate3}
C {lab_pin.sym} 770 1530 0 1 {name=l167 lab=vint}
C {lab_pin.sym} 770 1500 0 1 {name=l168 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1500 0 0 {name=M18 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 1500 0 0 {name=l169 lab=trim2_b}
C {lab_pin.sym} 1020 1470 0 1 {name=l170 lab=plate4}
C {lab_pin.sym} 1020 1530 0 1 {name=l171 lab=vint}
C {lab_pin.sym} 1020 1500 0 1 {name=l172 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 1500 0 0 {name=M19 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1230 1500 0 0 {name=l173 lab=trim2_b}
C {lab_pin.sym} 1270 1470 0 1 {name=l174 lab=plate5}
C {lab_pin.sym} 1270 1530 0 1 {name=l175 lab=vint}
C {lab_pin.sym} 1270 1500 0 1 {name=l176 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 1500 0 0 {name=M20 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1480 1500 0 0 {name=l177 lab=trim2_b}
C {lab_pin.sym} 1520 1470 0 1 {name=l178 lab=plate6}
C {lab_pin.sym} 1520 1530 0 1 {name=l179 lab=vint}
C {lab_pin.sym} 1520 1500 0 1 {name=l180 lab=vss}
T {keepers: an unused unit's plate sits at vint, so it holds no charge and has a dc path} -60 1545 0 0 0.2 0.2 {}
