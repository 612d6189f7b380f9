* Buffer tree from the a, b and clamp level shifters to the five group drivers
* The tree has a supply of its own, so that its leakage is read apart from the shifters'
* and the group drivers'. The group drivers are the tree's load; their outputs drive nothing.

.param supply={vdd}
.csparam supply={vdd}
.param period=62.5n edge=0.3n
.param start=10n first=25n closing={first + 2*period}

* vddl phase and clamp inputs, a 16 MHz burst of two cycles, into the 4x shifters
vddl vddl 0 {vddl}
vshift vdd_shift 0 {supply}
vclampl clamp_l 0 pwl(0 {vddl} {start} {vddl} {start+edge} 0 {closing} 0 {closing+edge} {vddl})
val a_l 0 pulse(0 {vddl} {first} {edge} {edge} {period/2-edge} {period} 2)
vbl b_l 0 pulse(0 {vddl} {first+period/2} {edge} {edge} {period/2-edge} {period} 2)
xsa a_l a vddl vdd_shift 0 level_shifter_4x
xsb b_l b vddl vdd_shift 0 level_shifter_4x
xsc clamp_l clamp vddl vdd_shift 0 level_shifter_4x_high

* code 15: every code bit high at vdd
vcode code 0 {supply}

vtree vdd_tree 0 {supply}
xtree a b clamp code code code code a0 a1 a2 a3 a4 b0 b1 b2 b3 b4
+ clamp0 clamp1 clamp2 clamp3 clamp4 sel1 sel2 sel3 sel4 vdd_tree 0 buffer_tree

* the five group drivers, the first always selected
vgroup vdd_group 0 {supply}
xg0 a0 b0 clamp0 vdd_group pu_p0 pd_p_b0 pu_n0 pd_n_b0 cl0 vdd_group 0 group_driver_1
xg1 a1 b1 clamp1 sel1 pu_p1 pd_p_b1 pu_n1 pd_n_b1 cl1 vdd_group 0 group_driver_1
xg2 a2 b2 clamp2 sel2 pu_p2 pd_p_b2 pu_n2 pd_n_b2 cl2 vdd_group 0 group_driver_2
xg3 a3 b3 clamp3 sel3 pu_p3 pd_p_b3 pu_n3 pd_n_b3 cl3 vdd_group 0 group_driver_4
xg4 a4 b4 clamp4 sel4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd_group 0 group_driver_8

.control
set num_threads=1
option method=gear
option klu

* power-down leakage of the tree at code 15 and at code 0: clamp high, phases low
op
let leak = -1e9*i(vtree)
echo "tree_leak_code15_na = $&leak"
alter vcode dc = 0
op
let leak = -1e9*i(vtree)
echo "tree_leak_code0_na = $&leak"
let tree_leak_na = (op1.leak + leak + abs(op1.leak - leak))/2
echo "tree_leak_na = $&tree_leak_na"
alter vcode dc = const.supply

* the burst
tran 10p 175n 0 0.2n
let half = const.supply/2

* Each signal's turn-off edge is the one that returns it to idle at the closing edge (a and
* b falling for the second time, clamp rising); its opening edge is the first that leaves idle.
meas tran offa when v(a)=$&half fall=2
meas tran ona when v(a)=$&half rise=1
meas tran offb when v(b)=$&half fall=2
meas tran onb when v(b)=$&half rise=1
meas tran offclamp when v(clamp)=$&half rise=1
meas tran onclamp when v(clamp)=$&half fall=1
foreach k 0 1 2 3 4
  meas tran offa$k when v(a$k)=$&half fall=2
  meas tran ona$k when v(a$k)=$&half rise=1
  meas tran offb$k when v(b$k)=$&half fall=2
  meas tran onb$k when v(b$k)=$&half rise=1
  meas tran offclamp$k when v(clamp$k)=$&half rise=1
  meas tran onclamp$k when v(clamp$k)=$&half fall=1
end

* largest delay of each edge kind, and the largest spread of one edge over the five outputs
let turnoff = 0
let turnon = 0
let skew = 0
foreach s a b clamp
  let hioff = 0
  let looff = 1
  let hion = 0
  let loon = 1
  foreach k 0 1 2 3 4
    let d = off$s$k - off$s
    let hioff = (hioff + d + abs(hioff - d))/2
    let looff = (looff + d - abs(looff - d))/2
    let d = on$s$k - on$s
    let hion = (hion + d + abs(hion - d))/2
    let loon = (loon + d - abs(loon - d))/2
  end
  let turnoff = (turnoff + hioff + abs(turnoff - hioff))/2
  let turnon = (turnon + hion + abs(turnon - hion))/2
  let spread = (hioff - looff + hion - loon + abs(hioff - looff - hion + loon))/2
  let skew = (skew + spread + abs(skew - spread))/2
  let d = hioff*1e9
  echo "tree_turnoff_ns_$s = $&d"
  let d = hion*1e9
  echo "tree_turnon_ns_$s = $&d"
end
let tree_turnoff_ns = turnoff*1e9
let tree_turnon_ns = turnon*1e9
let tree_skew_ns = skew*1e9
echo "tree_turnoff_ns = $&tree_turnoff_ns"
echo "tree_turnon_ns = $&tree_turnon_ns"
echo "tree_skew_ns = $&tree_skew_ns"
.endc
.end
