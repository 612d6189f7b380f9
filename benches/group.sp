* Group drivers of 1 and 8 units switching their units into the coil

.param supply={vdd}
.csparam supply={vdd}
.param period=62.5n edge=0.3n
.param start=10n first=25n closing={first + 2*period}

* phase and clamp inputs, a 16 MHz burst of two cycles
vclamp clamp 0 pwl(0 {supply} {start} {supply} {start+edge} 0 {closing} 0 {closing+edge} {supply})
va a 0 pulse(0 {supply} {first} {edge} {edge} {period/2-edge} {period} 2)
vb b 0 pulse(0 {supply} {first+period/2} {edge} {edge} {period/2-edge} {period} 2)
vdd vdd 0 {supply}

* group of one unit into its share of the load
xg1 a b clamp vdd pu_p1 pd_p_b1 pu_n1 pd_n_b1 cl1 vdd 0 group_driver_1
xu1 outp1 outn1 pu_p1 pd_p_b1 pu_n1 pd_n_b1 cl1 vdd 0 segment_unit_full
xload1 outp1 outn1 coil_x16

* group of eight units into their share of the load
xg8 a b clamp vdd pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 group_driver_8
xu80 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xu81 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xu82 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xu83 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xu84 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xu85 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xu86 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xu87 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd 0 segment_unit_full
xload8 outp8 outn8 coil_x2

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

* replicas of one slice at a hundredth of its width, gates on the unit's gate nets
vshoot_p1 vdd rp1 0
xrup1 rm1 xu1.gpu_p rp1 vdd sg13_hv_pmos w=1.6u l=0.40u ng=1
xrdn1 rm1 xu1.gpd_p 0 0 sg13_hv_nmos w=0.88u l=0.8u ng=1
vshoot_n1 vdd rn1 0
xrup2 rm2 xu1.gpu_n rn1 vdd sg13_hv_pmos w=1.6u l=0.40u ng=1
xrdn2 rm2 xu1.gpd_n 0 0 sg13_hv_nmos w=0.88u l=0.8u ng=1
vshoot_p8 vdd rp8 0
xrup3 rm3 xu80.gpu_p rp8 vdd sg13_hv_pmos w=1.6u l=0.40u ng=1
xrdn3 rm3 xu80.gpd_p 0 0 sg13_hv_nmos w=0.88u l=0.8u ng=1
vshoot_n8 vdd rn8 0
xrup4 rm4 xu80.gpu_n rn8 vdd sg13_hv_pmos w=1.6u l=0.40u ng=1
xrdn4 rm4 xu80.gpd_n 0 0 sg13_hv_nmos w=0.88u l=0.8u ng=1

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
wrdata switching.txt v(a) v(b) v(clamp) v(outp1) v(outn1) v(outp8) v(outn8)
+ v(xu1.gpu_p) v(xu1.gpd_p) v(xu1.gpu_n) v(xu1.gpd_n) v(xu1.gcl)
+ v(xu80.gpu_p) v(xu80.gpd_p) v(xu80.gpu_n) v(xu80.gpd_n) v(xu80.gcl)
+ i(vshoot_p1) i(vshoot_n1) i(vshoot_p8) i(vshoot_n8)
.endc
.end
