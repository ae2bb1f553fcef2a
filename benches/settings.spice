* integration settings shared by vco, carrier, duty and convert
.options method=gear reltol=1e-4
