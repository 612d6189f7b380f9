* Re-timer window bench: 32 enable phases at 16 MHz
* Each 3 us enable window starts at its own phase of the carrier, 50 periods after the last.
* The enable source below is written by benches/retimer_window.py.
vddl vddl 0 {vddl}
vdd vdd 0 {vdd}
vck carrier 0 pulse(0 {vddl} 0 0.2n 0.2n 31.05n 62.5n)
ven en 0 pwl(0 0
+ 1.876500e-07 0 1.878500e-07 {vddl} 3.187650e-06 {vddl} 3.187850e-06 0
+ 3.314353e-06 0 3.314553e-06 {vddl} 6.314353e-06 {vddl} 6.314553e-06 0
+ 6.441306e-06 0 6.441506e-06 {vddl} 9.441306e-06 {vddl} 9.441506e-06 0
+ 9.568259e-06 0 9.568459e-06 {vddl} 1.256826e-05 {vddl} 1.256846e-05 0
+ 1.269521e-05 0 1.269541e-05 {vddl} 1.569521e-05 {vddl} 1.569541e-05 0
+ 1.582217e-05 0 1.582237e-05 {vddl} 1.882217e-05 {vddl} 1.882237e-05 0
+ 1.894912e-05 0 1.894932e-05 {vddl} 2.194912e-05 {vddl} 2.194932e-05 0
+ 2.207607e-05 0 2.207627e-05 {vddl} 2.507607e-05 {vddl} 2.507627e-05 0
+ 2.520302e-05 0 2.520322e-05 {vddl} 2.820302e-05 {vddl} 2.820322e-05 0
+ 2.832998e-05 0 2.833018e-05 {vddl} 3.132998e-05 {vddl} 3.133018e-05 0
+ 3.145693e-05 0 3.145713e-05 {vddl} 3.445693e-05 {vddl} 3.445713e-05 0
+ 3.458388e-05 0 3.458408e-05 {vddl} 3.758388e-05 {vddl} 3.758408e-05 0
+ 3.771084e-05 0 3.771104e-05 {vddl} 4.071084e-05 {vddl} 4.071104e-05 0
+ 4.083779e-05 0 4.083799e-05 {vddl} 4.383779e-05 {vddl} 4.383799e-05 0
+ 4.396474e-05 0 4.396494e-05 {vddl} 4.696474e-05 {vddl} 4.696494e-05 0
+ 4.709170e-05 0 4.709190e-05 {vddl} 5.009170e-05 {vddl} 5.009190e-05 0
+ 5.021860e-05 0 5.021880e-05 {vddl} 5.321860e-05 {vddl} 5.321880e-05 0
+ 5.334390e-05 0 5.334410e-05 {vddl} 5.634390e-05 {vddl} 5.634410e-05 0
+ 5.647256e-05 0 5.647276e-05 {vddl} 5.947256e-05 {vddl} 5.947276e-05 0
+ 5.959951e-05 0 5.959971e-05 {vddl} 6.259951e-05 {vddl} 6.259971e-05 0
+ 6.272646e-05 0 6.272666e-05 {vddl} 6.572646e-05 {vddl} 6.572666e-05 0
+ 6.585342e-05 0 6.585362e-05 {vddl} 6.885342e-05 {vddl} 6.885362e-05 0
+ 6.898037e-05 0 6.898057e-05 {vddl} 7.198037e-05 {vddl} 7.198057e-05 0
+ 7.210732e-05 0 7.210752e-05 {vddl} 7.510732e-05 {vddl} 7.510752e-05 0
+ 7.523428e-05 0 7.523447e-05 {vddl} 7.823428e-05 {vddl} 7.823447e-05 0
+ 7.836123e-05 0 7.836143e-05 {vddl} 8.136123e-05 {vddl} 8.136143e-05 0
+ 8.148818e-05 0 8.148838e-05 {vddl} 8.448818e-05 {vddl} 8.448838e-05 0
+ 8.461513e-05 0 8.461533e-05 {vddl} 8.761513e-05 {vddl} 8.761533e-05 0
+ 8.774209e-05 0 8.774229e-05 {vddl} 9.074209e-05 {vddl} 9.074229e-05 0
+ 9.086904e-05 0 9.086924e-05 {vddl} 9.386904e-05 {vddl} 9.386924e-05 0
+ 9.399599e-05 0 9.399619e-05 {vddl} 9.699599e-05 {vddl} 9.699619e-05 0
+ 9.712485e-05 0 9.712505e-05 {vddl} 1.001249e-04 {vddl} 1.001250e-04 0)
xdut carrier en a b clamp vddl vss enable_retimer
vvss vss 0 0

* the level shifters of a, b and clamp as the load
xsa a sa vddl vdd vss level_shifter_4x
xsb b sb vddl vdd vss level_shifter_4x
xsc clamp sc vddl vdd vss level_shifter_4x_high

.option method=gear rshunt=1e12 chgtol=1e-16 abstol=1e-15
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 100.35u 0 5n
wrdata retimer_window.txt v(vddl) v(a) v(b)
.endc
.end
