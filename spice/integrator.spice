.subckt integrator vin vrefh vrefl dach dacl vcm vsum vint trim3 trim2 trim1 trim0 ibias vdd vss
Xota vcm vsum vint ibias vdd vss ota
Xnet vin vrefh vrefl dach dacl vsum vint trim3 trim2 trim1 trim0 vdd vss intnet
.ends integrator
