* integration settings of the duty bench: its inl moved 0.0021 % of period from 1e-4 to 1e-5 (doc/accuracy.rst)
.options method=gear reltol=1e-5
