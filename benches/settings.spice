* integration settings shared by vco, carrier, duty, startup and convert
.options method=gear reltol=1e-4
