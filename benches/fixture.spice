* supplies, metered for power
Vvdd vdd_source 0 {vdd}
Rvdd vdd_source vdd 0.5
Cvdd vdd 0 200p
Vvddd vddd_source 0 {vddd}
Rvddd vddd_source vddd 0.5
Cvddd vddd 0 200p

* references and common mode
Vcm cm_source 0 0.3
Rcm cm_source vcm 50
Ccm vcm 0 10p
Vdump dump_source 0 0.3
Rdump dump_source vdump 50
Cdump vdump 0 10p
Vrefh refh_source 0 0.55
Rrefh refh_source vrefh 50
Crefh vrefh 0 10p
Vrefl refl_source 0 0.05
Rrefl refl_source vrefl 50
Crefl vrefl 0 10p

* bias current into the ibias pin
Ibias vdd ibias 10u
Rbias vdd ibias 10meg
