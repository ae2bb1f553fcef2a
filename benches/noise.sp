integrator noise referred to vin

* supply and references
Vdd vdd_source 0 {vdd}
Rdd vdd_source vdd 1
Cdd vdd 0 100p
Iref vdd ibias 10u
XMref ibias ibias 0 0 sg13_lv_nmos w=2u l=1u ng=1
Vcm vcm 0 0.3
Vdump vdump 0 0.3
Vin vin 0 dc 0.3 ac 1
Vrefh vrefh 0 0.55
Vrefl vrefl 0 0.05

* nominal trim code 6
Vtrim3 trim3 0 0
Vtrim2 trim2 0 {vdd}
Vtrim1 trim1 0 {vdd}
Vtrim0 trim0 0 0

* integrator with r_dach steered into vsum
Xint vin vrefh vrefl dach dacl vcm vsum vint trim3 trim2 trim1 trim0 ibias vdd 0 integrator
Xdacsw vdd 0 dach dacl vsum vdump vdd 0 dacsw

* resistors alone: the same network around an ideal amplifier, a measurement aid only
Vin_ideal vin_ideal 0 dc 0.3 ac 1
Xnet_ideal vin_ideal vrefh vrefl dach_ideal dacl_ideal vsum_ideal vint_ideal trim3 trim2 trim1 trim0 vdd 0 intnet
Xdacsw_ideal vdd 0 dach_ideal dacl_ideal vsum_ideal vdump vdd 0 dacsw
Eideal vint_ideal 0 vcm vsum_ideal 1e6

* dc path across c_int that opens far below the band
Lint vsum winding 1e9
Rwinding winding vint 1 noisy=0
Lint_ideal vsum_ideal winding_ideal 1e9
Rwinding_ideal winding_ideal vint_ideal 1 noisy=0

.include $ROOT/spice/integrator.spice
.include $ROOT/benches/settings.spice

.control
op
let vint_v = v(vint)
echo "vint_v = $&vint_v"
noise v(vint) vin dec 20 1k 1.5meg
noise v(vint_ideal) vin_ideal dec 20 1k 1.5meg
let noise_uv = noise2.inoise_total * 1e6
let resistors_uv = noise4.inoise_total * 1e6
let resistor_share = (resistors_uv / noise_uv)^2
let ota_to_resistors = (noise_uv^2 - resistors_uv^2) / resistors_uv^2
echo "noise_uv = $&noise_uv"
echo "resistors_uv = $&resistors_uv"
echo "resistor_share = $&resistor_share"
echo "ota_to_resistors = $&ota_to_resistors"
.endc
.end
