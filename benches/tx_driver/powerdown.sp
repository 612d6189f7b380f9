* Power-down current of the transmit driver: en low, carrier at 16 MHz, full code

.param period=62.5n edge=0.2n

vvss vss 0 0
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vcarrier carrier 0 pulse(0 {vddl} 0 {edge} {edge} {period/2-edge} {period})
ven en 0 0
vcode code 0 {vddl}
xtx carrier en code code code code outp outn vddl vdd vss tx_driver
xcoil outp outn coil

.control
set num_threads=1
option method=gear
option klu
tran 1n 1.5u 0 10n

* mean of both supply currents over 0.5 us after 1 us, the carrier source's charge left out
let idd = -i(vdd) - i(vddl)
let ivdd = -i(vdd)
let ivddl = -i(vddl)
meas tran idd_mean avg idd from=1u to=1.5u
meas tran vdd_mean avg ivdd from=1u to=1.5u
meas tran vddl_mean avg ivddl from=1u to=1.5u
let idd_ua = idd_mean * 1e6
let vdd_ua = vdd_mean * 1e6
let vddl_ua = vddl_mean * 1e6
print idd_ua vdd_ua vddl_ua
meas tran outp_min min v(outp) from=1u to=1.5u
meas tran outn_min min v(outn) from=1u to=1.5u
print outp_min outn_min
.endc
.end
