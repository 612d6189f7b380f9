* Short burst of the transmit driver at 16 MHz and full code into the coil
* en rises 0.15 periods after a rising carrier edge and falls 0.6 periods after the third
* rising edge that follows, so the burst holds four cycles and closes at 312.5 ns.

.param period=62.5n edge=0.2n
.param rise={0.15*period} fall={3.6*period}

vvss vss 0 0
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vcarrier carrier 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
ven en 0 pwl(0 0 {rise} 0 {rise+edge} {vddl} {fall} {vddl} {fall+edge} 0)
vcode code 0 {vddl}
xtx carrier en code code code code outp outn vddl vdd vss tx_driver
xcoil outp outn coil

* replicas of one slice at a hundredth of its width on the gate nets of the first unit of
* the group of eight; the smaller of the two channel currents of each is the crowbar
* current of a slice, and the clamp replica gives the clamp-to-pull-down current
.subckt slice_replica gpu gpd vdd vss
xrup rm gpu vdd vdd sg13_hv_pmos w=2.4u l=0.40u ng=1
xrdn rm gpd vss vss sg13_hv_nmos w=1.32u l=0.8u ng=1
.ends
.subckt overlap_replica gcl gpd vdd vss
xrcl ro gcl vdd vdd sg13_hv_pmos w=0.45u l=0.45u ng=1
xrbl ro rd vss rppd w=0.54e-6 l=13.06e-6 m=1 b=0
xrpd rd gpd vss vss sg13_hv_nmos w=1.32u l=0.8u ng=1
.ends
xsp xtx.xunit_4_0.gpu_p xtx.xunit_4_0.gpd_p vdd vss slice_replica
xsn xtx.xunit_4_0.gpu_n xtx.xunit_4_0.gpd_n vdd vss slice_replica
xop xtx.xunit_4_0.gcl xtx.xunit_4_0.gpd_p vdd vss overlap_replica
xon xtx.xunit_4_0.gcl xtx.xunit_4_0.gpd_n vdd vss overlap_replica

* threshold probes: each diode-connected device carries 0.1 uA times W over L
itpd vss dtpd 1.25u
xtpd dtpd dtpd vss vss sg13_hv_nmos w=10u l=0.8u ng=1
itpu dtpu vss 2.5u
xtpu dtpu dtpu vss vss sg13_hv_pmos w=10u l=0.40u ng=1
itcl dtcl vss 2.2222u
xtcl dtcl dtcl vss vss sg13_hv_pmos w=10u l=0.45u ng=1

.control
set num_threads=1
option method=gear
option klu

save all
save @n.xsp.xrup.nsg13_hv_pmos[ids] @n.xsp.xrdn.nsg13_hv_nmos[ids]
save @n.xsn.xrup.nsg13_hv_pmos[ids] @n.xsn.xrdn.nsg13_hv_nmos[ids]
save @n.xop.xrcl.nsg13_hv_pmos[ids] @n.xop.xrpd.nsg13_hv_nmos[ids]
save @n.xon.xrcl.nsg13_hv_pmos[ids] @n.xon.xrpd.nsg13_hv_nmos[ids]
tran 0.1n 350n 0 1n

* supply current drawn from both supplies
let idd = -i(vdd) - i(vddl)

* thresholds at the operating point, for the switching figures
let vdd0 = v(vdd)[0]
let vt_pu = -v(dtpu)[0]
let vt_pd = v(dtpd)[0]
let vt_cl = -v(dtcl)[0]
echo "vdd = $&vdd0" > thresholds.txt
echo "vt_pu = $&vt_pu" >> thresholds.txt
echo "vt_pd = $&vt_pd" >> thresholds.txt
echo "vt_cl = $&vt_cl" >> thresholds.txt

* smaller of the two channel currents of each replica
let up = abs(@n.xsp.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xsp.xrdn.nsg13_hv_nmos[ids])
let shoot_p = (up + down - abs(up - down))/2
let up = abs(@n.xsn.xrup.nsg13_hv_pmos[ids])
let down = abs(@n.xsn.xrdn.nsg13_hv_nmos[ids])
let shoot_n = (up + down - abs(up - down))/2
let up = abs(@n.xop.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xop.xrpd.nsg13_hv_nmos[ids])
let overlap_p = (up + down - abs(up - down))/2
let up = abs(@n.xon.xrcl.nsg13_hv_pmos[ids])
let down = abs(@n.xon.xrpd.nsg13_hv_nmos[ids])
let overlap_n = (up + down - abs(up - down))/2

set wr_vecnames
set wr_singlescale
wrdata burst.txt v(carrier) v(en) v(vddl) v(vdd) v(outp) v(outn) idd
+ v(xtx.a) v(xtx.b) v(xtx.clamp)
+ v(xtx.xunit_4_0.gpu_p) v(xtx.xunit_4_0.gpd_p) v(xtx.xunit_4_0.gpu_n)
+ v(xtx.xunit_4_0.gpd_n) v(xtx.xunit_4_0.gcl)
+ shoot_p shoot_n overlap_p overlap_n
.endc
.end
