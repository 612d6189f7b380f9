* Re-timer power-down current, carrier running at 16 MHz and en low
* The carrier runs for 24 periods and then stays low. The level shifters of a, b and clamp
* are on their own vdd source.
vvss vss 0 0
vddl vddl 0 {vddl}
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vddl} 100n 0.2n 0.2n 31.05n 62.5n 24)
ven en 0 0
xdut ck en a b clamp ena_dut enb_dut vddl vss enable_retimer
xsa a sa vddl vdd vss level_shifter_4x
xsb b sb vddl vdd vss level_shifter_4x
xsc clamp sc vddl vdd vss level_shifter_4x_high

.option rshunt=1e12 chgtol=1e-16 trtol=30
.control
set num_threads=1
tran 0.1n 2.4u 0 5n

* vddl over 16 periods of the running carrier, then static with the carrier held low
meas tran running avg i(vddl) from=475n to=1475n
meas tran held avg i(vddl) from=2u to=2.4u
meas tran shifters avg i(vdd) from=475n to=1475n
let vddl_static_na = -held * 1e9
let vddl_switching_na = (held - running) * 1e9
let vdd_shifters_na = -shifters * 1e9
print vddl_static_na vddl_switching_na vdd_shifters_na
.endc
.end
