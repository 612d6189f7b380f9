* trapezoidal, the defaults
.options klu rshunt=1e12 method=trap
