* Budget probe: re-timer and 4x shifters driving the group of eight units into its coils

.include corner.inc
.include coil.sp
.include cells.spice
.include burst.inc

* carrier and enable in the vddl domain
vvss vss 0 0
vddl vddl 0 {vddl}
vdd vdd 0 {vdd}
vck ck 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
ven en 0 pwl(0 0 {en_on} 0 {en_on+0.2n} {vddl} {en_off} {vddl} {en_off+0.2n} 0)

* re-timer and shifters of a, b and clamp
xd ck en al bl cll vddl vss enable_retimer
xsa al a vddl vdd vss level_shifter_4x
xsb bl b vddl vdd vss level_shifter_4x
xsc cll clamp vddl vdd vss level_shifter_4x_high

* group of eight units into two coils in series
xg8 a b clamp vdd pu_p pd_p_b pu_n pd_n_b cl vdd vss group_driver_8
xu0 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu1 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu2 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu3 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu4 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu5 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu6 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xu7 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd vss segment_unit_full
xc1 outp mid coil
xc2 mid outn coil

.include setting.inc
.csparam stop={stop}
.csparam share={share}
.csparam step={step}
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 10p $&stop 0 $&step
let vp = v(outp) - v(outn)
let vn = v(outn) - v(outp)
let twice = 2 * $&share * v(vdd)
wrdata burst.txt vp vn twice

* closing edge: en is sampled at a falling carrier edge and the burst ends at the next rise
let half = v(vddl)[0] / 2
let level = $&share * v(vdd)[0]
meas tran en_fall when v(en)=$&half fall=1
meas tran sampled when v(ck)=$&half fall=1 from=$&en_fall
meas tran closing when v(ck)=$&half rise=1 from=$&sampled
meas tran off_p when vp=$&level fall=last
meas tran off_n when vn=$&level fall=last
let turnoff_ns = (max(off_p, off_n) - closing) * 1e9
print turnoff_ns
.endc
.end
