start-up from a supply ramp

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/adsm.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/seivco.spice

* supplies ramp from zero in 50 ns
Vvdd vdd_source 0 pwl(0 0 50n {vdd})
Rvdd vdd_source vdd 0.5
Cvdd vdd 0 200p
Vvddd vddd_source 0 pwl(0 0 50n {vddd})
Rvddd vddd_source vddd 0.5
Cvddd vddd 0 200p

Vcm cm_source 0 pwl(0 0 50n 0.3)
Rcm cm_source vcm 50
Ccm vcm 0 10p
Vrefh refh_source 0 pwl(0 0 50n 0.55)
Rrefh refh_source vrefh 50
Crefh vrefh 0 10p
Vrefl refl_source 0 pwl(0 0 50n 0.05)
Rrefl refl_source vrefl 50
Crefl vrefl 0 10p
Vin in_source 0 pwl(0 0 50n 0.3)
Rin in_source vin 50
Ibias vdd ibias pwl(0 0 50n 10u)
Rbias vdd ibias 10meg

Vclk clk_source 0 pulse(0 {vddd} 1.2n 50p 50p 2.45n 5n)
Rclk clk_source clk 50

* reset released at 60 ns, ring_en 64 clocks later
Ven en_source 0 pwl(0 0 380n 0 380.1n {vdd})
Ren en_source ring_en 200
Rtrim2 trim2 0 200
Rtrim1 vdd trim1 200
Rtrim0 vdd trim0 200
Rforce tm_force 0 200
Rlevel tm_level 0 200

xdut vin vcm vrefh vrefl ibias clk trim2 trim1 trim0 tm_force tm_level ring_en
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 d20 d21 d22 d23 d24 d25 d26 d27 d28 d29 d30
+ pwm vdd vddd 0 seivco

.save v(xdut.vctl) v(ring_en) v(clk) v(vdd)
+ v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
+ v(xdut.ph8) v(xdut.ph9) v(xdut.ph10) v(xdut.ph11) v(xdut.ph12) v(xdut.ph13) v(xdut.ph14) v(xdut.ph15)
+ v(xdut.ph16) v(xdut.ph17) v(xdut.ph18) v(xdut.ph19) v(xdut.ph20) v(xdut.ph21) v(xdut.ph22) v(xdut.ph23)
+ v(xdut.ph24) v(xdut.ph25) v(xdut.ph26) v(xdut.ph27) v(xdut.ph28) v(xdut.ph29) v(xdut.ph30)
.options method=gear
.control
tran 0.1n 460n uic
write startup.raw all
.endc
.end
