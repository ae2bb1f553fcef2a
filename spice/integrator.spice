.subckt integrator vin vdac vcm vint trim2 trim1 trim0 ibias vdd vss
Xota vcm vsum vint ibias vdd vss ota
Xnet vin vdac vsum vint trim2 trim1 trim0 vdd vss intnet
.ends integrator
