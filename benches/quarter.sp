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

* replicas of one quarter-leg slice at a hundredth of its width
vshoot_pq vdd rpq 0
xrup1 rm1 xuq.gpu_p rpq vdd sg13_hv_pmos w=1.2u l=0.40u ng=1
xrdn1 rm1 xuq.gpd_p 0 0 sg13_hv_nmos w=0.8u l=0.8u ng=1
vshoot_nq vdd rnq 0
xrup2 rm2 xuq.gpu_n rnq vdd sg13_hv_pmos w=1.2u l=0.40u ng=1
xrdn2 rm2 xuq.gpd_n 0 0 sg13_hv_nmos w=0.8u l=0.8u ng=1

* threshold probes at 0.1 V, 0.1 uA times W over L
vgate gate 0 0
egate gate_p 0 gate 0 -1
vtpu dtpu 0 -0.1
xtpu dtpu gate_p 0 0 sg13_hv_pmos w=10u l=0.40u ng=1
vtpd dtpd 0 0.1
xtpd dtpd gate 0 0 sg13_hv_nmos w=10u l=0.8u ng=1
vtcl dtcl 0 -0.1
xtcl dtcl gate_p 0 0 sg13_hv_pmos w=10u l=0.45u ng=1

.control
set num_threads=1
option method=gear

* find the thresholds
dc vgate 0 2 1m
meas dc vt_pu find v(gate) when i(vtpu)=2.5e-6
meas dc vt_pd find v(gate) when i(vtpd)=-1.25e-6
meas dc vt_cl find v(gate) when i(vtcl)=2.2222e-6
let vdd = const.supply
echo "vdd = $&vdd" > thresholds.txt
echo "vt_pu = $&vt_pu" >> thresholds.txt
echo "vt_pd = $&vt_pd" >> thresholds.txt
echo "vt_cl = $&vt_cl" >> thresholds.txt

* run the burst
set wr_vecnames
set wr_singlescale
tran 10p 175n 0 0.2n
wrdata switching.txt v(a) v(b) v(clamp) v(outpq) v(outnq)
+ v(xuq.gpu_p) v(xuq.gpd_p) v(xuq.gpu_n) v(xuq.gpd_n) v(xuq.gcl) i(vshoot_pq) i(vshoot_nq)
.endc
.end
