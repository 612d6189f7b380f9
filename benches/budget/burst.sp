* Budget probe: re-timer and 4x shifters driving the group of eight units into its coils

.include corner.inc
.include coil.sp
.include cells.spice
.include burst.inc

.include probe.inc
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
