* An unselected unit in a burst, beside a selected one on the same outputs
* Two groups of one share the outputs and the load of two units, so that the outputs swing
* as they do in the driver at half code: the selected unit pulls one output up in each
* half-cycle while the unselected unit pulls both outputs low. sel of the second group is low.

.param supply={vdd}
.csparam supply={vdd}
.param period=62.5n edge=0.3n
.param start=10n first=25n closing={first + 2*period}

* phase and clamp inputs, a 16 MHz burst of two cycles
vclamp clamp 0 pwl(0 {supply} {start} {supply} {start+edge} 0 {closing} 0 {closing+edge} {supply})
va a 0 pulse(0 {supply} {first} {edge} {edge} {period/2-edge} {period} 2)
vb b 0 pulse(0 {supply} {first+period/2} {edge} {edge} {period/2-edge} {period} 2)
vdd vdd 0 {supply}

* the selected group of one and the unselected group of one on the same outputs
xgs a b clamp vdd pu_ps pd_p_bs pu_ns pd_n_bs cls vdd 0 group_driver_1
xus outp outn pu_ps pd_p_bs pu_ns pd_n_bs cls vdd 0 segment_unit_full
xgu a b clamp 0 pu_pu pd_p_bu pu_nu pd_n_bu clu vdd 0 group_driver_1
xuu outp outn pu_pu pd_p_bu pu_nu pd_n_bu clu vdd 0 segment_unit_full
xload outp outn coil_x8

* The locked coil in series keeps its time constant at 16 times its impedance for one unit;
* eight in series are the share of two units.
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

* replicas of one slice at a hundredth of its width (the crowbar of each leg) and of the
* clamp's share of a slice in series with the slice's ballast and pull-down (the current
* while the clamp and the pull-down conduct together), gates on the unselected unit's nets
.subckt slice_replica gpu gpd vdd vss
xrup rm gpu vdd vdd sg13_hv_pmos w=2.4u l=0.40u ng=1
xrdn rm gpd vss vss sg13_hv_nmos w=1.32u l=0.8u ng=1
.ends
.subckt overlap_replica gcl gpd vdd vss
xrcl ro gcl vdd vdd sg13_hv_pmos w=0.45u l=0.45u ng=1
xrbl ro rd vss rppd w=0.54e-6 l=13.06e-6 m=1 b=0
xrpd rd gpd vss vss sg13_hv_nmos w=1.32u l=0.8u ng=1
.ends
xsp xuu.gpu_p xuu.gpd_p vdd 0 slice_replica
xsn xuu.gpu_n xuu.gpd_n vdd 0 slice_replica
xop xuu.gcl xuu.gpd_p vdd 0 overlap_replica
xon xuu.gcl xuu.gpd_n vdd 0 overlap_replica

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
save @n.xsp.xrup.nsg13_hv_pmos[ids] @n.xsp.xrdn.nsg13_hv_nmos[ids] @n.xop.xrcl.nsg13_hv_pmos[ids] @n.xop.xrpd.nsg13_hv_nmos[ids]
save @n.xsn.xrup.nsg13_hv_pmos[ids] @n.xsn.xrdn.nsg13_hv_nmos[ids] @n.xon.xrcl.nsg13_hv_pmos[ids] @n.xon.xrpd.nsg13_hv_nmos[ids]
set wr_vecnames
set wr_singlescale
tran 10p 175n 0 0.2n
let up = abs(@n.xsp.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xsp.xrdn.nsg13_hv_nmos[ids])
let shoot_p = (up + down - abs(up - down))/2
let up = abs(@n.xop.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xop.xrpd.nsg13_hv_nmos[ids])
let overlap_p = (up + down - abs(up - down))/2
let up = abs(@n.xsn.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xsn.xrdn.nsg13_hv_nmos[ids])
let shoot_n = (up + down - abs(up - down))/2
let up = abs(@n.xon.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xon.xrpd.nsg13_hv_nmos[ids])
let overlap_n = (up + down - abs(up - down))/2
wrdata switching.txt v(a) v(b) v(clamp) v(outp) v(outn)
+ v(xuu.gpu_p) v(xuu.gpd_p) v(xuu.gpu_n) v(xuu.gpd_n) v(xuu.gcl)
+ shoot_p shoot_n overlap_p overlap_n
.endc
.end
