* Re-timer clear delay with the carrier stopped high
vvss vss 0 0
vddl vddl 0 {vddl}
vdd vdd 0 {vdd}
vck ck 0 pulse({vddl} 0 31.25n 0.2n 0.2n 31.05n 62.5n 4)
ven en 0 pwl(0 0 134.375n 0 134.575n {vddl} 400n {vddl} 400.2n 0)
xdut ck en a b clamp ena_dut enb_dut vddl vss enable_retimer
cla a vss 26f
clb b vss 26f
xsc clamp sc vddl vdd vss level_shifter_4x_high

.option rshunt=1e12 chgtol=1e-16 trtol=30
.control
set num_threads=1
tran 0.1n 1.6u 0 5n
let half = v(vddl)[0] / 2

* clamp falls when the burst starts, so it rises after en falls only if a burst ran
meas tran en_fall when v(en)=$&half fall=1
meas tran cleared when v(xdut.clr)=$&half rise=1 from=$&en_fall
meas tran clamped when v(clamp)=$&half rise=1 from=$&en_fall
let clear_ns = (cleared - en_fall) * 1e9
let clamp_ns = (clamped - en_fall) * 1e9
print clear_ns clamp_ns
.endc
.end
