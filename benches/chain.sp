* Tapered chains into bridge gates: fast and slow edges, idle leakage

.param supply={vdd}
.param edge=0.3n
.csparam supply={vdd}

* input idle high, a low pulse starts the burst
vin in 0 pwl(0 {supply} 5n {supply} {5n+edge} 0 45n 0 {45n+edge} {supply})
vdd vdd 0 {supply}
vchain3 vdd3 0 {supply}
vchain5 vdd5 0 {supply}

* 3 stages into the pull-down gates of one full leg
xchain3 in out3 vdd3 0 tapered_chain_3
xleg3 load3 vdd 0 vdd out3 vdd output_leg_full
rload3 load3 vdd 448

* 5 stages into the pull-down gates of both legs of a unit
xchain5 in out5 vdd5 0 tapered_chain_5
xleg5a load5a vdd 0 vdd out5 vdd output_leg_full
xleg5b load5b vdd 0 vdd out5 vdd output_leg_full
rload5a load5a vdd 448
rload5b load5b vdd 448

.control
set num_threads=1
option method=gear
* KLU solves the extracted cells about six times faster than the default solver
option klu

* measure idle leakage of the chains alone
op
let chain3_leak_na = -1e9*i(vchain3)
let chain5_leak_na = -1e9*i(vchain5)
echo "chain3_leak_na = $&chain3_leak_na"
echo "chain5_leak_na = $&chain5_leak_na"

* time both edges at half supply
tran 5p 80n 0 0.1n
let half = const.supply/2
meas tran slow3 trig v(in) val=$&half fall=1 targ v(out3) val=$&half rise=1
meas tran fast3 trig v(in) val=$&half rise=1 targ v(out3) val=$&half fall=1
meas tran slow5 trig v(in) val=$&half fall=1 targ v(out5) val=$&half rise=1
meas tran fast5 trig v(in) val=$&half rise=1 targ v(out5) val=$&half fall=1
let chain3_slow_ns = 1e9*slow3
let chain3_fast_ns = 1e9*fast3
let chain5_slow_ns = 1e9*slow5
let chain5_fast_ns = 1e9*fast5
echo "chain3_slow_ns = $&chain3_slow_ns"
echo "chain3_fast_ns = $&chain3_fast_ns"
echo "chain5_slow_ns = $&chain5_slow_ns"
echo "chain5_fast_ns = $&chain5_fast_ns"
.endc
.end
