* Re-timer window bench at 16 MHz
vddl vddl 0 {vddl}
vck carrier 0 pulse(0 {vddl} 0 0.2n 0.2n 31.05n 62.5n)

* A window of whole periods gives as many a and b pulses as it holds periods, at any phase
* of en. Each of the 32 phase windows holds 3 periods, so that it has a first, a middle and
* a last pulse of each phase. en stays low for 3 periods between windows, which lets the
* burst stop and keeps the clear (at least 200 ns after en falls) from firing, so that each
* window after the first starts from a re-timer stopped by its own sampling. The last
* window holds 48 periods. The source is written by benches/retimer_window.py.
ven en 0 pwl(0 0
+ 1.876500e-07 0 1.878500e-07 {vddl} 3.751500e-07 {vddl} 3.753500e-07 0
+ 5.643531e-07 0 5.645531e-07 {vddl} 7.518531e-07 {vddl} 7.520531e-07 0
+ 9.413063e-07 0 9.415063e-07 {vddl} 1.128806e-06 {vddl} 1.129006e-06 0
+ 1.318259e-06 0 1.318459e-06 {vddl} 1.505759e-06 {vddl} 1.505959e-06 0
+ 1.695212e-06 0 1.695412e-06 {vddl} 1.882713e-06 {vddl} 1.882913e-06 0
+ 2.072166e-06 0 2.072366e-06 {vddl} 2.259666e-06 {vddl} 2.259866e-06 0
+ 2.449119e-06 0 2.449319e-06 {vddl} 2.636619e-06 {vddl} 2.636819e-06 0
+ 2.826072e-06 0 2.826272e-06 {vddl} 3.013572e-06 {vddl} 3.013772e-06 0
+ 3.203025e-06 0 3.203225e-06 {vddl} 3.390525e-06 {vddl} 3.390725e-06 0
+ 3.579978e-06 0 3.580178e-06 {vddl} 3.767478e-06 {vddl} 3.767678e-06 0
+ 3.956931e-06 0 3.957131e-06 {vddl} 4.144431e-06 {vddl} 4.144631e-06 0
+ 4.333884e-06 0 4.334084e-06 {vddl} 4.521384e-06 {vddl} 4.521584e-06 0
+ 4.710837e-06 0 4.711038e-06 {vddl} 4.898338e-06 {vddl} 4.898538e-06 0
+ 5.087791e-06 0 5.087991e-06 {vddl} 5.275291e-06 {vddl} 5.275491e-06 0
+ 5.464744e-06 0 5.464944e-06 {vddl} 5.652244e-06 {vddl} 5.652444e-06 0
+ 5.841697e-06 0 5.841897e-06 {vddl} 6.029197e-06 {vddl} 6.029397e-06 0
+ 6.218600e-06 0 6.218800e-06 {vddl} 6.406100e-06 {vddl} 6.406300e-06 0
+ 6.593900e-06 0 6.594100e-06 {vddl} 6.781400e-06 {vddl} 6.781600e-06 0
+ 6.972556e-06 0 6.972756e-06 {vddl} 7.160056e-06 {vddl} 7.160256e-06 0
+ 7.349509e-06 0 7.349709e-06 {vddl} 7.537009e-06 {vddl} 7.537209e-06 0
+ 7.726463e-06 0 7.726663e-06 {vddl} 7.913962e-06 {vddl} 7.914163e-06 0
+ 8.103416e-06 0 8.103616e-06 {vddl} 8.290916e-06 {vddl} 8.291116e-06 0
+ 8.480369e-06 0 8.480569e-06 {vddl} 8.667869e-06 {vddl} 8.668069e-06 0
+ 8.857322e-06 0 8.857522e-06 {vddl} 9.044822e-06 {vddl} 9.045022e-06 0
+ 9.234275e-06 0 9.234475e-06 {vddl} 9.421775e-06 {vddl} 9.421975e-06 0
+ 9.611228e-06 0 9.611428e-06 {vddl} 9.798728e-06 {vddl} 9.798928e-06 0
+ 9.988181e-06 0 9.988381e-06 {vddl} 1.017568e-05 {vddl} 1.017588e-05 0
+ 1.036513e-05 0 1.036533e-05 {vddl} 1.055263e-05 {vddl} 1.055283e-05 0
+ 1.074209e-05 0 1.074229e-05 {vddl} 1.092959e-05 {vddl} 1.092979e-05 0
+ 1.111904e-05 0 1.111924e-05 {vddl} 1.130654e-05 {vddl} 1.130674e-05 0
+ 1.149599e-05 0 1.149619e-05 {vddl} 1.168349e-05 {vddl} 1.168369e-05 0
+ 1.187485e-05 0 1.187505e-05 {vddl} 1.206235e-05 {vddl} 1.206255e-05 0
+ 1.219688e-05 0 1.219708e-05 {vddl} 1.519688e-05 {vddl} 1.519708e-05 0)
xdut carrier en a b clamp ena_dut enb_dut vddl vss enable_retimer
vvss vss 0 0

* Each output drives the input charge of a 4x level shifter, 22 to 26 fF for a full swing
* at tt, ss_cold and ff_hot. Lumped loads cost less to simulate than the shifters.
cla a vss 26f
clb b vss 26f
clc clamp vss 26f

* With trtol=100 the extracted cell stopped at ss_cold, 7.4 us in, on a timestep too small
* at the clamp gate's inner node. trtol=30, as in the other re-timer benches, runs through.
.option rshunt=1e12 chgtol=1e-16 trtol=30
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 15.4u 0 5n
wrdata retimer_window.txt v(vddl) v(a) v(b)
.endc
.end
