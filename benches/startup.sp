start-up from a supply ramp

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/adsm.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/sampler.spice
.include $ROOT/spice/seivco.spice
* own settings: reltol 1e-3, checked against 1e-4 (doc/accuracy.rst)
.options method=gear reltol=1e-3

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

* clock from a pad, through the chip's buffer on vddd
Vclk clk_source 0 pulse(0 {vddd} 1.2n 50p 50p 2.45n 5n)
Rclk clk_source clk_pad 50
Cclk_pad clk_pad 0 100f
xclock_driver clk clk_pad vddd 0 sg13g2_buf_8
Cclk_wire clk 0 20f

* reset sequence, through kit buffers on vddd as the logic drives it
* Reset ends at the clock edge of 61.2 ns. ring_en stays low and the VCO is forced high for 32
* clocks, ring_en rises at the edge of 221.2 ns and the force falls 8 clocks later, at 261.2 ns;
* each output follows its edge by 0.3 ns.
Ven en_source 0 pwl(0 0 221.5n 0 221.55n {vddd})
Ren en_source en_in 200
xenable ring_en en_in vddd 0 sg13g2_buf_1
Vforce force_source 0 pwl(0 0 50n {vddd} 261.5n {vddd} 261.55n 0)
Rforce force_source force_in 200
xforce tm_force force_in vddd 0 sg13g2_buf_1
Vlevel level_source 0 pwl(0 0 50n {vddd})
Rlevel level_source level_in 200
xlevel tm_level level_in vddd 0 sg13g2_buf_1

* trim code 3
Rtrim2 trim2 0 200
Rtrim1 vdd trim1 200
Rtrim0 vdd trim0 200

xdut vin vcm vrefh vrefl ibias clk trim2 trim1 trim0 tm_force tm_level ring_en
+ a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10 a11 a12 a13 a14 a15 a16 a17 a18 a19 a20 a21 a22 a23 a24 a25 a26 a27 a28 a29 a30
+ pwm vdd vddd 0 seivco

.save v(xdut.vctl) v(pwm) v(ring_en) v(tm_force) v(vdd)
+ v(xdut.ph0) v(xdut.ph1) v(xdut.ph2) v(xdut.ph3) v(xdut.ph4) v(xdut.ph5) v(xdut.ph6) v(xdut.ph7)
+ v(xdut.ph8) v(xdut.ph9) v(xdut.ph10) v(xdut.ph11) v(xdut.ph12) v(xdut.ph13) v(xdut.ph14) v(xdut.ph15)
+ v(xdut.ph16) v(xdut.ph17) v(xdut.ph18) v(xdut.ph19) v(xdut.ph20) v(xdut.ph21) v(xdut.ph22) v(xdut.ph23)
+ v(xdut.ph24) v(xdut.ph25) v(xdut.ph26) v(xdut.ph27) v(xdut.ph28) v(xdut.ph29) v(xdut.ph30)
.control
tran 0.1n 360n uic
write startup.raw all
rusage trantime
.endc
.end
