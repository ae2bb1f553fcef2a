carrier at zero input

.include $ROOT/spice/integrator.spice
.include $ROOT/spice/adsm.spice
.include $ROOT/benches/fixture.spice
$TRIM
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

* inputs
Vin in_source 0 0.3
Rin in_source vin 50
Rforce tm_force 0 200
Rlevel tm_level 0 200

xadsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd 0 adsm
* the held ring, or its switch devices in their held states, as vctl's load
$HELD
* integrator output held above the upper threshold while the operating point is solved, so the
* comparator's state is unique and the ota starts settled
.ic v(xadsm.vint)=0.35 v(xadsm.vsum)=0.3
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
