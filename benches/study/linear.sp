Linear bridge code sweep

.include corner.inc
.include sizing.inc
.include legs_linear.inc
.include bridge.inc

* Keep this equal to the series resistance of the locked coil model.
.param load=28

.csparam load = {load}
.csparam leg_r = {rswitch + rballast}

.include sweep.inc

.control
* compare amplitude with the hand formula
let count = v(c) + 1
let thevenin = const.supply*count/16
let hand = thevenin*const.load/(const.load + const.leg_r/8 + 0.5)
let hand_peak = hand[15]
let hand_step = hand[1,15] - hand[0,14]
let hand_ratio = vecmin(hand_step)/mean(hand_step)
let max_error = 1e3*vecmax(abs(amp - hand))

* compare supply current
let iload = thevenin/(const.load + const.leg_r/8 + 0.5)
let hand_idd = 1e3*count*(const.supply - thevenin + iload*const.leg_r/16)/const.leg_r
let hand_idd_max = vecmax(hand_idd)

echo "hand_peak_v = $&hand_peak"
echo "hand_ratio = $&hand_ratio"
echo "hand_idd_max_ma = $&hand_idd_max"
echo "max_error_mv = $&max_error"
.endc

.end
