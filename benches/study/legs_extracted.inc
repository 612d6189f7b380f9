* Extracted full leg with its own clamp

.include output_leg_full.spice

* The extracted leg has one drain per slice, so no shared drain is probed.
.subckt leg out gup gdown gc vdd
vsense out_leg out 0
xleg out_leg vdd 0 gup gdown gc output_leg_full
.ends

.csparam has_drain = 0
