* Group drivers of 1, 2, 4 and 8 units switching their units into the coil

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

* group of two units into their share of the load
xg2 a b clamp vdd pu_p2 pd_p_b2 pu_n2 pd_n_b2 cl2 vdd 0 group_driver_2
xu20 outp2 outn2 pu_p2 pd_p_b2 pu_n2 pd_n_b2 cl2 vdd 0 segment_unit_full
xu21 outp2 outn2 pu_p2 pd_p_b2 pu_n2 pd_n_b2 cl2 vdd 0 segment_unit_full
xload2 outp2 outn2 coil_x8

* group of four units into their share of the load
xg4 a b clamp vdd pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd 0 group_driver_4
xu40 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd 0 segment_unit_full
xu41 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd 0 segment_unit_full
xu42 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd 0 segment_unit_full
xu43 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd 0 segment_unit_full
xload4 outp4 outn4 coil_x4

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
.subckt coil_x8 a b
xc1 a m coil_x4
xc2 m b coil_x4
.ends
.subckt coil_x16 a b
xc1 a m coil_x8
xc2 m b coil_x8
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
.subckt slice_replica gpu gpd vdd vss
xrup rm gpu vdd vdd sg13_hv_pmos w=2.4u l=0.40u ng=1
xrdn rm gpd vss vss sg13_hv_nmos w=1.32u l=0.8u ng=1
.ends
* the clamp's share of one slice, the slice's ballast and its pull-down, at a hundredth of
* their widths, from vdd through the output to vss: the path of the current that flows
* while the clamp and the pull-down conduct together
.subckt overlap_replica gcl gpd vdd vss
xrcl ro gcl vdd vdd sg13_hv_pmos w=0.45u l=0.45u ng=1
xrbl ro rd vss rppd w=0.54e-6 l=13.06e-6 m=1 b=0
xrpd rd gpd vss vss sg13_hv_nmos w=1.32u l=0.8u ng=1
.ends
xs1p xu1.gpu_p xu1.gpd_p vdd 0 slice_replica
xs1n xu1.gpu_n xu1.gpd_n vdd 0 slice_replica
xs2p xu20.gpu_p xu20.gpd_p vdd 0 slice_replica
xs2n xu20.gpu_n xu20.gpd_n vdd 0 slice_replica
xs4p xu40.gpu_p xu40.gpd_p vdd 0 slice_replica
xs4n xu40.gpu_n xu40.gpd_n vdd 0 slice_replica
xs8p xu80.gpu_p xu80.gpd_p vdd 0 slice_replica
xs8n xu80.gpu_n xu80.gpd_n vdd 0 slice_replica
xo1p xu1.gcl xu1.gpd_p vdd 0 overlap_replica
xo1n xu1.gcl xu1.gpd_n vdd 0 overlap_replica
xo2p xu20.gcl xu20.gpd_p vdd 0 overlap_replica
xo2n xu20.gcl xu20.gpd_n vdd 0 overlap_replica
xo4p xu40.gcl xu40.gpd_p vdd 0 overlap_replica
xo4n xu40.gcl xu40.gpd_n vdd 0 overlap_replica
xo8p xu80.gcl xu80.gpd_p vdd 0 overlap_replica
xo8n xu80.gcl xu80.gpd_n vdd 0 overlap_replica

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
save all
save @n.xs1p.xrup.nsg13_hv_pmos[ids] @n.xs1p.xrdn.nsg13_hv_nmos[ids] @n.xo1p.xrcl.nsg13_hv_pmos[ids] @n.xo1p.xrpd.nsg13_hv_nmos[ids]
save @n.xs1n.xrup.nsg13_hv_pmos[ids] @n.xs1n.xrdn.nsg13_hv_nmos[ids] @n.xo1n.xrcl.nsg13_hv_pmos[ids] @n.xo1n.xrpd.nsg13_hv_nmos[ids]
save @n.xs2p.xrup.nsg13_hv_pmos[ids] @n.xs2p.xrdn.nsg13_hv_nmos[ids] @n.xo2p.xrcl.nsg13_hv_pmos[ids] @n.xo2p.xrpd.nsg13_hv_nmos[ids]
save @n.xs2n.xrup.nsg13_hv_pmos[ids] @n.xs2n.xrdn.nsg13_hv_nmos[ids] @n.xo2n.xrcl.nsg13_hv_pmos[ids] @n.xo2n.xrpd.nsg13_hv_nmos[ids]
save @n.xs4p.xrup.nsg13_hv_pmos[ids] @n.xs4p.xrdn.nsg13_hv_nmos[ids] @n.xo4p.xrcl.nsg13_hv_pmos[ids] @n.xo4p.xrpd.nsg13_hv_nmos[ids]
save @n.xs4n.xrup.nsg13_hv_pmos[ids] @n.xs4n.xrdn.nsg13_hv_nmos[ids] @n.xo4n.xrcl.nsg13_hv_pmos[ids] @n.xo4n.xrpd.nsg13_hv_nmos[ids]
save @n.xs8p.xrup.nsg13_hv_pmos[ids] @n.xs8p.xrdn.nsg13_hv_nmos[ids] @n.xo8p.xrcl.nsg13_hv_pmos[ids] @n.xo8p.xrpd.nsg13_hv_nmos[ids]
save @n.xs8n.xrup.nsg13_hv_pmos[ids] @n.xs8n.xrdn.nsg13_hv_nmos[ids] @n.xo8n.xrcl.nsg13_hv_pmos[ids] @n.xo8n.xrpd.nsg13_hv_nmos[ids]
set wr_vecnames
set wr_singlescale
tran 10p 175n 0 0.2n
* the smaller of the two channel currents of each replica
let up = abs(@n.xs1p.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs1p.xrdn.nsg13_hv_nmos[ids])
let shoot_p1 = (up + down - abs(up - down))/2
let up = abs(@n.xo1p.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo1p.xrpd.nsg13_hv_nmos[ids])
let overlap_p1 = (up + down - abs(up - down))/2
let up = abs(@n.xs1n.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs1n.xrdn.nsg13_hv_nmos[ids])
let shoot_n1 = (up + down - abs(up - down))/2
let up = abs(@n.xo1n.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo1n.xrpd.nsg13_hv_nmos[ids])
let overlap_n1 = (up + down - abs(up - down))/2
let up = abs(@n.xs2p.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs2p.xrdn.nsg13_hv_nmos[ids])
let shoot_p2 = (up + down - abs(up - down))/2
let up = abs(@n.xo2p.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo2p.xrpd.nsg13_hv_nmos[ids])
let overlap_p2 = (up + down - abs(up - down))/2
let up = abs(@n.xs2n.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs2n.xrdn.nsg13_hv_nmos[ids])
let shoot_n2 = (up + down - abs(up - down))/2
let up = abs(@n.xo2n.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo2n.xrpd.nsg13_hv_nmos[ids])
let overlap_n2 = (up + down - abs(up - down))/2
let up = abs(@n.xs4p.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs4p.xrdn.nsg13_hv_nmos[ids])
let shoot_p4 = (up + down - abs(up - down))/2
let up = abs(@n.xo4p.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo4p.xrpd.nsg13_hv_nmos[ids])
let overlap_p4 = (up + down - abs(up - down))/2
let up = abs(@n.xs4n.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs4n.xrdn.nsg13_hv_nmos[ids])
let shoot_n4 = (up + down - abs(up - down))/2
let up = abs(@n.xo4n.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo4n.xrpd.nsg13_hv_nmos[ids])
let overlap_n4 = (up + down - abs(up - down))/2
let up = abs(@n.xs8p.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs8p.xrdn.nsg13_hv_nmos[ids])
let shoot_p8 = (up + down - abs(up - down))/2
let up = abs(@n.xo8p.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo8p.xrpd.nsg13_hv_nmos[ids])
let overlap_p8 = (up + down - abs(up - down))/2
let up = abs(@n.xs8n.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xs8n.xrdn.nsg13_hv_nmos[ids])
let shoot_n8 = (up + down - abs(up - down))/2
let up = abs(@n.xo8n.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xo8n.xrpd.nsg13_hv_nmos[ids])
let overlap_n8 = (up + down - abs(up - down))/2
wrdata switching.txt v(a) v(b) v(clamp)
+ v(outp1) v(outn1) v(outp2) v(outn2) v(outp4) v(outn4) v(outp8) v(outn8)
+ v(xu1.gpu_p) v(xu1.gpd_p) v(xu1.gpu_n) v(xu1.gpd_n) v(xu1.gcl)
+ v(xu20.gpu_p) v(xu20.gpd_p) v(xu20.gpu_n) v(xu20.gpd_n) v(xu20.gcl)
+ v(xu40.gpu_p) v(xu40.gpd_p) v(xu40.gpu_n) v(xu40.gpd_n) v(xu40.gcl)
+ v(xu80.gpu_p) v(xu80.gpd_p) v(xu80.gpu_n) v(xu80.gpd_n) v(xu80.gcl)
+ shoot_p1 shoot_n1 shoot_p2 shoot_n2 shoot_p4 shoot_n4 shoot_p8 shoot_n8
+ overlap_p1 overlap_n1 overlap_p2 overlap_n2 overlap_p4 overlap_n4 overlap_p8 overlap_n8
.endc
.end
