carrier at zero input

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/adsm.spice
.include $ROOT/spice/vco.spice
.include $ROOT/benches/fixture.spice

xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

* inputs
Vin in_source 0 0.3
Rin in_source vin 50
Rforce tm_force 0 200
Rlevel tm_level 0 200
* ring held: the vco stays on vctl as its load
Ren ring_en 0 200

xadsm vin vcm vrefh vrefl ibias trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd 0 adsm
xvco vctl vctlb ring_en ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ vdd 0 vco

* charged supplies
.ic v(vdd)={vdd} v(vddd)={vddd}

* own settings: reltol 1e-3, checked against 1e-4 (doc/accuracy.rst)
.options method=gear reltol=1e-3
.save v(vctl) v(pwm) v(vdd)
.control
tran 0.1n 180n uic
write carrier.raw v(vctl) v(pwm) v(vdd)
rusage trantime
.endc
.end
