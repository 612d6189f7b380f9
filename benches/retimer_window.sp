* Re-timer window bench: 32 enable phases at 16 MHz
* Each 3 us enable window starts at its own phase of the carrier, 52 periods after the last.
* The enable source below is written by benches/retimer_window.py.
vddl vddl 0 {vddl}
vck carrier 0 pulse(0 {vddl} 0 0.2n 0.2n 31.05n 62.5n)
ven en 0 pwl(0 0
+ 1.876500e-07 0 1.878500e-07 {vddl} 3.187650e-06 {vddl} 3.187850e-06 0
+ 3.439353e-06 0 3.439553e-06 {vddl} 6.439353e-06 {vddl} 6.439553e-06 0
+ 6.691306e-06 0 6.691506e-06 {vddl} 9.691306e-06 {vddl} 9.691506e-06 0
+ 9.943259e-06 0 9.943459e-06 {vddl} 1.294326e-05 {vddl} 1.294346e-05 0
+ 1.319521e-05 0 1.319541e-05 {vddl} 1.619521e-05 {vddl} 1.619541e-05 0
+ 1.644717e-05 0 1.644737e-05 {vddl} 1.944717e-05 {vddl} 1.944737e-05 0
+ 1.969912e-05 0 1.969932e-05 {vddl} 2.269912e-05 {vddl} 2.269932e-05 0
+ 2.295107e-05 0 2.295127e-05 {vddl} 2.595107e-05 {vddl} 2.595127e-05 0
+ 2.620302e-05 0 2.620322e-05 {vddl} 2.920302e-05 {vddl} 2.920323e-05 0
+ 2.945498e-05 0 2.945518e-05 {vddl} 3.245498e-05 {vddl} 3.245518e-05 0
+ 3.270693e-05 0 3.270713e-05 {vddl} 3.570693e-05 {vddl} 3.570713e-05 0
+ 3.595888e-05 0 3.595908e-05 {vddl} 3.895888e-05 {vddl} 3.895908e-05 0
+ 3.921084e-05 0 3.921104e-05 {vddl} 4.221084e-05 {vddl} 4.221104e-05 0
+ 4.246279e-05 0 4.246299e-05 {vddl} 4.546279e-05 {vddl} 4.546299e-05 0
+ 4.571474e-05 0 4.571494e-05 {vddl} 4.871474e-05 {vddl} 4.871494e-05 0
+ 4.896670e-05 0 4.896690e-05 {vddl} 5.196670e-05 {vddl} 5.196690e-05 0
+ 5.221860e-05 0 5.221880e-05 {vddl} 5.521860e-05 {vddl} 5.521880e-05 0
+ 5.546890e-05 0 5.546910e-05 {vddl} 5.846890e-05 {vddl} 5.846910e-05 0
+ 5.872256e-05 0 5.872276e-05 {vddl} 6.172256e-05 {vddl} 6.172276e-05 0
+ 6.197451e-05 0 6.197471e-05 {vddl} 6.497451e-05 {vddl} 6.497471e-05 0
+ 6.522646e-05 0 6.522666e-05 {vddl} 6.822646e-05 {vddl} 6.822666e-05 0
+ 6.847842e-05 0 6.847862e-05 {vddl} 7.147842e-05 {vddl} 7.147862e-05 0
+ 7.173037e-05 0 7.173057e-05 {vddl} 7.473037e-05 {vddl} 7.473057e-05 0
+ 7.498232e-05 0 7.498252e-05 {vddl} 7.798232e-05 {vddl} 7.798252e-05 0
+ 7.823428e-05 0 7.823447e-05 {vddl} 8.123428e-05 {vddl} 8.123448e-05 0
+ 8.148623e-05 0 8.148643e-05 {vddl} 8.448623e-05 {vddl} 8.448643e-05 0
+ 8.473818e-05 0 8.473838e-05 {vddl} 8.773818e-05 {vddl} 8.773838e-05 0
+ 8.799013e-05 0 8.799033e-05 {vddl} 9.099013e-05 {vddl} 9.099033e-05 0
+ 9.124209e-05 0 9.124229e-05 {vddl} 9.424209e-05 {vddl} 9.424229e-05 0
+ 9.449404e-05 0 9.449424e-05 {vddl} 9.749404e-05 {vddl} 9.749424e-05 0
+ 9.774599e-05 0 9.774619e-05 {vddl} 1.007460e-04 {vddl} 1.007462e-04 0
+ 1.009999e-04 0 1.010000e-04 {vddl} 1.039999e-04 {vddl} 1.040000e-04 0)
xdut carrier en a b clamp vddl vss enable_retimer
vvss vss 0 0

* Each output drives the input charge of a 4x level shifter, 22 to 26 fF for a full swing
* at tt, ss_cold and ff_hot. Lumped loads keep 100 us of simulation affordable.
cla a vss 26f
clb b vss 26f
clc clamp vss 26f

* A looser truncation tolerance takes 28 % fewer timepoints than trtol=30, and the narrowest
* widths moved by at most 0.13 % of the period, in a scratch run of the schematic at tt.
.option rshunt=1e12 chgtol=1e-16 trtol=100
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 104.2u 0 5n
wrdata retimer_window.txt v(vddl) v(a) v(b)
.endc
.end
