* Group driver of one unit switching a quarter unit into the coil

.param supply={vdd}
.csparam supply={vdd}
.param period=62.5n edge=0.3n
.param start=10n first=25n closing={first + 2*period}

* phase and clamp inputs, a 16 MHz burst of two cycles
vclamp clamp 0 pwl(0 {supply} {start} {supply} {start+edge} 0 {closing} 0 {closing+edge} {supply})
va a 0 pulse(0 {supply} {first} {edge} {edge} {period/2-edge} {period} 2)
vb b 0 pulse(0 {supply} {first+period/2} {edge} {edge} {period/2-edge} {period} 2)
vdd vdd 0 {supply}

* group of one driving a quarter unit into its share of the load
xgq a b clamp vdd pu_pq pd_p_bq pu_nq pd_n_bq clq vdd 0 group_driver_1
xuq outpq outnq pu_pq pd_p_bq pu_nq pd_n_bq clq vdd 0 segment_unit_quarter
xloadq outpq outnq coil_x64

* The locked coil in series keeps its time constant at 16 times its impedance
* for one unit, so that each unit sees its share of the driver's load.
.subckt coil_x2 a b
xc1 a m coil
xc2 m b coil
.ends
.subckt coil_x4 a b
xc1 a m coil_x2
xc2 m b coil_x2
.ends
.subckt coil_x16 a b
xc1 a m1 coil_x4
xc2 m1 m2 coil_x4
xc3 m2 m3 coil_x4
xc4 m3 b coil_x4
.ends
.subckt coil_x64 a b
xc1 a m1 coil_x16
xc2 m1 m2 coil_x16
xc3 m2 m3 coil_x16
xc4 m3 b coil_x16
.ends

* replicas of one quarter-leg slice at a hundredth of its width;
* the smaller of their two channel currents, read from the model, is the crowbar
* current without the gate's displacement current
xrup1 rm1 xuq.gpu_p vdd vdd sg13_hv_pmos w=1.2u l=0.40u ng=1
xrdn1 rm1 xuq.gpd_p 0 0 sg13_hv_nmos w=0.8u l=0.8u ng=1
xrup2 rm2 xuq.gpu_n vdd vdd sg13_hv_pmos w=1.2u l=0.40u ng=1
xrdn2 rm2 xuq.gpd_n 0 0 sg13_hv_nmos w=0.8u l=0.8u ng=1

* threshold probes: each diode-connected device carries 0.1 uA times W over L, so
* its gate-source voltage is the threshold that the post-processor uses
itpd 0 dtpd 1.25u
xtpd dtpd dtpd 0 0 sg13_hv_nmos w=10u l=0.8u ng=1
itpu dtpu 0 2.5u
xtpu dtpu dtpu 0 0 sg13_hv_pmos w=10u l=0.40u ng=1
itcl dtcl 0 2.2222u
xtcl dtcl dtcl 0 0 sg13_hv_pmos w=10u l=0.45u ng=1

.control
set num_threads=1
option method=gear
* KLU solves the extracted cells about six times faster than the default solver, and
* the shunts keep a floating piece of metal from making the operating point singular
option klu
option rshunt=1e12

* record the thresholds from the operating point
op
let vdd = const.supply
let vt_pu = -v(dtpu)
let vt_pd = v(dtpd)
let vt_cl = -v(dtcl)
echo "vdd = $&vdd" > thresholds.txt
echo "vt_pu = $&vt_pu" >> thresholds.txt
echo "vt_pd = $&vt_pd" >> thresholds.txt
echo "vt_cl = $&vt_cl" >> thresholds.txt

* run the burst
save all @n.xrup1.nsg13_hv_pmos[ids] @n.xrdn1.nsg13_hv_nmos[ids] @n.xrup2.nsg13_hv_pmos[ids] @n.xrdn2.nsg13_hv_nmos[ids]
set wr_vecnames
set wr_singlescale
tran 10p 175n 0 0.2n
* take the crowbar current of each replica pair
let up = abs(@n.xrup1.nsg13_hv_pmos[ids])
let down = abs(@n.xrdn1.nsg13_hv_nmos[ids])
let shoot_pq = (up + down - abs(up - down))/2
let up = abs(@n.xrup2.nsg13_hv_pmos[ids])
let down = abs(@n.xrdn2.nsg13_hv_nmos[ids])
let shoot_nq = (up + down - abs(up - down))/2
wrdata switching.txt v(a) v(b) v(clamp) v(outpq) v(outnq)
+ v(xuq.gpu_p) v(xuq.gpd_p) v(xuq.gpu_n) v(xuq.gpd_n) v(xuq.gcl) shoot_pq shoot_nq
.endc
.end
