.subckt adsm vin vcm vdump vrefh vrefl ibias trim3 trim2 trim1 trim0 tm_force tm_level vctl vctlb pwm vdd vss
xintegrator vin vrefh vrefl dach dacl vcm vsum vint trim3 trim2 trim1 trim0 ibias vdd vss integrator
xcomp vcm vint decision decisionb ibias vdd vss comp
xdriver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd vss adsm_driver
xdacsw d db dach dacl vsum vdump vdd vss dacsw
.ends adsm

.subckt adsm_driver decision decisionb tm_force tm_level vctl vctlb d db pwm vdd vss
xpwm pwm decision vdd vss sg13g2_buf_1
xlevel tm_level_b tm_level vdd vss sg13g2_inv_1

* Every kit-cell stage of the paths is two cells side by side, outputs joined: each cell has its
* own mismatch draw (the kit draws length and threshold once a device, whatever its fingers).

* test path
* vctl comes through the same cells as db, phase splitter included, so that db copies vctl's
* unequal rise and fall. The splitter's inverted output is left unloaded here: a spare inv_8 pair
* with a floating output stopped the switching bench's operating point at ss_cold, and the pair's
* load moved vctl against db by 3.3 ps at most, alike on both edges within 0.5 ps.
xtest_mux0 test_high_select decision tm_level tm_force vdd vss sg13g2_mux2_1
xtest_mux1 test_high_select decision tm_level tm_force vdd vss sg13g2_mux2_1
xtest_invert0 test_high_inverted test_high_select vdd vss sg13g2_inv_2
xtest_invert1 test_high_inverted test_high_select vdd vss sg13g2_inv_2
xtest_split test_high_inverted test_high_passed test_high_split vdd vss phase_split
xtest_drive0 vctl test_high_passed vdd vss sg13g2_inv_8
xtest_drive1 vctl test_high_passed vdd vss sg13g2_inv_8
xtest_mux_b0 test_low_select decisionb tm_level_b tm_force vdd vss sg13g2_mux2_1
xtest_mux_b1 test_low_select decisionb tm_level_b tm_force vdd vss sg13g2_mux2_1
xtest_invert_b0 test_low_inverted test_low_select vdd vss sg13g2_inv_2
xtest_invert_b1 test_low_inverted test_low_select vdd vss sg13g2_inv_2
xtest_drive_b0 vctlb test_low_inverted vdd vss sg13g2_inv_8
xtest_drive_b1 vctlb test_low_inverted vdd vss sg13g2_inv_8

* dummy path
* d and db come from one node through the phase splitter, so they cross together and their edges
* mirror each other: whichever switch of dacsw opens first, the steering instant is then fixed
* to db's edge, and db copies vctl. d taken through a path of its own lagged db by a stage, and
* the steering instant moved with the supply and temperature (doc/failures.rst).
xtie low vdd vss sg13g2_tielo
xdummy_mux0 dummy_high_select decision low low vdd vss sg13g2_mux2_1
xdummy_mux1 dummy_high_select decision low low vdd vss sg13g2_mux2_1
xdummy_invert0 dummy_high_inverted dummy_high_select vdd vss sg13g2_inv_2
xdummy_invert1 dummy_high_inverted dummy_high_select vdd vss sg13g2_inv_2
xdummy_split dummy_high_inverted dummy_high_passed dummy_high_split vdd vss phase_split
xdummy_drive0 db dummy_high_passed vdd vss sg13g2_inv_8
xdummy_drive1 db dummy_high_passed vdd vss sg13g2_inv_8
xdummy_drive_b0 d dummy_high_split vdd vss sg13g2_inv_8
xdummy_drive_b1 d dummy_high_split vdd vss sg13g2_inv_8
.ends adsm_driver
