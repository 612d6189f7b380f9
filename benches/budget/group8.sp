* Timing probe: extracted group of eight units, 250 ns burst at 16 MHz

.include corner.inc
.include ../../../signoff/tx_driver.coil.sp
.include group_driver_8.spice
.include segment_unit_full.spice

.param supply=3.3
.param period=62.5n edge=0.3n
.param start=10n first=25n closing={first + 3*period}

* phase and clamp inputs, a burst of three cycles
vclamp clamp 0 pwl(0 {supply} {start} {supply} {start+edge} 0 {closing} 0 {closing+edge} {supply})
va a 0 pulse(0 {supply} {first} {edge} {edge} {period/2-edge} {period} 3)
vb b 0 pulse(0 {supply} {first+period/2} {edge} {edge} {period/2-edge} {period} 3)
vdd vdd 0 {supply}

* group of eight units into two coils in series
xg8 a b clamp vdd pu_p pd_p_b pu_n pd_n_b cl vdd 0 group_driver_8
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

.control
set num_threads=1
option method=gear
option klu
tran 10p 250n 0 STEP
let vd = v(outp) - v(outn)
meas tran plateau avg vd from=40n to=50n
.endc
.end
