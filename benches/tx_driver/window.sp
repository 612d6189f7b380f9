* Enable window of the transmit driver: 3 us at 16 MHz and full code into the coil
* en rises 0.15 periods after a rising carrier edge and falls 3 us later, so the window
* holds 48 whole periods and the burst closes at 3062.5 ns.

.param period=62.5n edge=0.2n
.param rise={0.15*period} fall={rise + 3u}

vvss vss 0 0
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vcarrier carrier 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
ven en 0 pwl(0 0 {rise} 0 {rise+edge} {vddl} {fall} {vddl} {fall+edge} 0)
vcode code 0 {vddl}
xtx carrier en code code code code outp outn vddl vdd vss tx_driver
xcoil outp outn coil

.control
set num_threads=1
option klu
* The trapezoidal method at the default trtol agrees with gear at tt (make window-second).
* Gear with a 5 ns largest step stopped on a timestep of 6e-21 s at the 31st rising edge
* at ff_hot and ff_cold, and trtol 30 let the enb flip-flop take ena half a period early.
option method=trap
tran 1n 3.5u 0 5n
let idd = -i(vdd) - i(vddl)
set wr_vecnames
set wr_singlescale
wrdata window.txt v(carrier) v(en) v(vddl) v(vdd) v(outp) v(outn) idd v(xtx.a) v(xtx.b)
.endc
.end
