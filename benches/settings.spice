* integration settings of vco, duty and convert
.options method=gear reltol=1e-4
