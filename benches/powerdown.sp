* Group drivers and units in power-down: clamp high, phases low

.param supply={vdd}

vclamp clamp 0 {supply}
va a 0 0
vb b 0 0
vsel sel 0 {supply}
vdd1 vdd1 0 {supply}
vdd2 vdd2 0 {supply}
vdd4 vdd4 0 {supply}
vdd8 vdd8 0 {supply}
vddq vddq 0 {supply}

* group of one unit
xg1 a b clamp sel pu_p1 pd_p_b1 pu_n1 pd_n_b1 cl1 vdd1 0 group_driver_1
xu1 outp1 outn1 pu_p1 pd_p_b1 pu_n1 pd_n_b1 cl1 vdd1 0 segment_unit_full
xload1 outp1 outn1 coil_x16

* group of two units
xg2 a b clamp sel pu_p2 pd_p_b2 pu_n2 pd_n_b2 cl2 vdd2 0 group_driver_2
xu20 outp2 outn2 pu_p2 pd_p_b2 pu_n2 pd_n_b2 cl2 vdd2 0 segment_unit_full
xu21 outp2 outn2 pu_p2 pd_p_b2 pu_n2 pd_n_b2 cl2 vdd2 0 segment_unit_full
xload2 outp2 outn2 coil_x8

* group of four units
xg4 a b clamp sel pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd4 0 group_driver_4
xu40 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd4 0 segment_unit_full
xu41 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd4 0 segment_unit_full
xu42 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd4 0 segment_unit_full
xu43 outp4 outn4 pu_p4 pd_p_b4 pu_n4 pd_n_b4 cl4 vdd4 0 segment_unit_full
xload4 outp4 outn4 coil_x4

* group of eight units
xg8 a b clamp sel pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 group_driver_8
xu80 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xu81 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xu82 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xu83 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xu84 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xu85 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xu86 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xu87 outp8 outn8 pu_p8 pd_p_b8 pu_n8 pd_n_b8 cl8 vdd8 0 segment_unit_full
xload8 outp8 outn8 coil_x2

* group of one driving a quarter unit
xgq a b clamp sel pu_pq pd_p_bq pu_nq pd_n_bq clq vddq 0 group_driver_1
xuq outpq outnq pu_pq pd_p_bq pu_nq pd_n_bq clq vddq 0 segment_unit_quarter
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

.control
set num_threads=1
op
let g1_leak_na = -1e9*i(vdd1)
let g2_leak_na = -1e9*i(vdd2)
let g4_leak_na = -1e9*i(vdd4)
let g8_leak_na = -1e9*i(vdd8)
let q_leak_na = -1e9*i(vddq)
echo "g1_leak_na = $&g1_leak_na"
echo "g2_leak_na = $&g2_leak_na"
echo "g4_leak_na = $&g4_leak_na"
echo "g8_leak_na = $&g8_leak_na"
echo "q_leak_na = $&q_leak_na"
.endc
.end
