.subckt sampler_rank_a ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 vddd vss
xtie reset_b vddd vss sg13g2_tiehi
xroot clk_root clk vddd vss sg13g2_buf_4
xleaf0 clk0 clk_root vddd vss sg13g2_buf_4
xleaf1 clk1 clk_root vddd vss sg13g2_buf_4
xleaf2 clk2 clk_root vddd vss sg13g2_buf_4
xleaf3 clk3 clk_root vddd vss sg13g2_buf_4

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
.ends

.subckt sampler ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 clk d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30 vddd vss
xrank_a ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30 vddd vss sampler_rank_a

xtie reset_b vddd vss sg13g2_tiehi
xroot clk_root clk vddd vss sg13g2_buf_4
xleaf0 clk0 clk_root vddd vss sg13g2_buf_4
xleaf1 clk1 clk_root vddd vss sg13g2_buf_4
xleaf2 clk2 clk_root vddd vss sg13g2_buf_4
xleaf3 clk3 clk_root vddd vss sg13g2_buf_4

xflop0 b0 clk0 a0 reset_b vddd vss sg13g2_dfrbpq_1
xflop1 b1 clk0 a1 reset_b vddd vss sg13g2_dfrbpq_1
xflop2 b2 clk0 a2 reset_b vddd vss sg13g2_dfrbpq_1
xflop3 b3 clk0 a3 reset_b vddd vss sg13g2_dfrbpq_1
xflop4 b4 clk0 a4 reset_b vddd vss sg13g2_dfrbpq_1
xflop5 b5 clk0 a5 reset_b vddd vss sg13g2_dfrbpq_1
xflop6 b6 clk0 a6 reset_b vddd vss sg13g2_dfrbpq_1
xflop7 b7 clk0 a7 reset_b vddd vss sg13g2_dfrbpq_1
xflop8 b8 clk1 a8 reset_b vddd vss sg13g2_dfrbpq_1
xflop9 b9 clk1 a9 reset_b vddd vss sg13g2_dfrbpq_1
xflop10 b10 clk1 a10 reset_b vddd vss sg13g2_dfrbpq_1
xflop11 b11 clk1 a11 reset_b vddd vss sg13g2_dfrbpq_1
xflop12 b12 clk1 a12 reset_b vddd vss sg13g2_dfrbpq_1
xflop13 b13 clk1 a13 reset_b vddd vss sg13g2_dfrbpq_1
xflop14 b14 clk1 a14 reset_b vddd vss sg13g2_dfrbpq_1
xflop15 b15 clk1 a15 reset_b vddd vss sg13g2_dfrbpq_1
xflop16 b16 clk2 a16 reset_b vddd vss sg13g2_dfrbpq_1
xflop17 b17 clk2 a17 reset_b vddd vss sg13g2_dfrbpq_1
xflop18 b18 clk2 a18 reset_b vddd vss sg13g2_dfrbpq_1
xflop19 b19 clk2 a19 reset_b vddd vss sg13g2_dfrbpq_1
xflop20 b20 clk2 a20 reset_b vddd vss sg13g2_dfrbpq_1
xflop21 b21 clk2 a21 reset_b vddd vss sg13g2_dfrbpq_1
xflop22 b22 clk2 a22 reset_b vddd vss sg13g2_dfrbpq_1
xflop23 b23 clk2 a23 reset_b vddd vss sg13g2_dfrbpq_1
xflop24 b24 clk3 a24 reset_b vddd vss sg13g2_dfrbpq_1
xflop25 b25 clk3 a25 reset_b vddd vss sg13g2_dfrbpq_1
xflop26 b26 clk3 a26 reset_b vddd vss sg13g2_dfrbpq_1
xflop27 b27 clk3 a27 reset_b vddd vss sg13g2_dfrbpq_1
xflop28 b28 clk3 a28 reset_b vddd vss sg13g2_dfrbpq_1
xflop29 b29 clk3 a29 reset_b vddd vss sg13g2_dfrbpq_1
xflop30 b30 clk3 a30 reset_b vddd vss sg13g2_dfrbpq_1

xxor0 d0 a0 b0 vddd vss sg13g2_xor2_1
xxor1 d1 a1 b1 vddd vss sg13g2_xor2_1
xxor2 d2 a2 b2 vddd vss sg13g2_xor2_1
xxor3 d3 a3 b3 vddd vss sg13g2_xor2_1
xxor4 d4 a4 b4 vddd vss sg13g2_xor2_1
xxor5 d5 a5 b5 vddd vss sg13g2_xor2_1
xxor6 d6 a6 b6 vddd vss sg13g2_xor2_1
xxor7 d7 a7 b7 vddd vss sg13g2_xor2_1
xxor8 d8 a8 b8 vddd vss sg13g2_xor2_1
xxor9 d9 a9 b9 vddd vss sg13g2_xor2_1
xxor10 d10 a10 b10 vddd vss sg13g2_xor2_1
xxor11 d11 a11 b11 vddd vss sg13g2_xor2_1
xxor12 d12 a12 b12 vddd vss sg13g2_xor2_1
xxor13 d13 a13 b13 vddd vss sg13g2_xor2_1
xxor14 d14 a14 b14 vddd vss sg13g2_xor2_1
xxor15 d15 a15 b15 vddd vss sg13g2_xor2_1
xxor16 d16 a16 b16 vddd vss sg13g2_xor2_1
xxor17 d17 a17 b17 vddd vss sg13g2_xor2_1
xxor18 d18 a18 b18 vddd vss sg13g2_xor2_1
xxor19 d19 a19 b19 vddd vss sg13g2_xor2_1
xxor20 d20 a20 b20 vddd vss sg13g2_xor2_1
xxor21 d21 a21 b21 vddd vss sg13g2_xor2_1
xxor22 d22 a22 b22 vddd vss sg13g2_xor2_1
xxor23 d23 a23 b23 vddd vss sg13g2_xor2_1
xxor24 d24 a24 b24 vddd vss sg13g2_xor2_1
xxor25 d25 a25 b25 vddd vss sg13g2_xor2_1
xxor26 d26 a26 b26 vddd vss sg13g2_xor2_1
xxor27 d27 a27 b27 vddd vss sg13g2_xor2_1
xxor28 d28 a28 b28 vddd vss sg13g2_xor2_1
xxor29 d29 a29 b29 vddd vss sg13g2_xor2_1
xxor30 d30 a30 b30 vddd vss sg13g2_xor2_1
.ends
