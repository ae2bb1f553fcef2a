.subckt adsm vin vcm vrefh vrefl ibias trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd vss
xintegrator vin vdac vcm vint trim2 trim1 trim0 ibias vdd vss integrator
xcomp vcm vint decision decisionb ibias vdd vss comp
xdriver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd vss adsm_driver
xdacsw d db vrefh vrefl vdac vdd vss dacsw
.ends adsm

.subckt adsm_driver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd vss
xpwm pwm decision vdd vss sg13g2_buf_1
xlevel tm_level_b tm_level vdd vss sg13g2_inv_1

* test path
* vctl and vctlb each come through their own mux and two inverters, so that neither leads.
xtest_mux test_high_select decision tm_level tm_force vdd vss sg13g2_mux2_1
xtest_invert test_high_inverted test_high_select vdd vss sg13g2_inv_2
xtest_drive vctl test_high_inverted vdd vss sg13g2_inv_8
xtest_mux_b test_low_select decisionb tm_level_b tm_force vdd vss sg13g2_mux2_1
xtest_invert_b test_low_inverted test_low_select vdd vss sg13g2_inv_2
xtest_drive_b vctlb test_low_inverted vdd vss sg13g2_inv_8

* dummy path
* Keep these cells identical to the test path: the duty error is the skew between the two paths.
xtie low vdd vss sg13g2_tielo
xtie_b low_b vdd vss sg13g2_tielo
xdummy_mux dummy_high_select decision low low vdd vss sg13g2_mux2_1
xdummy_invert dummy_high_inverted dummy_high_select vdd vss sg13g2_inv_2
xdummy_drive db dummy_high_inverted vdd vss sg13g2_inv_8
xdummy_mux_b dummy_low_select decisionb low_b low_b vdd vss sg13g2_mux2_1
xdummy_invert_b dummy_low_inverted dummy_low_select vdd vss sg13g2_inv_2
xdummy_drive_b d dummy_low_inverted vdd vss sg13g2_inv_8

* dummy loads
* Each of vctl and vctlb carries about 200 fF of vco gates and wire; these make up db to the same.
* d is lighter on purpose: decisionb trails decision by the comparator's outb inverter, and the
* lighter d brings the two dac edges back to the same delay behind vctl.
xload_d d vss cap_cmim w=7.5u l=7.5u m=1
xload_db db vss cap_cmim w=9.6u l=9.6u m=1
.ends adsm_driver
