* Level shifters with vdd raised before vddl and vddl removed before vdd
* The a-type input goes high and the clamp-type input low from 2 us, so that vddl is
* removed while both cells are away from their idle state.
vvss vss 0 0
vdd vdd 0 pwl(0 0 100n {vdd} 4.0u {vdd} 4.1u 0)
vddl vddl 0 pwl(0 0 1.1u 0 1.2u {vddl} 3.0u {vddl} 3.1u 0)
ba in_a 0 v = v(vddl) * (time > 2u ? 1 : 0)
bc in_c 0 v = v(vddl) * (time > 2u ? 0 : 1)
xq in_a out_q vddl vdd vss level_shifter_4x
xh in_c out_h vddl vdd vss level_shifter_4x_high
xu in_a out_u vddl vdd vss level_shifter_unit

.option rshunt=1e12 chgtol=1e-16
.control
set num_threads=1
tran 0.1n 4.2u 0 5n
let supply = v(vdd)[length(v(vdd)) / 2]

* outputs from 200 ns after vdd is up, and from 400 ns after vddl is gone, until vddl comes
* or vdd goes
meas tran low_up max v(out_q) from=0.3u to=1.1u
meas tran low_down max v(out_q) from=3.5u to=4.0u
meas tran high_up min v(out_h) from=0.3u to=1.1u
meas tran high_down min v(out_h) from=3.5u to=4.0u
let low_max_ratio = max(low_up, low_down) / supply
let high_min_ratio = min(high_up, high_down) / supply

* vdd current of the three cells while vddl is absent
meas tran idd_up avg i(vdd) from=0.5u to=1.1u
meas tran idd_down avg i(vdd) from=3.5u to=4.0u
let idd_na = max(-idd_up, -idd_down) * 1e9

* the cells while vddl is up, as a check that the bench drove them
meas tran low_on min v(out_q) from=2.5u to=3.0u
meas tran high_on max v(out_h) from=2.5u to=3.0u
let driven_ratio = min(low_on, supply - high_on) / supply

print low_max_ratio high_min_ratio idd_na driven_ratio
.endc
.end
