* gear, reltol 4e-3
.options klu rshunt=1e12 method=gear reltol=4e-3
