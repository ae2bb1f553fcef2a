hysteresis and delay of the comparator
.include $ROOT/spice/adsm.spice
.options method=gear reltol=1e-4

Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Cvdd vdd 0 200p
* the comparator's own supply current
Vcomp vdd vdd_comp 0

Vcm cm_source 0 0.3
Rcm cm_source vcm 50
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
xreference ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1

* slow triangle at 0.5 mV/ns for the static thresholds, then ramps at 6.5 mV/ns each way
Vint int_source 0 pwl(0 0.25 20n 0.25 220n 0.35 230n 0.35 430n 0.25 440n 0.25 455.4n 0.35 470n 0.35
+ 485.4n 0.25 500n 0.25)
Rint int_source vint 200

xcomp vcm vint decision decisionb ibias vdd_comp 0 comp

* driver load as in the modulator, test mode off
Rforce tm_force 0 200
Rlevel tm_level 0 200
xdriver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd 0 adsm_driver
Cvctl vctl 0 200f
Cvctlb vctlb 0 200f
Cd d 0 200f
Cdb db 0 200f

.save v(vint) v(decision) v(decisionb) v(vdd_comp) i(vcomp)
.control
set num_threads=1
tran 20p 500n
write $NAME.raw v(vint) v(decision) v(decisionb)
meas tran supply avg v(vdd_comp) from=10n to=20n
let half = 0.5*supply
meas tran t_upper when v(decision)=$&half fall=1 from=20n to=230n
meas tran t_lower when v(decision)=$&half rise=1 from=230n to=440n
meas tran v_upper find v(vint) at=$&t_upper
meas tran v_lower find v(vint) at=$&t_lower
meas tran cross_up when v(vint)=$&v_upper rise=1 from=440n
meas tran out_up when v(decision)=$&half fall=1 from=440n
meas tran outb_up when v(decisionb)=$&half rise=1 from=440n
meas tran cross_down when v(vint)=$&v_lower fall=1 from=470n
meas tran out_down when v(decision)=$&half rise=1 from=470n
meas tran outb_down when v(decisionb)=$&half fall=1 from=470n
meas tran current avg i(Vcomp) from=20n to=500n
let vh_mv = 1000*(v_upper - v_lower)
let threshold_mv = 1000*((v_upper + v_lower)/2 - 0.3)
let delay_ns = 1e9*max(out_up - cross_up, out_down - cross_down)
let skew_ps = 1e12*max(abs(outb_up - out_up), abs(outb_down - out_down))
let power_mw = 1000*current*supply
echo "vh_mv = $&vh_mv"
echo "threshold_mv = $&threshold_mv"
echo "delay_ns = $&delay_ns"
echo "skew_ps = $&skew_ps"
echo "power_mw = $&power_mw"
.endc
.end
