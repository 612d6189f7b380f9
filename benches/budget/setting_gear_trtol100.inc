* gear, trtol 100
.options klu rshunt=1e12 method=gear trtol=100
