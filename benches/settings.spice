* integration settings of loop, noise, vco and convert
.options method=gear reltol=1e-4
