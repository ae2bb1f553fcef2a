start-up from a supply ramp

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/adsm.spice
.include $ROOT/spice/vco.spice
.include $ROOT/spice/rank_a_load.spice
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
Vdump dump_source 0 pwl(0 0 50n 0.3)
Rdump dump_source vdump 50
Cdump vdump 0 10p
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

* reset sequence, through kit buffers on vddd as the logic drives it
* The instants are those of the logic's 200 MHz clock, which this bench leaves out. Reset ends at
* the clock edge of 61.2 ns. ring_en stays low and the VCO is forced high for 32 clocks, ring_en
* rises at the edge of 221.2 ns and the force falls 8 clocks later, at 261.2 ns; each output
* follows its edge by 0.3 ns.
Ven en_source 0 pwl(0 0 221.5n 0 221.55n {vddd})
Ren en_source en_in 200
xenable ring_en en_in vddd 0 sg13g2_buf_1
Vforce force_source 0 pwl(0 0 50n {vddd} 261.5n {vddd} 261.55n 0)
Rforce force_source force_in 200
xforce tm_force force_in vddd 0 sg13g2_buf_1
Vlevel level_source 0 pwl(0 0 50n {vddd})
Rlevel level_source level_in 200
xlevel tm_level level_in vddd 0 sg13g2_buf_1

$TRIM
* the one reference diode that every mirror copies
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

xadsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd 0 adsm
xvco vctl vctlb ring_en ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ vdd 0 vco
* rank A's D inputs in place of the clocked flip-flops; nothing here is clocked
xrank ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ vddd 0 rank_a_load

.save v(vctl) v(pwm) v(ring_en) v(tm_force) v(vdd)
+ v(ph0) v(ph1) v(ph2) v(ph3) v(ph4) v(ph5) v(ph6) v(ph7)
+ v(ph8) v(ph9) v(ph10) v(ph11) v(ph12) v(ph13) v(ph14) v(ph15)
+ v(ph16) v(ph17) v(ph18) v(ph19) v(ph20) v(ph21) v(ph22) v(ph23)
+ v(ph24) v(ph25) v(ph26) v(ph27) v(ph28) v(ph29) v(ph30)
.control
tran 0.1n 400n uic
write $NAME.raw all
rusage trantime
.endc
.end
