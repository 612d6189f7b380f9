Output stage code sweep

.include corner.inc
.include sizing.inc
.include legs_kit.inc
.include bridge.inc

* measure one clamp side at 0.1 V
vclampsupply vddc 0 {vdd}
vclampside cside 0 {vdd - 0.1}
xclampside cside 0 vddc vddc sg13_hv_pmos w={clamp_w} l={clamp_l} ng={clamp_ng} m=16

* measure one ballast segment
vsegment rseg 0 0.1
xsegment rseg 0 0 rppd w={ballast_w} l={ballast_l} b=0

.csparam ballast_width = {ballast_w}

.include sweep.inc

.control
* hold power-down with clamps on
alter vpha dc=0
alter vphb dc=0
alter vclamp dc=1
op
let leak = -1e6*i(vsupply)
let clamp_r = 0.1/abs(i(vclampside))
let seg_limit = 1.2e6*const.ballast_width
let segment_r = 0.1/abs(i(vsegment))
echo "leak_ua = $&leak"
echo "clamp_ohm = $&clamp_r"
echo "seg_limit_ma = $&seg_limit"
echo "segment_ohm = $&segment_r"
.endc

.end
