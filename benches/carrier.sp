carrier at zero input

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/adsm.spice
.include $ROOT/spice/vco.spice
.include $ROOT/benches/fixture.spice
$TRIM
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

* inputs
Vin in_source 0 0.3
Rin in_source vin 50
Rforce tm_force 0 200
Rlevel tm_level 0 200
* ring held: the vco stays on vctl as its load
Ren ring_en 0 200

xadsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd 0 adsm
xvco vctl vctlb ring_en ibias
+ ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30
+ vdd 0 vco

* integrator output held above the upper threshold while the operating point is solved, so the
* comparator's state is unique and the ota starts settled
.ic v(xadsm.vint)=0.35 v(xadsm.vsum)=0.3
* the held ring's levels: stage 0 low, the others alternating
.ic v(ph0)=0 v(ph1)={vdd} v(ph2)=0 v(ph3)={vdd} v(ph4)=0 v(ph5)={vdd} v(ph6)=0 v(ph7)={vdd} v(ph8)=0 v(ph9)={vdd} v(ph10)=0 v(ph11)={vdd} v(ph12)=0 v(ph13)={vdd} v(ph14)=0 v(ph15)={vdd} v(ph16)=0 v(ph17)={vdd} v(ph18)=0 v(ph19)={vdd} v(ph20)=0 v(ph21)={vdd} v(ph22)=0 v(ph23)={vdd} v(ph24)=0 v(ph25)={vdd} v(ph26)=0 v(ph27)={vdd} v(ph28)=0 v(ph29)={vdd} v(ph30)=0
.options noinit

* own settings: reltol 1e-3, checked against 1e-4 (doc/accuracy.rst)
.options method=gear reltol=1e-3
.save v(vctl) v(pwm) v(vdd) v(xadsm.d) v(xadsm.db)
.control
tran 0.1n $STOP
write $NAME.raw v(vctl) v(pwm) v(vdd) v(xadsm.d) v(xadsm.db)
rusage trantime
.endc
.end
