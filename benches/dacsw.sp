dac steering switch: on-resistance of the four switches against the dac resistor

.options method=gear reltol=1e-4
.param dstate=1

Vvdd vdd 0 {vdd}
Vd d 0 {vdd*dstate}
Vdb db 0 {vdd*(1-dstate)}

Vrefh refh_source 0 0.55
Rrefh refh_source refh_meter 50
Vrefh_meter refh_meter vrefh 0
Vrefl refl_source 0 0.05
Rrefl refl_source refl_meter 50
Vrefl_meter refl_meter vrefl 0

* r_in carries nothing: vin and vsum both at 0.3 V
Vin vin 0 0.3
Vint vint 0 0.3
Vsum sum_source 0 0.3
Rsum sum_source sum_meter 1
Vsum_meter sum_meter vsum 0
Vdump dump_source 0 0.3
Rdump dump_source dump_meter 1
Vdump_meter dump_meter vdump 0

Xnet vin vrefh vrefl dach dacl vsum vint 0 0 0 0 vdd 0 intnet
Xsw d db dach dacl vsum vdump vdd 0 dacsw

.control
set num_threads=1
* d high: dach to vsum, dacl to vdump
op
let rh1 = (v(vrefh) - v(dach)) / i(vrefh_meter)
let rl1 = (v(vrefl) - v(dacl)) / i(vrefl_meter)
let ron_h_sum = abs((v(dach) - v(vsum)) / i(vsum_meter))
let ron_l_dump = abs((v(dacl) - v(vdump)) / i(vdump_meter))
let pct_h_sum = 100 * ron_h_sum / rh1
let pct_l_dump = 100 * ron_l_dump / abs(rl1)
* reset starts a new plot: carry the first state in variables
set ron1 = $&ron_h_sum
set ron3 = $&ron_l_dump
set p1 = $&pct_h_sum
set p3 = $&pct_l_dump
set r1 = $&rh1
let rl1 = abs(rl1)
set r3 = $&rl1
* db high: dacl to vsum, dach to vdump
alterparam dstate=0
reset
op
let rh2 = (v(vrefh) - v(dach)) / i(vrefh_meter)
let rl2 = abs((v(vrefl) - v(dacl)) / i(vrefl_meter))
let ron2 = abs((v(dach) - v(vdump)) / i(vdump_meter))
let ron4 = abs((v(dacl) - v(vsum)) / i(vsum_meter))
let p2 = 100 * ron2 / rh2
let p4 = 100 * ron4 / rl2
let p1 = $p1
let p3 = $p3
let ron1 = $ron1
let ron3 = $ron3
let r1 = $r1
let r3 = $r3
let ron_pct = p1
if p2 > ron_pct
  let ron_pct = p2
end
if p3 > ron_pct
  let ron_pct = p3
end
if p4 > ron_pct
  let ron_pct = p4
end
let ron_max_ohm = ron1
if ron2 > ron_max_ohm
  let ron_max_ohm = ron2
end
if ron3 > ron_max_ohm
  let ron_max_ohm = ron3
end
if ron4 > ron_max_ohm
  let ron_max_ohm = ron4
end
let r_dac_kohm = (r1 + r3 + rh2 + rl2) / 4000
print ron_pct
print ron_max_ohm
print r_dac_kohm
.endc
.end
