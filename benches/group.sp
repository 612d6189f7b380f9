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

* replicas of one slice at a hundredth of its width, gates on the unit's gate nets;
* the smaller of their two channel currents, read from the model, is the crowbar
* current without the gate's displacement current
xrup1 rm1 xu1.gpu_p vdd vdd sg13_hv_pmos w=2.4u l=0.40u ng=1
xrdn1 rm1 xu1.gpd_p 0 0 sg13_hv_nmos w=1.32u l=0.8u ng=1
xrup2 rm2 xu1.gpu_n vdd vdd sg13_hv_pmos w=2.4u l=0.40u ng=1
xrdn2 rm2 xu1.gpd_n 0 0 sg13_hv_nmos w=1.32u l=0.8u ng=1
xrup3 rm3 xu80.gpu_p vdd vdd sg13_hv_pmos w=2.4u l=0.40u ng=1
xrdn3 rm3 xu80.gpd_p 0 0 sg13_hv_nmos w=1.32u l=0.8u ng=1
xrup4 rm4 xu80.gpu_n vdd vdd sg13_hv_pmos w=2.4u l=0.40u ng=1
xrdn4 rm4 xu80.gpd_n 0 0 sg13_hv_nmos w=1.32u l=0.8u ng=1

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
save all @n.xrup1.nsg13_hv_pmos[ids] @n.xrdn1.nsg13_hv_nmos[ids] @n.xrup2.nsg13_hv_pmos[ids] @n.xrdn2.nsg13_hv_nmos[ids] @n.xrup3.nsg13_hv_pmos[ids] @n.xrdn3.nsg13_hv_nmos[ids] @n.xrup4.nsg13_hv_pmos[ids] @n.xrdn4.nsg13_hv_nmos[ids]
set wr_vecnames
set wr_singlescale
tran 10p 175n 0 0.2n
* take the crowbar current of each replica pair
let up = abs(@n.xrup1.nsg13_hv_pmos[ids])
let down = abs(@n.xrdn1.nsg13_hv_nmos[ids])
let shoot_p1 = (up + down - abs(up - down))/2
let up = abs(@n.xrup2.nsg13_hv_pmos[ids])
let down = abs(@n.xrdn2.nsg13_hv_nmos[ids])
let shoot_n1 = (up + down - abs(up - down))/2
let up = abs(@n.xrup3.nsg13_hv_pmos[ids])
let down = abs(@n.xrdn3.nsg13_hv_nmos[ids])
let shoot_p8 = (up + down - abs(up - down))/2
let up = abs(@n.xrup4.nsg13_hv_pmos[ids])
let down = abs(@n.xrdn4.nsg13_hv_nmos[ids])
let shoot_n8 = (up + down - abs(up - down))/2
wrdata switching.txt v(a) v(b) v(clamp) v(outp1) v(outn1) v(outp8) v(outn8)
+ v(xu1.gpu_p) v(xu1.gpd_p) v(xu1.gpu_n) v(xu1.gpd_n) v(xu1.gcl)
+ v(xu80.gpu_p) v(xu80.gpd_p) v(xu80.gpu_n) v(xu80.gpd_n) v(xu80.gcl)
+ shoot_p1 shoot_n1 shoot_p8 shoot_n8
.endc
.end
