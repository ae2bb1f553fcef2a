.subckt sampler ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 vddd vss
* the flops' reset is unused: tied off
xtie reset_b vddd vss sg13g2_tiehi

* clock tree
xroot clk_root clk vddd vss sg13g2_buf_4
xleaf0 clk0 clk_root vddd vss sg13g2_buf_4
xleaf1 clk1 clk_root vddd vss sg13g2_buf_4
xleaf2 clk2 clk_root vddd vss sg13g2_buf_4
xleaf3 clk3 clk_root vddd vss sg13g2_buf_4

* rank A
xflop0 a0 clk0 ph0 reset_b vddd vss sg13g2_dfrbpq_1
xflop1 a1 clk0 ph1 reset_b vddd vss sg13g2_dfrbpq_1
xflop2 a2 clk0 ph2 reset_b vddd vss sg13g2_dfrbpq_1
xflop3 a3 clk0 ph3 reset_b vddd vss sg13g2_dfrbpq_1
xflop4 a4 clk0 ph4 reset_b vddd vss sg13g2_dfrbpq_1
xflop5 a5 clk0 ph5 reset_b vddd vss sg13g2_dfrbpq_1
xflop6 a6 clk0 ph6 reset_b vddd vss sg13g2_dfrbpq_1
xflop7 a7 clk0 ph7 reset_b vddd vss sg13g2_dfrbpq_1
xflop8 a8 clk1 ph8 reset_b vddd vss sg13g2_dfrbpq_1
xflop9 a9 clk1 ph9 reset_b vddd vss sg13g2_dfrbpq_1
xflop10 a10 clk1 ph10 reset_b vddd vss sg13g2_dfrbpq_1
xflop11 a11 clk1 ph11 reset_b vddd vss sg13g2_dfrbpq_1
xflop12 a12 clk1 ph12 reset_b vddd vss sg13g2_dfrbpq_1
xflop13 a13 clk1 ph13 reset_b vddd vss sg13g2_dfrbpq_1
xflop14 a14 clk1 ph14 reset_b vddd vss sg13g2_dfrbpq_1
xflop15 a15 clk1 ph15 reset_b vddd vss sg13g2_dfrbpq_1
xflop16 a16 clk2 ph16 reset_b vddd vss sg13g2_dfrbpq_1
xflop17 a17 clk2 ph17 reset_b vddd vss sg13g2_dfrbpq_1
xflop18 a18 clk2 ph18 reset_b vddd vss sg13g2_dfrbpq_1
xflop19 a19 clk2 ph19 reset_b vddd vss sg13g2_dfrbpq_1
xflop20 a20 clk2 ph20 reset_b vddd vss sg13g2_dfrbpq_1
xflop21 a21 clk2 ph21 reset_b vddd vss sg13g2_dfrbpq_1
xflop22 a22 clk2 ph22 reset_b vddd vss sg13g2_dfrbpq_1
xflop23 a23 clk2 ph23 reset_b vddd vss sg13g2_dfrbpq_1
xflop24 a24 clk3 ph24 reset_b vddd vss sg13g2_dfrbpq_1
xflop25 a25 clk3 ph25 reset_b vddd vss sg13g2_dfrbpq_1
xflop26 a26 clk3 ph26 reset_b vddd vss sg13g2_dfrbpq_1
xflop27 a27 clk3 ph27 reset_b vddd vss sg13g2_dfrbpq_1
xflop28 a28 clk3 ph28 reset_b vddd vss sg13g2_dfrbpq_1
xflop29 a29 clk3 ph29 reset_b vddd vss sg13g2_dfrbpq_1
xflop30 a30 clk3 ph30 reset_b vddd vss sg13g2_dfrbpq_1
.ends sampler
