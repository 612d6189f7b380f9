* gear, trtol 30
.options klu rshunt=1e12 method=gear trtol=30
