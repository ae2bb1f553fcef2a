v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=inp}
C {ipin.sym} -400 40 0 0 {name=p2 lab=inn}
C {opin.sym} -400 80 0 0 {name=p3 lab=out}
C {ipin.sym} -400 120 0 0 {name=p4 lab=ibias}
C {iopin.sym} -400 160 0 0 {name=p5 lab=vdd}
C {iopin.sym} -400 200 0 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l1 lab=ibias}
C {lab_pin.sym} 20 -30 0 1 {name=l2 lab=pbias}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=vss}
T {bias: 10 uA copy of ibias} -60 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 200 0 0 {name=M2 l=1u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l5 lab=pbias}
C {lab_pin.sym} 20 170 0 1 {name=l6 lab=vdd}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=pbias}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=vdd}
T {pmos mirror unit: 10 uA, long for matching to the tail and output} -60 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 0 0 0 {name=M3 l=1u w=144u ng=36 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l9 lab=pbias}
C {lab_pin.sym} 320 -30 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 320 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 320 0 0 1 {name=l12 lab=vdd}
T {tail: 36 units, 360 ua for the pair gm that its thermal noise needs} 240 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 200 0 0 {name=M4 l=0.5u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l13 lab=inn}
C {lab_pin.sym} 320 170 0 1 {name=l14 lab=tail}
C {lab_pin.sym} 320 230 0 1 {name=l15 lab=diode}
C {lab_pin.sym} 320 200 0 1 {name=l16 lab=tail}
T {input: 0.5 um long for a 2.4 pf gate against 3.7, a better feedback factor; wide for gm, 10 um fingers} 240 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 200 0 0 {name=M5 l=0.5u w=1200u ng=120 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 200 0 0 {name=l17 lab=inp}
C {lab_pin.sym} 620 170 0 1 {name=l18 lab=tail}
C {lab_pin.sym} 620 230 0 1 {name=l19 lab=first}
C {lab_pin.sym} 620 200 0 1 {name=l20 lab=tail}
T {input: as m4} 540 245 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 400 0 0 {name=M6 l=1.4u w=84u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 280 400 0 0 {name=l21 lab=diode}
C {lab_pin.sym} 320 370 0 1 {name=l22 lab=diode}
C {lab_pin.sym} 320 430 0 1 {name=l23 lab=diode_source}
C {lab_pin.sym} 320 400 0 1 {name=l24 lab=vss}
T {mirror: long for its flicker, diode at 0.41 v to match the output gate} 240 445 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 400 0 0 {name=M7 l=1.4u w=84u ng=14 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 400 0 0 {name=l25 lab=diode}
C {lab_pin.sym} 620 370 0 1 {name=l26 lab=first}
C {lab_pin.sym} 620 430 0 1 {name=l27 lab=first_source}
C {lab_pin.sym} 620 400 0 1 {name=l28 lab=vss}
T {mirror: as m6} 540 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 600 0 0 {name=R2 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 300 570 0 1 {name=l29 lab=diode_source}
C {lab_pin.sym} 300 630 0 1 {name=l30 lab=vss}
T {degeneration: about 290 ohm, more raises the offset} 240 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 600 0 0 {name=R3 w=2e-6 l=2e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 600 570 0 1 {name=l31 lab=first_source}
C {lab_pin.sym} 600 630 0 1 {name=l32 lab=vss}
T {degeneration: as r2} 540 645 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 0 0 0 {name=M10 l=0.5u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l33 lab=pgate}
C {lab_pin.sym} 920 -30 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 920 30 0 1 {name=l35 lab=out}
C {lab_pin.sym} 920 0 0 1 {name=l36 lab=vdd}
T {output source: about 340 ua, short so its gate takes little of first through c6} 840 45 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 400 0 0 {name=M11 l=0.55u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 880 400 0 0 {name=l37 lab=first}
C {lab_pin.sym} 920 370 0 1 {name=l38 lab=out}
C {lab_pin.sym} 920 430 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 920 400 0 1 {name=l40 lab=vss}
T {output: gate sits at the diode for an offset under 0.5 mv, long for gain} 840 445 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 200 0 0 {name=R1 w=2e-6 l=5.15e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 170 0 1 {name=l41 lab=first}
C {lab_pin.sym} 1200 230 0 1 {name=l42 lab=zero}
T {zero: about 700 ohm, well above 1/gm2, so its zero adds phase lead near unity} 1140 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 400 0 0 {name=C1 model=cap_cmim w=50e-6 l=50e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1200 370 0 1 {name=l43 lab=zero}
C {lab_pin.sym} 1200 430 0 1 {name=l44 lab=out}
T {miller: 3.7 pf} 1140 445 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1500 200 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1500 170 0 1 {name=l45 lab=tail}
C {lab_pin.sym} 1500 230 0 1 {name=l46 lab=vss}
T {wire} 1440 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1650 200 0 0 {name=C3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1650 170 0 1 {name=l47 lab=first}
C {lab_pin.sym} 1650 230 0 1 {name=l48 lab=vss}
T {wire} 1590 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1800 200 0 0 {name=C4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1800 170 0 1 {name=l49 lab=diode}
C {lab_pin.sym} 1800 230 0 1 {name=l50 lab=vss}
T {wire} 1740 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1950 200 0 0 {name=C5 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 1950 170 0 1 {name=l51 lab=out}
C {lab_pin.sym} 1950 230 0 1 {name=l52 lab=vss}
T {wire} 1890 245 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 600 0 0 {name=C6 model=cap_cmim w=25e-6 l=25e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l53 lab=first}
C {lab_pin.sym} 900 630 0 1 {name=l54 lab=pgate}
T {push-pull: 0.94 pf couples first to the source gate, so both output devices give gm2} 840 645 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 600 0 0 {name=R4 w=0.5e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 570 0 1 {name=l55 lab=pbias}
C {lab_pin.sym} 1200 630 0 1 {name=l56 lab=pgate}
T {source bias: about 76 kohm, opens c6 below 2 mhz} 1140 645 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2100 200 0 0 {name=C7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2100 170 0 1 {name=l57 lab=pgate}
C {lab_pin.sym} 2100 230 0 1 {name=l58 lab=vss}
T {wire} 2040 245 0 0 0.2 0.2 {}
