.subckt seivco vin vcm vdump vrefh vrefl ibias clk trim3 trim2 trim1 trim0 tm_force tm_level ring_en
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30
+ pwm vdd vddd vss
* the one reference diode that every mirror copies
xreference ibias ibias vss vss sg13_lv_nmos w=2u l=1u ng=1

xadsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd vss adsm
xvco vctl vctlb ring_en ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ vdd vss vco
xsampler ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30
+ vddd vss sampler
.ends seivco
