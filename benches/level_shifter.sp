* Level shifter delay, duty cycle and idle leakage
* Each cell has its own supplies and drives the input of a stage four times its last stage.
vvss vss 0 0

* 16 MHz square wave for 5 periods, then each input at its idle level
vin_a in_a 0 pwl(0 0 10n 0 10.2n {vddl} 41.25n {vddl} 41.45n 0 72.5n 0 72.7n {vddl}
+ 103.75n {vddl} 103.95n 0 135n 0 135.2n {vddl} 166.25n {vddl} 166.45n 0)
vin_h in_h 0 pwl(0 0 10n 0 10.2n {vddl} 41.25n {vddl} 41.45n 0 72.5n 0 72.7n {vddl}
+ 103.75n {vddl} 103.95n 0 135n 0 135.2n {vddl} 166.25n {vddl} 166.45n 0 197.5n 0 197.7n {vddl})

vddu vdd_u 0 {vdd}
vddlu vddl_u 0 {vddl}
xu in_a out_u vddl_u vdd_u vss level_shifter_unit
xlup load_u out_u vdd_u vdd_u sg13_hv_pmos w=8u l=0.4u ng=1
xlun load_u out_u vss vss sg13_hv_nmos w=4u l=0.45u ng=1

vddq vdd_q 0 {vdd}
vddlq vddl_q 0 {vddl}
xq in_a out_q vddl_q vdd_q vss level_shifter_4x
xlqp load_q out_q vdd_q vdd_q sg13_hv_pmos w=32u l=0.4u ng=4
xlqn load_q out_q vss vss sg13_hv_nmos w=16u l=0.45u ng=2

vddh vdd_h 0 {vdd}
vddlh vddl_h 0 {vddl}
xh in_h out_h vddl_h vdd_h vss level_shifter_4x_high
xlhp load_h out_h vdd_h vdd_h sg13_hv_pmos w=32u l=0.4u ng=4
xlhn load_h out_h vss vss sg13_hv_nmos w=16u l=0.45u ng=2

.option method=gear rshunt=1e12 chgtol=1e-16 abstol=1e-15
.control
set num_threads=1
tran 0.05n 700n 0 1n
let half_in = v(vddl_q)[0] / 2
let half_out = v(vdd_q)[0] / 2
let period = 62.5e-9

* delays and duty error over the third period
meas tran in_rise when v(in_a)=$&half_in rise=3
meas tran in_fall when v(in_a)=$&half_in fall=3
foreach cell u q h
  meas tran rise_$cell when v(out_$cell)=$&half_out rise=3
  meas tran fall_$cell when v(out_$cell)=$&half_out fall=3
end
let unit_rise_ns = (rise_u - in_rise) * 1e9
let unit_fall_ns = (fall_u - in_fall) * 1e9
let x4_rise_ns = (rise_q - in_rise) * 1e9
let x4_fall_ns = (fall_q - in_fall) * 1e9
let x4_high_rise_ns = (rise_h - in_rise) * 1e9
let x4_high_fall_ns = (fall_h - in_fall) * 1e9
let unit_duty_pct = abs((fall_u - rise_u) - (in_fall - in_rise)) / period * 100
let x4_duty_pct = abs((fall_q - rise_q) - (in_fall - in_rise)) / period * 100
let x4_high_duty_pct = abs((fall_h - rise_h) - (in_fall - in_rise)) / period * 100

* idle leakage, vdd and vddl together, after 300 ns at the idle level
let supply_u = -i(vddu) - i(vddlu)
let supply_q = -i(vddq) - i(vddlq)
let supply_h = -i(vddh) - i(vddlh)
meas tran iu avg supply_u from=500n to=700n
meas tran iq avg supply_q from=500n to=700n
meas tran ih avg supply_h from=500n to=700n
let unit_leak_na = iu * 1e9
let x4_leak_na = iq * 1e9
let x4_high_leak_na = ih * 1e9

foreach name unit_rise_ns unit_fall_ns x4_rise_ns x4_fall_ns x4_high_rise_ns x4_high_fall_ns unit_duty_pct x4_duty_pct x4_high_duty_pct unit_leak_na x4_leak_na x4_high_leak_na
  print $name
end
.endc
.end
