* rank A's D-input load: the first stage of sg13g2_dfrbpq_1 on each ring phase
* Each phase drives the gates of XN0 and XP1 of its flip-flop (0.42/0.13 um each, junctions as the
* cell gives them); the stage's output is left free, as the clock's transmission gate isolates it
* for half of each clock. Runs whose figure is a mean ring frequency or a start-up carry this in
* place of the clocked rank A.
.subckt rank_a_load ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 vddd vss
xn0 db0 ph0 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp0 db0 ph0 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn1 db1 ph1 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp1 db1 ph1 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn2 db2 ph2 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp2 db2 ph2 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn3 db3 ph3 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp3 db3 ph3 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn4 db4 ph4 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp4 db4 ph4 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn5 db5 ph5 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp5 db5 ph5 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn6 db6 ph6 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp6 db6 ph6 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn7 db7 ph7 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp7 db7 ph7 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn8 db8 ph8 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp8 db8 ph8 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn9 db9 ph9 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp9 db9 ph9 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn10 db10 ph10 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp10 db10 ph10 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn11 db11 ph11 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp11 db11 ph11 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn12 db12 ph12 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp12 db12 ph12 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn13 db13 ph13 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp13 db13 ph13 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn14 db14 ph14 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp14 db14 ph14 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn15 db15 ph15 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp15 db15 ph15 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn16 db16 ph16 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp16 db16 ph16 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn17 db17 ph17 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp17 db17 ph17 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn18 db18 ph18 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp18 db18 ph18 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn19 db19 ph19 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp19 db19 ph19 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn20 db20 ph20 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp20 db20 ph20 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn21 db21 ph21 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp21 db21 ph21 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn22 db22 ph22 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp22 db22 ph22 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn23 db23 ph23 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp23 db23 ph23 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn24 db24 ph24 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp24 db24 ph24 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn25 db25 ph25 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp25 db25 ph25 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn26 db26 ph26 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp26 db26 ph26 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn27 db27 ph27 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp27 db27 ph27 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn28 db28 ph28 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp28 db28 ph28 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn29 db29 ph29 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp29 db29 ph29 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xn30 db30 ph30 vss vss sg13_lv_nmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
xp30 db30 ph30 vddd vddd sg13_lv_pmos w=420n l=130n ng=1 ad=1.428e-13 as=1.428e-13 pd=1.52e-06 ps=1.52e-06
.ends rank_a_load
