* Budget probe: operating points of the group of eight as a code sweep would solve them

.include corner.inc
.include coil.sp
.include cells.spice

* phase a held, the group's select swept over 34 points
va a 0 {vdd}
vb b 0 0
vclamp clamp 0 0
vsel sel 0 0
vdd vdd 0 {vdd}
xg8 a b clamp sel pu_p pd_p_b pu_n pd_n_b cl vdd 0 group_driver_8
xu0 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xu1 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xu2 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xu3 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xu4 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xu5 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xu6 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xu7 outp outn pu_p pd_p_b pu_n pd_n_b cl vdd 0 segment_unit_full
xc1 outp mid coil
xc2 mid outn coil

.options klu rshunt=1e12
.control
set num_threads=1
dc vsel 0 3.3 0.1
let vd = v(outp) - v(outn)
let points = length(vd)
meas dc full find vd at=3.3
print points
.endc
.end
