* On-resistance of one pull-up slice switch at tt
.lib cornerMOShv.lib mos_tt
.temp 27
vdd vdd 0 3.3
vout out 0 3.2
xup out 0 vdd vdd sg13_hv_pmos w=240u l=0.40u ng=2
.control
set num_threads=1
op
let switch_ohm = 0.1 / i(vout)
print switch_ohm
.endc
.end
