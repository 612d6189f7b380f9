* Output leg on-resistance, clamp resistance and leakage

.param supply={vdd}
.param drop=0.1

* full leg, pull-up on
vupf_dd upf_vdd 0 {supply}
vupf_out upf_out 0 {supply - drop}
xupf upf_out upf_vdd 0 0 0 upf_vdd output_leg_full

* full leg, pull-up on, output at half supply
vbigf_dd bigf_vdd 0 {supply}
vbigf_out bigf_out 0 {supply / 2}
xbigf bigf_out bigf_vdd 0 0 0 bigf_vdd output_leg_full

* full leg, pull-down on
vdnf_dd dnf_vdd 0 {supply}
vdnf_out dnf_out 0 {drop}
xdnf dnf_out dnf_vdd 0 dnf_vdd dnf_vdd dnf_vdd output_leg_full

* full leg, clamp on
vclf_dd clf_vdd 0 {supply}
vclf_out clf_out 0 {supply - drop}
xclf clf_out clf_vdd 0 clf_vdd 0 0 output_leg_full

* full leg, powered down with its own clamp holding the output
vlkf_dd lkf_vdd 0 {supply}
xlkf lkf_out lkf_vdd 0 lkf_vdd 0 0 output_leg_full

* quarter leg, the same five states
vupq_dd upq_vdd 0 {supply}
vupq_out upq_out 0 {supply - drop}
xupq upq_out upq_vdd 0 0 0 upq_vdd output_leg_quarter
vbigq_dd bigq_vdd 0 {supply}
vbigq_out bigq_out 0 {supply / 2}
xbigq bigq_out bigq_vdd 0 0 0 bigq_vdd output_leg_quarter
vdnq_dd dnq_vdd 0 {supply}
vdnq_out dnq_out 0 {drop}
xdnq dnq_out dnq_vdd 0 dnq_vdd dnq_vdd dnq_vdd output_leg_quarter
vclq_dd clq_vdd 0 {supply}
vclq_out clq_out 0 {supply - drop}
xclq clq_out clq_vdd 0 clq_vdd 0 0 output_leg_quarter
vlkq_dd lkq_vdd 0 {supply}
xlkq lkq_out lkq_vdd 0 lkq_vdd 0 0 output_leg_quarter

.control
set num_threads=1
op

* resistances from the forced output voltages
let drop = 0.1
let full_rup_ohm = drop / i(vupf_out)
let full_rup_half_ohm = (v(bigf_vdd) - v(bigf_out)) / i(vbigf_out)
let full_rdn_ohm = -drop / i(vdnf_out)
let full_rclamp_ohm = drop / i(vclf_out)
let full_leak_na = -1e9 * i(vlkf_dd)
let quarter_rup_ohm = drop / i(vupq_out)
let quarter_rup_half_ohm = (v(bigq_vdd) - v(bigq_out)) / i(vbigq_out)
let quarter_rdn_ohm = -drop / i(vdnq_out)
let quarter_rclamp_ohm = drop / i(vclq_out)
let quarter_leak_na = -1e9 * i(vlkq_dd)

* pull-up resistance at half supply over that at a small drop
let full_rup_spread = full_rup_half_ohm / full_rup_ohm
let quarter_rup_spread = quarter_rup_half_ohm / quarter_rup_ohm
print full_rup_ohm full_rup_half_ohm full_rup_spread full_rdn_ohm full_rclamp_ohm full_leak_na
print quarter_rup_ohm quarter_rup_half_ohm quarter_rup_spread quarter_rdn_ohm
print quarter_rclamp_ohm quarter_leak_na
.endc
.end
