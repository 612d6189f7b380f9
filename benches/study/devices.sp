Switch device probe

.include corner.inc

* The length probes have two 5 um fingers each. Per micron figures change with finger width,
* so the drawn probes use exactly the fingers of the 6-slice and the 4-slice leg.
vsupply vdd 0 {vdd}

* measure on-resistance at 0.1 V
vn060 dn060 0 0.1
xn060 dn060 vdd 0 0 sg13_hv_nmos w=10u l=0.6u ng=2
vn080 dn080 0 0.1
xn080 dn080 vdd 0 0 sg13_hv_nmos w=10u l=0.8u ng=2
vn100 dn100 0 0.1
xn100 dn100 vdd 0 0 sg13_hv_nmos w=10u l=1.0u ng=2
vp040 dp040 0 {vdd - 0.1}
xp040 dp040 0 vdd vdd sg13_hv_pmos w=10u l=0.40u ng=2
vp045 dp045 0 {vdd - 0.1}
xp045 dp045 0 vdd vdd sg13_hv_pmos w=10u l=0.45u ng=2

* measure the drawn fingers at 0.1 V
vdown ddown 0 0.1
xdown ddown vdd 0 0 sg13_hv_nmos w=88u l=0.8u ng=2
vup dup 0 {vdd - 0.1}
xup dup 0 vdd vdd sg13_hv_pmos w=160u l=0.40u ng=2
vdown66 ddown66 0 0.1
xdown66 ddown66 vdd 0 0 sg13_hv_nmos w=132u l=0.8u ng=2
vup120 dup120 0 {vdd - 0.1}
xup120 dup120 0 vdd vdd sg13_hv_pmos w=240u l=0.40u ng=2
vclamp dclamp 0 {vdd - 0.1}
xclamp dclamp 0 vdd vdd sg13_hv_pmos w=180u l=0.45u ng=4

* measure off leakage at vdd
vl060 dl060 0 {vdd}
xl060 dl060 0 0 0 sg13_hv_nmos w=10u l=0.6u ng=2
vl080 dl080 0 {vdd}
xl080 dl080 0 0 0 sg13_hv_nmos w=10u l=0.8u ng=2
vl100 dl100 0 {vdd}
xl100 dl100 0 0 0 sg13_hv_nmos w=10u l=1.0u ng=2
vldown dldown 0 {vdd}
xldown dldown 0 0 0 sg13_hv_nmos w=88u l=0.8u ng=2
vldown66 dldown66 0 {vdd}
xldown66 dldown66 0 0 0 sg13_hv_nmos w=132u l=0.8u ng=2

.control
set num_threads=1
op

* scale to one micron of width
let nmos_l060_ron = 1e-2*abs(0.1/i(vn060))
let nmos_l080_ron = 1e-2*abs(0.1/i(vn080))
let nmos_l100_ron = 1e-2*abs(0.1/i(vn100))
let pmos_l040_ron = 1e-2*abs(0.1/i(vp040))
let pmos_l045_ron = 1e-2*abs(0.1/i(vp045))
let nmos_l060_leak = 1e11*abs(i(vl060))
let nmos_l080_leak = 1e11*abs(i(vl080))
let nmos_l100_leak = 1e11*abs(i(vl100))
let down_ron = 88e-3*abs(0.1/i(vdown))
let up_ron = 160e-3*abs(0.1/i(vup))
let clamp_ron = 180e-3*abs(0.1/i(vclamp))
let down_leak = 1e12/88*abs(i(vldown))
let down66_ron = 132e-3*abs(0.1/i(vdown66))
let up120_ron = 240e-3*abs(0.1/i(vup120))
let down66_leak = 1e12/132*abs(i(vldown66))

echo "nmos_l060_ron_kohm_um = $&nmos_l060_ron"
echo "nmos_l080_ron_kohm_um = $&nmos_l080_ron"
echo "nmos_l100_ron_kohm_um = $&nmos_l100_ron"
echo "pmos_l040_ron_kohm_um = $&pmos_l040_ron"
echo "pmos_l045_ron_kohm_um = $&pmos_l045_ron"
echo "nmos_l060_leak_pa_um = $&nmos_l060_leak"
echo "nmos_l080_leak_pa_um = $&nmos_l080_leak"
echo "nmos_l100_leak_pa_um = $&nmos_l100_leak"
echo "down_w44_ron_kohm_um = $&down_ron"
echo "up_w80_ron_kohm_um = $&up_ron"
echo "clamp_w45_ron_kohm_um = $&clamp_ron"
echo "down_w44_leak_pa_um = $&down_leak"
echo "down_w66_ron_kohm_um = $&down66_ron"
echo "up_w120_ron_kohm_um = $&up120_ron"
echo "down_w66_leak_pa_um = $&down66_leak"
.endc

.end
