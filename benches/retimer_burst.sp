* Re-timer short burst at 16 MHz into the level shifters of a, b and clamp
* en rises 0.15 periods after a rising carrier edge and falls 0.6 periods after one.
vvss vss 0 0
vddl vddl 0 {vddl}
vdd vdd 0 {vdd}
vck16 ck16 0 pulse(0 {vddl} 0 0.2n 0.2n 31.05n 62.5n)
ven16 en16 0 pwl(0 0 134.375n 0 134.575n {vddl} 787.5n {vddl} 787.7n 0)
xd16 ck16 en16 a16 b16 c16 ena_d16 enb_d16 vddl vss enable_retimer
xs16a a16 s16a vddl vdd vss level_shifter_4x
xs16b b16 s16b vddl vdd vss level_shifter_4x
xs16c c16 s16c vddl vdd vss level_shifter_4x_high

.option rshunt=1e12 chgtol=1e-16 trtol=30
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 1u 0 1n
wrdata retimer_burst.txt v(vddl) v(a16) v(b16)
let half = v(vddl)[0] / 2

* closing edge of the 16 MHz burst: the first rising edge after the first falling edge
* that follows the fall of en
meas tran en_fall when v(en16)=$&half fall=1
meas tran after_fall when v(ck16)=$&half fall=1 from=$&en_fall
meas tran closing when v(ck16)=$&half rise=1 from=$&after_fall
* the last edges, so that a burst that ended early still gives a figure
meas tran b_off when v(b16)=$&half fall=last
meas tran clamp_on when v(c16)=$&half rise=last
let close_b_ns = (b_off - closing) * 1e9
let close_clamp_ns = (clamp_on - closing) * 1e9
let close_skew_ns = (clamp_on - b_off) * 1e9

* ordering: each phase gate's carrier input settles before its delayed enable moves. The
* gated copy gckb idles high, which already blocks the a gate, so the a gate's input counts
* as settled from the sampling edge at the pin.
meas tran en_rise when v(en16)=$&half rise=1
meas tran start_fall when v(ck16)=$&half fall=1 from=$&en_rise
meas tran start_rise when v(ck16)=$&half rise=1 from=$&start_fall
meas tran a_enable_on when v(xd16.ena_db)=$&half fall=1 from=$&en_rise
meas tran a_gate_off when v(xd16.gckb)=$&half rise=1 from=$&after_fall
meas tran a_enable_off when v(xd16.ena_db)=$&half rise=1 from=$&en_fall
meas tran b_gate_on when v(xd16.gckb)=$&half fall=1 from=$&start_rise
meas tran b_enable_on when v(xd16.enb_d)=$&half rise=1 from=$&en_rise
meas tran b_gate_off when v(xd16.gckb)=$&half fall=1 from=$&after_fall
meas tran b_enable_off when v(xd16.enb_d)=$&half fall=1 from=$&en_fall
let order_ns = min(min(a_enable_on - start_fall, a_enable_off - a_gate_off), min(b_enable_on - b_gate_on, b_enable_off - b_gate_off)) * 1e9

print close_b_ns close_clamp_ns close_skew_ns order_ns
.endc
.end
