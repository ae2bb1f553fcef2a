v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=vin}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vrefh}
C {iopin.sym} -400 80 0 0 {name=p3 lab=vrefl}
C {iopin.sym} -400 120 0 0 {name=p4 lab=dach}
C {iopin.sym} -400 160 0 0 {name=p5 lab=dacl}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vsum}
C {iopin.sym} -400 240 0 0 {name=p7 lab=vint}
C {ipin.sym} -400 280 0 0 {name=p8 lab=trim3}
C {ipin.sym} -400 320 0 0 {name=p9 lab=trim2}
C {ipin.sym} -400 360 0 0 {name=p10 lab=trim1}
C {ipin.sym} -400 400 0 0 {name=p11 lab=trim0}
C {iopin.sym} -400 440 0 0 {name=p12 lab=vdd}
C {iopin.sym} -400 480 0 0 {name=p13 lab=vss}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vss}
T {dummy, ends tied} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 0 0 0 {name=R2 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 150 -30 0 1 {name=l3 lab=vrefh}
C {lab_pin.sym} 150 30 0 1 {name=l4 lab=rh1}
T {unit 1.62 kohm, four in series} 90 45 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 0 0 0 {name=R3 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 -30 0 1 {name=l5 lab=vin}
C {lab_pin.sym} 300 30 0 1 {name=l6 lab=rin1}
C {sg13g2_pr/rppd.sym} 450 0 0 0 {name=R4 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 450 -30 0 1 {name=l7 lab=vrefl}
C {lab_pin.sym} 450 30 0 1 {name=l8 lab=rl1}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R5 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 -30 0 1 {name=l9 lab=rh1}
C {lab_pin.sym} 600 30 0 1 {name=l10 lab=rh2}
C {sg13g2_pr/rppd.sym} 750 0 0 0 {name=R6 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 750 -30 0 1 {name=l11 lab=rin1}
C {lab_pin.sym} 750 30 0 1 {name=l12 lab=rin2}
C {sg13g2_pr/rppd.sym} 900 0 0 0 {name=R7 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -30 0 1 {name=l13 lab=rl1}
C {lab_pin.sym} 900 30 0 1 {name=l14 lab=rl2}
C {sg13g2_pr/rppd.sym} 1050 0 0 0 {name=R8 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1050 -30 0 1 {name=l15 lab=rh2}
C {lab_pin.sym} 1050 30 0 1 {name=l16 lab=rh3}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R9 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 -30 0 1 {name=l17 lab=rin2}
C {lab_pin.sym} 1200 30 0 1 {name=l18 lab=rin3}
C {sg13g2_pr/rppd.sym} 1350 0 0 0 {name=R10 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1350 -30 0 1 {name=l19 lab=rl2}
C {lab_pin.sym} 1350 30 0 1 {name=l20 lab=rl3}
C {sg13g2_pr/rppd.sym} 1500 0 0 0 {name=R11 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1500 -30 0 1 {name=l21 lab=rh3}
C {lab_pin.sym} 1500 30 0 1 {name=l22 lab=dach}
C {sg13g2_pr/rppd.sym} 1650 0 0 0 {name=R12 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1650 -30 0 1 {name=l23 lab=rin3}
C {lab_pin.sym} 1650 30 0 1 {name=l24 lab=vsum}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R13 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1800 -30 0 1 {name=l25 lab=rl3}
C {lab_pin.sym} 1800 30 0 1 {name=l26 lab=dacl}
C {sg13g2_pr/rppd.sym} 1950 0 0 0 {name=R14 w=1e-6 l=6e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1950 -30 0 1 {name=l27 lab=vss}
C {lab_pin.sym} 1950 30 0 1 {name=l28 lab=vss}
T {dummy, ends tied} 1890 45 0 0 0.2 0.2 {}
T {r_in, r_dach and r_dacl each 6.5 kohm: at most 7 kohm keeps their noise in budget} -60 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 250 0 0 {name=C1 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 220 0 1 {name=l29 lab=vsum}
C {lab_pin.sym} 0 280 0 1 {name=l30 lab=vint}
T {unit 0.06 c_nom, 0.40 pf: code 6 at 38 mhz at tt} -60 295 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 250 0 0 {name=C2 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 150 220 0 1 {name=l31 lab=vsum}
C {lab_pin.sym} 150 280 0 1 {name=l32 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 300 250 0 0 {name=C3 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 300 220 0 1 {name=l33 lab=vsum}
C {lab_pin.sym} 300 280 0 1 {name=l34 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 450 250 0 0 {name=C4 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 450 220 0 1 {name=l35 lab=vsum}
C {lab_pin.sym} 450 280 0 1 {name=l36 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 600 250 0 0 {name=C5 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 600 220 0 1 {name=l37 lab=vsum}
C {lab_pin.sym} 600 280 0 1 {name=l38 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 750 250 0 0 {name=C6 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 750 220 0 1 {name=l39 lab=vsum}
C {lab_pin.sym} 750 280 0 1 {name=l40 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 900 250 0 0 {name=C7 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 220 0 1 {name=l41 lab=vsum}
C {lab_pin.sym} 900 280 0 1 {name=l42 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1050 250 0 0 {name=C8 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1050 220 0 1 {name=l43 lab=vsum}
C {lab_pin.sym} 1050 280 0 1 {name=l44 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1200 250 0 0 {name=C9 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 220 0 1 {name=l45 lab=vsum}
C {lab_pin.sym} 1200 280 0 1 {name=l46 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1350 250 0 0 {name=C10 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1350 220 0 1 {name=l47 lab=vsum}
C {lab_pin.sym} 1350 280 0 1 {name=l48 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1500 250 0 0 {name=C11 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1500 220 0 1 {name=l49 lab=vsum}
C {lab_pin.sym} 1500 280 0 1 {name=l50 lab=vint}
T {c0: eleven units, 0.66 c_nom} -60 320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 500 0 0 {name=M1 l=0.13u w=18u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l51 lab=trim0}
C {lab_pin.sym} 20 470 0 1 {name=l52 lab=vsum}
C {lab_pin.sym} 20 530 0 1 {name=l53 lab=plate0}
C {lab_pin.sym} 20 500 0 1 {name=l54 lab=vss}
T {18 um, about 114 ohm at ss_cold: 53 ps with its 1 unit} -60 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 700 0 0 {name=C12 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 1 {name=l55 lab=plate0}
C {lab_pin.sym} 0 730 0 1 {name=l56 lab=vint}
C {sg13g2_pr/cap_cpara.sym} 80 700 0 0 {name=CP1 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 80 670 0 1 {name=l57 lab=plate0}
C {lab_pin.sym} 80 730 0 1 {name=l58 lab=vss}
T {plate wire} 20 745 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 500 0 0 {name=M2 l=0.13u w=36u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 500 0 0 {name=l59 lab=trim1}
C {lab_pin.sym} 720 470 0 1 {name=l60 lab=vsum}
C {lab_pin.sym} 720 530 0 1 {name=l61 lab=plate1}
C {lab_pin.sym} 720 500 0 1 {name=l62 lab=vss}
T {36 um, about 57 ohm at ss_cold: 53 ps with its 2 units} 640 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 700 700 0 0 {name=C13 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 670 0 1 {name=l63 lab=plate1}
C {lab_pin.sym} 700 730 0 1 {name=l64 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 780 700 0 0 {name=C14 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 670 0 1 {name=l65 lab=plate1}
C {lab_pin.sym} 780 730 0 1 {name=l66 lab=vint}
C {sg13g2_pr/cap_cpara.sym} 860 700 0 0 {name=CP2 model=cparasitic C=6f spiceprefix=X}
C {lab_pin.sym} 860 670 0 1 {name=l67 lab=plate1}
C {lab_pin.sym} 860 730 0 1 {name=l68 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 500 0 0 {name=M3 l=0.13u w=72u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1380 500 0 0 {name=l69 lab=trim2}
C {lab_pin.sym} 1420 470 0 1 {name=l70 lab=vsum}
C {lab_pin.sym} 1420 530 0 1 {name=l71 lab=plate2}
C {lab_pin.sym} 1420 500 0 1 {name=l72 lab=vss}
T {72 um, about 28 ohm at ss_cold: 53 ps with its 4 units} 1340 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 700 0 0 {name=C15 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1400 670 0 1 {name=l73 lab=plate2}
C {lab_pin.sym} 1400 730 0 1 {name=l74 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1480 700 0 0 {name=C16 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1480 670 0 1 {name=l75 lab=plate2}
C {lab_pin.sym} 1480 730 0 1 {name=l76 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1560 700 0 0 {name=C17 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1560 670 0 1 {name=l77 lab=plate2}
C {lab_pin.sym} 1560 730 0 1 {name=l78 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 1640 700 0 0 {name=C18 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1640 670 0 1 {name=l79 lab=plate2}
C {lab_pin.sym} 1640 730 0 1 {name=l80 lab=vint}
C {sg13g2_pr/cap_cpara.sym} 1720 700 0 0 {name=CP3 model=cparasitic C=12f spiceprefix=X}
C {lab_pin.sym} 1720 670 0 1 {name=l81 lab=plate2}
C {lab_pin.sym} 1720 730 0 1 {name=l82 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 500 0 0 {name=M4 l=0.13u w=144u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2080 500 0 0 {name=l83 lab=trim3}
C {lab_pin.sym} 2120 470 0 1 {name=l84 lab=vsum}
C {lab_pin.sym} 2120 530 0 1 {name=l85 lab=plate3}
C {lab_pin.sym} 2120 500 0 1 {name=l86 lab=vss}
T {144 um, about 14 ohm at ss_cold: 53 ps with its 8 units} 2040 545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2100 700 0 0 {name=C19 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2100 670 0 1 {name=l87 lab=plate3}
C {lab_pin.sym} 2100 730 0 1 {name=l88 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 2180 700 0 0 {name=C20 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2180 670 0 1 {name=l89 lab=plate3}
C {lab_pin.sym} 2180 730 0 1 {name=l90 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 2260 700 0 0 {name=C21 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2260 670 0 1 {name=l91 lab=plate3}
C {lab_pin.sym} 2260 730 0 1 {name=l92 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 2340 700 0 0 {name=C22 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2340 670 0 1 {name=l93 lab=plate3}
C {lab_pin.sym} 2340 730 0 1 {name=l94 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 2420 700 0 0 {name=C23 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2420 670 0 1 {name=l95 lab=plate3}
C {lab_pin.sym} 2420 730 0 1 {name=l96 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 2500 700 0 0 {name=C24 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2500 670 0 1 {name=l97 lab=plate3}
C {lab_pin.sym} 2500 730 0 1 {name=l98 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 2580 700 0 0 {name=C25 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2580 670 0 1 {name=l99 lab=plate3}
C {lab_pin.sym} 2580 730 0 1 {name=l100 lab=vint}
C {sg13g2_pr/cap_cmim.sym} 2660 700 0 0 {name=C26 model=cap_cmim w=16.34e-6 l=16.34e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 2660 670 0 1 {name=l101 lab=plate3}
C {lab_pin.sym} 2660 730 0 1 {name=l102 lab=vint}
C {sg13g2_pr/cap_cpara.sym} 2740 700 0 0 {name=CP4 model=cparasitic C=24f spiceprefix=X}
C {lab_pin.sym} 2740 670 0 1 {name=l103 lab=plate3}
C {lab_pin.sym} 2740 730 0 1 {name=l104 lab=vss}
T {vsum on the drain: the inner strips, half the junction of the outer ones} -60 560 0 0 0.2 0.2 {}
T {trim units, 1 2 4 8 of 0.06 c_nom} -60 800 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1000 0 0 {name=M5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l105 lab=trim0}
C {lab_pin.sym} 20 970 0 1 {name=l106 lab=vdd}
C {lab_pin.sym} 20 1030 0 1 {name=l107 lab=trim0_b}
C {lab_pin.sym} 20 1000 0 1 {name=l108 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1200 0 0 {name=M6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1200 0 0 {name=l109 lab=trim0}
C {lab_pin.sym} 20 1170 0 1 {name=l110 lab=trim0_b}
C {lab_pin.sym} 20 1230 0 1 {name=l111 lab=vss}
C {lab_pin.sym} 20 1200 0 1 {name=l112 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1500 0 0 {name=M7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 1500 0 0 {name=l113 lab=trim0_b}
C {lab_pin.sym} 20 1470 0 1 {name=l114 lab=plate0}
C {lab_pin.sym} 20 1530 0 1 {name=l115 lab=vint}
C {lab_pin.sym} 20 1500 0 1 {name=l116 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 1000 0 0 {name=M8 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 230 1000 0 0 {name=l117 lab=trim1}
C {lab_pin.sym} 270 970 0 1 {name=l118 lab=vdd}
C {lab_pin.sym} 270 1030 0 1 {name=l119 lab=trim1_b}
C {lab_pin.sym} 270 1000 0 1 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1200 0 0 {name=M9 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1200 0 0 {name=l121 lab=trim1}
C {lab_pin.sym} 270 1170 0 1 {name=l122 lab=trim1_b}
C {lab_pin.sym} 270 1230 0 1 {name=l123 lab=vss}
C {lab_pin.sym} 270 1200 0 1 {name=l124 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 1500 0 0 {name=M10 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 230 1500 0 0 {name=l125 lab=trim1_b}
C {lab_pin.sym} 270 1470 0 1 {name=l126 lab=plate1}
C {lab_pin.sym} 270 1530 0 1 {name=l127 lab=vint}
C {lab_pin.sym} 270 1500 0 1 {name=l128 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 1000 0 0 {name=M11 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 480 1000 0 0 {name=l129 lab=trim2}
C {lab_pin.sym} 520 970 0 1 {name=l130 lab=vdd}
C {lab_pin.sym} 520 1030 0 1 {name=l131 lab=trim2_b}
C {lab_pin.sym} 520 1000 0 1 {name=l132 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1200 0 0 {name=M12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1200 0 0 {name=l133 lab=trim2}
C {lab_pin.sym} 520 1170 0 1 {name=l134 lab=trim2_b}
C {lab_pin.sym} 520 1230 0 1 {name=l135 lab=vss}
C {lab_pin.sym} 520 1200 0 1 {name=l136 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 1500 0 0 {name=M13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 1500 0 0 {name=l137 lab=trim2_b}
C {lab_pin.sym} 520 1470 0 1 {name=l138 lab=plate2}
C {lab_pin.sym} 520 1530 0 1 {name=l139 lab=vint}
C {lab_pin.sym} 520 1500 0 1 {name=l140 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 1000 0 0 {name=M14 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 730 1000 0 0 {name=l141 lab=trim3}
C {lab_pin.sym} 770 970 0 1 {name=l142 lab=vdd}
C {lab_pin.sym} 770 1030 0 1 {name=l143 lab=trim3_b}
C {lab_pin.sym} 770 1000 0 1 {name=l144 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1200 0 0 {name=M15 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1200 0 0 {name=l145 lab=trim3}
C {lab_pin.sym} 770 1170 0 1 {name=l146 lab=trim3_b}
C {lab_pin.sym} 770 1230 0 1 {name=l147 lab=vss}
C {lab_pin.sym} 770 1200 0 1 {name=l148 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 1500 0 0 {name=M16 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 730 1500 0 0 {name=l149 lab=trim3_b}
C {lab_pin.sym} 770 1470 0 1 {name=l150 lab=plate3}
C {lab_pin.sym} 770 1530 0 1 {name=l151 lab=vint}
C {lab_pin.sym} 770 1500 0 1 {name=l152 lab=vss}
T {trim inverters: static, minimum} -60 1245 0 0 0.2 0.2 {}
T {keepers: an unused group's plate sits at vint, so it holds no charge and has a dc path} -60 1545 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2000 0 0 0 {name=CP5 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 1 {name=l153 lab=vsum}
C {lab_pin.sym} 2000 30 0 1 {name=l154 lab=vss}
T {wire} 1940 45 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2150 0 0 0 {name=CP6 model=cparasitic C=40f spiceprefix=X}
C {lab_pin.sym} 2150 -30 0 1 {name=l155 lab=vint}
C {lab_pin.sym} 2150 30 0 1 {name=l156 lab=vss}
T {wire} 2090 45 0 0 0.2 0.2 {}
