integrator loop gain at vint

* supply and references
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Cdd vdd 0 100p
Vmeter vdd vdd_ota 0
Iref vdd ibias 10u
Rref vdd ibias 10meg
XMref ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vcm vcm_source 0 0.3
Rcm vcm_source vcm 50
Ccm vcm 0 10p
Vdump dump_source 0 0.3
Rdump dump_source vdump 50
Cdump vdump 0 10p
Vin vin_source 0 0.3
Rin vin_source vin 50
Vrefh refh_source 0 0.55
Rrefh refh_source vrefh 50
Crefh vrefh 0 10p
Vrefl refl_source 0 0.05
Rrefl refl_source vrefl 50
Crefl vrefl 0 10p

* trim pins: code 0 first, then code 15
Vtrim3 trim3_source 0 0
Rtrim3 trim3_source trim3 100
Vtrim2 trim2_source 0 0
Rtrim2 trim2_source trim2 100
Vtrim1 trim1_source 0 0
Rtrim1 trim1_source trim1 100
Vtrim0 trim0_source 0 0
Rtrim0 trim0_source trim0 100

* integrator with the loop broken at the ota output
Xota vcm vsum probe ibias vdd_ota 0 ota
Vprobe probe vint 0 ac 1
Iprobe 0 probe 0 ac 0
Xnet vin vrefh vrefl dach dacl vsum vint trim3 trim2 trim1 trim0 vdd 0 intnet
Xcomp vcm vint decision decisionb ibias vdd 0 comp
Xdacsw vdd 0 dach dacl vsum vdump vdd 0 dacsw

* keeps the dc point defined and opens above a few hertz. Without its series ohm
* the operating point fails at ss_cold and falls back to a transient one.
Lint vsum winding 1e3
Rwinding winding vint 1

.include $ROOT/benches/settings.spice

.control
op
let ota_current_ua = i(vmeter) * 1e6
let offset_mv = abs(v(vsum) - v(vcm)) * 1e3
let supply = v(vdd)
set supply_volts = "$&supply"
echo "ota_current_ua = $&ota_current_ua"
echo "offset_mv = $&offset_mv"

* code 0
ac dec 20 1m 10g
let a = v(probe)
let b = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1m 10g
let c = v(probe)
let d = i(vprobe)

* tian with vprobe from probe to vint and the current injected into probe
let t = -1 / (1 - 1 / (-2 * (ac1.a * d - ac1.b * c) + ac1.a + d))
let tdb = vdb(t)
let tph = 180 / pi * ph(t)
let unity = 0
let phase = 180
meas ac unity when tdb=0 fall=1 from=1e5
meas ac phase find tph at=unity
let unity_code0 = unity / 1e6
let pm_code0 = 180 + phase
if pm_code0 > 180
  let pm_code0 = pm_code0 - 360
end
if unity = 0
  let pm_code0 = 0
end
let gain_code0 = tdb[0]

* code 15
alter vtrim3 dc = $supply_volts
alter vtrim2 dc = $supply_volts
alter vtrim1 dc = $supply_volts
alter vtrim0 dc = $supply_volts
alter vprobe acmag = 1
alter iprobe acmag = 0
ac dec 20 1m 10g
let a = v(probe)
let b = i(vprobe)
alter vprobe acmag = 0
alter iprobe acmag = 1
ac dec 20 1m 10g
let c = v(probe)
let d = i(vprobe)
let t = -1 / (1 - 1 / (-2 * (ac3.a * d - ac3.b * c) + ac3.a + d))
let tdb = vdb(t)
let tph = 180 / pi * ph(t)
let unity = 0
let phase = 180
meas ac unity when tdb=0 fall=1 from=1e5
meas ac phase find tph at=unity
let unity_code15 = unity / 1e6
let pm_code15 = 180 + phase
if pm_code15 > 180
  let pm_code15 = pm_code15 - 360
end
if unity = 0
  let pm_code15 = 0
end
let gain_code15 = tdb[0]

* the worse of the two ends
echo "unity_code0_mhz = $&ac2.unity_code0"
echo "pm_code0_deg = $&ac2.pm_code0"
echo "unity_code15_mhz = $&unity_code15"
echo "pm_code15_deg = $&pm_code15"
let unity_mhz = unity_code15
if ac2.unity_code0 < unity_code15
  let unity_mhz = ac2.unity_code0
end
let pm_deg = pm_code15
if ac2.pm_code0 < pm_code15
  let pm_deg = ac2.pm_code0
end
let dc_gain_db = gain_code15
if ac2.gain_code0 < gain_code15
  let dc_gain_db = ac2.gain_code0
end
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
rusage actime
.endc
.end
