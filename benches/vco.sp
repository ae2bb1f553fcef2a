vco forced high and low, with rank A on its phases

.include $ROOT/spice/adsm.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/benches/clock.spice
.include $ROOT/benches/settings.spice

* supplies, metered for the vco and rank A
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Cvdd vdd 0 200p
Vvco vdd vdd_vco 0
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 0.5
Cvddd vddd 0 200p
Vrank vddd vddd_rank 0

Ibias vdd ibias 10u
Rbias vdd ibias 10meg
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

* logic outputs, buffered on vddd
* ring_en released at 10 ns; forced high until 53 ns, then low
Vring_en ring_en_logic 0 pwl(0 0 10n 0 10.1n {vddd})
xring_en ring_en ring_en_logic vddd 0 sg13g2_buf_2
Vforce force_logic 0 {vddd}
xforce tm_force force_logic vddd 0 sg13g2_buf_2
Vlevel level_logic 0 pwl(0 {vddd} 53n {vddd} 53.1n 0)
xlevel tm_level level_logic vddd 0 sg13g2_buf_2

* vctl and vctlb through the modulator's own drivers, with the comparator held
xdriver 0 vdd tm_force tm_level vctl vctlb d db pwm vdd 0 adsm_driver

xvco vctl vctlb ring_en ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ vdd_vco 0 vco
xrank ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ clk a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30
+ vddd_rank 0 sampler

* three wavefronts, at stages 0, 10 and 20
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd}
.ic v(ph8)=0 v(ph9)={vdd} v(ph10)={vdd} v(ph11)=0 v(ph12)={vdd} v(ph13)=0 v(ph14)={vdd} v(ph15)=0
.ic v(ph16)={vdd} v(ph17)=0 v(ph18)={vdd} v(ph19)=0 v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd}
.ic v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0

.save v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7) v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
+ v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23) v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30)
+ v(vdd) v(ring_en) v(vctl) i(Vvco) i(Vrank)
.control
tran 0.1n 124n
write vco.raw
rusage trantime
.endc
.end
