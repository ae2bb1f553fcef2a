.subckt adsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd vss
xintegrator vin vrefh vrefl dach dacl vcm vsum vint trim3 trim2 trim1 trim0 ibias vdd vss integrator
xcomp vcm vint decision decisionb ibias vdd vss comp
xdriver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd vss adsm_driver
xdacsw d db dach dacl vsum vdump vdd vss dacsw
.ends adsm

.subckt adsm_driver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd vss
xpwm pwm decision vdd vss sg13g2_buf_1
xlevel tm_level_b tm_level vdd vss sg13g2_inv_1

* Every stage of the four paths is two kit cells side by side, outputs joined: each cell has its
* own mismatch draw (the kit draws length and threshold once a device, whatever its fingers). Over
* eight samples the pair cut the duty bow's spread from 0.0101 to 0.0074 % (one sigma); with one
* cell a stage, one sample's duty INL read 0.0175 % (doc/failures.rst, driver timing over mismatch).

* test path
* vctl and vctlb each come through their own mux and two inverters, so that neither leads.
xtest_mux0 test_high_select decision tm_level tm_force vdd vss sg13g2_mux2_1
xtest_mux1 test_high_select decision tm_level tm_force vdd vss sg13g2_mux2_1
xtest_invert0 test_high_inverted test_high_select vdd vss sg13g2_inv_2
xtest_invert1 test_high_inverted test_high_select vdd vss sg13g2_inv_2
xtest_drive0 vctl test_high_inverted vdd vss sg13g2_inv_8
xtest_drive1 vctl test_high_inverted vdd vss sg13g2_inv_8
xtest_mux_b0 test_low_select decisionb tm_level_b tm_force vdd vss sg13g2_mux2_1
xtest_mux_b1 test_low_select decisionb tm_level_b tm_force vdd vss sg13g2_mux2_1
xtest_invert_b0 test_low_inverted test_low_select vdd vss sg13g2_inv_2
xtest_invert_b1 test_low_inverted test_low_select vdd vss sg13g2_inv_2
xtest_drive_b0 vctlb test_low_inverted vdd vss sg13g2_inv_8
xtest_drive_b1 vctlb test_low_inverted vdd vss sg13g2_inv_8

* dummy path
* db copies the test path's cells. d is taken from decision too, through one more inverting stage,
* so that both steering edges carry the mux's unequal rise and fall as vctl does; a nor2_2 as that
* stage, with its slow rise, and the loads below set the steering instant to vctl's edge within a
* few ps at every corner. d from decisionb would cancel the mux's part and leave vctl's whole
* rise and fall difference, 18 to 57 ps over the corners, as a skew.
xtie low vdd vss sg13g2_tielo
xtie_b low_b vdd vss sg13g2_tielo
xdummy_mux0 dummy_high_select decision low low vdd vss sg13g2_mux2_1
xdummy_mux1 dummy_high_select decision low low vdd vss sg13g2_mux2_1
xdummy_invert0 dummy_high_inverted dummy_high_select vdd vss sg13g2_inv_2
xdummy_invert1 dummy_high_inverted dummy_high_select vdd vss sg13g2_inv_2
xdummy_drive0 db dummy_high_inverted vdd vss sg13g2_inv_8
xdummy_drive1 db dummy_high_inverted vdd vss sg13g2_inv_8
xdummy_mux_b0 dummy_low_select decision low_b low_b vdd vss sg13g2_mux2_1
xdummy_mux_b1 dummy_low_select decision low_b low_b vdd vss sg13g2_mux2_1
xdummy_split_b0 dummy_low_split dummy_low_select low_b vdd vss sg13g2_nor2_2
xdummy_split_b1 dummy_low_split dummy_low_select low_b vdd vss sg13g2_nor2_2
xdummy_invert_b0 dummy_low_inverted dummy_low_split vdd vss sg13g2_inv_2
xdummy_invert_b1 dummy_low_inverted dummy_low_split vdd vss sg13g2_inv_2
xdummy_drive_b0 d dummy_low_inverted vdd vss sg13g2_inv_8
xdummy_drive_b1 d dummy_low_inverted vdd vss sg13g2_inv_8

* steering loads, set by the duty bow at the four corners (u = -0.5, 0, +0.5)
xload_d d vss cap_cmim w=19.3u l=19.3u m=1
xload_db db vss cap_cmim w=9.2u l=9.2u m=1
.ends adsm_driver
