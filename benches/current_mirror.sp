* Current mirror ratio with the output held at the diode voltage
.param iref=25u
vvss vss 0 0
vddl vddl 0 {vddl}

* feed the diode 25 uA and hold the output drain at its voltage
vref1 vddl ref1 0
iref1 ref1 in1 {iref}
eout1 out1 vss in1 vss 1
xm1 in1 out1 vss current_mirror_1to1
vref4 vddl ref4 0
iref4 ref4 in4 {iref}
eout4 out4 vss in4 vss 1
xm4 in4 out4 vss current_mirror_1to4

.control
set num_threads=1
op
let ratio_1to1 = -i(eout1) / i(vref1)
let ratio_1to4 = -i(eout4) / i(vref4)
print ratio_1to1 ratio_1to4
let diode = v(in1)
set diode_1to1 = $&diode
let diode = v(in4)
set diode_1to4 = $&diode

* step the current 1 % for Id/gm
alterparam iref=25.25u
reset
op
let idgm_1to1_mv = (v(in1) - $diode_1to1) / ln(1.01) * 1e3
let idgm_1to4_mv = (v(in4) - $diode_1to4) / ln(1.01) * 1e3
print idgm_1to1_mv idgm_1to4_mv
.endc
.end
