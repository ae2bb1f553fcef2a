.subckt vco vctl vctlb ring_en ibias ph0 ph1 ph2 ph3 ph4 ph5 ph6 ph7 ph8 ph9 ph10 ph11 ph12 ph13 ph14 ph15 ph16 ph17 ph18 ph19 ph20 ph21 ph22 ph23 ph24 ph25 ph26 ph27 ph28 ph29 ph30 vdd vss
xbias ibias vbp vbn vdd vss vco_bias

xstage0 ph30 ph0 vctl vctlb vbp vbn ring_en vdd vss vco_stage
xstage1 ph0 ph1 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage2 ph1 ph2 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage3 ph2 ph3 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage4 ph3 ph4 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage5 ph4 ph5 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage6 ph5 ph6 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage7 ph6 ph7 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage8 ph7 ph8 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage9 ph8 ph9 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage10 ph9 ph10 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage11 ph10 ph11 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage12 ph11 ph12 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage13 ph12 ph13 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage14 ph13 ph14 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage15 ph14 ph15 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage16 ph15 ph16 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage17 ph16 ph17 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage18 ph17 ph18 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage19 ph18 ph19 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage20 ph19 ph20 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage21 ph20 ph21 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage22 ph21 ph22 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage23 ph22 ph23 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage24 ph23 ph24 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage25 ph24 ph25 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage26 ph25 ph26 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage27 ph26 ph27 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage28 ph27 ph28 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage29 ph28 ph29 vctl vctlb vbp vbn vdd vdd vss vco_stage
xstage30 ph29 ph30 vctl vctlb vbp vbn vdd vdd vss vco_stage
.ends
