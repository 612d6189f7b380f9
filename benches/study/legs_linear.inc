* Linear leg and clamp

* Switches are gate-controlled conductances, exactly 1/rswitch when on and 0 when off.
.subckt leg out gup gdown gc vdd
bup vdd d i = v(vdd, d)*(1 - v(gup)/v(vdd))/rswitch
bdown d 0 i = v(d)*v(gdown)/v(vdd)/rswitch
vsense d ballast 0
rballast ballast out {rballast}
bclamp vdd out i = v(vdd, out)*(1 - v(gc)/v(vdd))/rclamp
.ends

.csparam has_drain = 1
