* Kit leg and clamp

* The slices of a leg are identical, so each device of the leg is one instance with m equal to the slice count. Mismatch then scales with m as it would over the slices.
.subckt leg out gup gdown gc vdd
xup d gup vdd vdd sg13_hv_pmos w={2*up_w} l={up_l} ng=2 m={slices}
xdown d gdown 0 0 sg13_hv_nmos w={2*down_w} l={down_l} ng=2 m={slices}
vsense d ballast 0
xballast ballast out 0 rppd w={ballast_w} l={ballast_l} b=0 m={slices}
xclamp out gc vdd vdd sg13_hv_pmos w={clamp_w} l={clamp_l} ng={clamp_ng}
.ends

.csparam has_drain = 1
