* Re-timer closing order and carrier input capacitance
* A short burst at 16 MHz, en rising 0.15 periods after a rising edge and falling 0.6 periods
* after the third rising edge that follows. The outputs drive the input charge of a 4x level
* shifter.
vvss vss 0 0
vddl vddl 0 {vddl}
vck carrier 0 pulse(0 {vddl} 0 0.2n 0.2n 31.05n 62.5n)
ven en 0 pwl(0 0 71.875n 0 72.075n {vddl} 287.5n {vddl} 287.7n 0)
xdut carrier en a b clamp ena_dut enb_dut vddl vss enable_retimer
cla a vss 26f
clb b vss 26f
clc clamp vss 26f

.option rshunt=1e12 chgtol=1e-16
.control
set num_threads=1
* The edge charge needs a short step. In trials on the extracted cell the charges of a rising
* and a falling edge differed by a factor of two with a 5 ns step and by 0.3 % with 0.2 ns, and
* 0.5 ns gave the capacitance within 2 % of a 0.1 ns step.
tran 0.05n 420n 0 0.5n
let half = v(vddl)[0] / 2

* closing edge: the first rising edge after the first falling edge that follows en falling
meas tran en_fall when v(en)=$&half fall=1
meas tran after_fall when v(carrier)=$&half fall=1 from=$&en_fall
meas tran closing when v(carrier)=$&half rise=1 from=$&after_fall

* enb_d closes the b and clamp gates, then the copy gckb rises for good
meas tran gates_closed when v(xdut.enb_d)=$&half fall=1 from=$&closing
meas tran copy_closed when v(xdut.gckb)=$&half rise=1 from=$&closing
meas tran copy_last when v(xdut.gckb)=$&half rise=last
let close_order_ns = (copy_closed - gates_closed) * 1e9
let copy_reopen_ns = (copy_last - copy_closed) * 1e9

* carrier input capacitance from the charge the carrier source delivers on one rising edge,
* with en low and in mid-burst
meas tran idle_charge integ i(vck) from=62n to=68n
meas tran burst_charge integ i(vck) from=187n to=193n
let carrier_idle_ff = -idle_charge / v(vddl)[0] * 1e15
let carrier_burst_ff = -burst_charge / v(vddl)[0] * 1e15
print close_order_ns copy_reopen_ns carrier_idle_ff carrier_burst_ff
.endc
.end
