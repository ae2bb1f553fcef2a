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
Vin vin_source 0 0.3
Rin vin_source vin 50
Vrefh refh_source 0 0.55
Rrefh refh_source vrefh 50
Crefh vrefh 0 10p
Vrefl refl_source 0 0.05
Rrefl refl_source vrefl 50
Crefl vrefl 0 10p

* trim code 3
Rtrim2 trim2 0 100
Rtrim1 vdd trim1 100
Rtrim0 vdd trim0 100

* integrator with the loop broken at the ota output
Xota vcm vsum probe ibias vdd_ota 0 ota
Vprobe probe vint 0 ac 1
Iprobe 0 probe 0 ac 0
Xnet vin vdac vsum vint trim2 trim1 trim0 vdd 0 intnet
Xcomp vcm vint decision decisionb ibias vdd 0 comp
Xdacsw vdd 0 vrefh vrefl vdac vdd 0 dacsw

* keeps the dc point defined and opens above a few hertz. Without its series ohm
* the operating point fails at ss_cold and falls back to a transient one.
Lint vsum winding 1e3
Rwinding winding vint 1

.include $ROOT/benches/settings.spice

.control
op
let ota_current_ua = i(vmeter) * 1e6
echo "ota_current_ua = $&ota_current_ua"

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
let unity_mhz = unity / 1e6
let pm_deg = 180 + phase
if pm_deg > 180
  let pm_deg = pm_deg - 360
end
if unity = 0
  let pm_deg = 0
end
let dc_gain_db = tdb[0]
echo "unity_mhz = $&unity_mhz"
echo "pm_deg = $&pm_deg"
echo "dc_gain_db = $&dc_gain_db"
rusage actime
.endc
.end
