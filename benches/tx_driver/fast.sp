* Enable window of the transmit driver at 300 MHz and full code into the coil
* en rises 0.15 periods after a rising carrier edge and falls 160 ns later, 48 periods.

.param period={1/300meg} edge=0.1n
.param rise={0.15*period} fall={rise + 48*period}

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
option method=trap
tran 0.01n 190n 0 0.25n
let idd = -i(vdd) - i(vddl)
set wr_vecnames
set wr_singlescale
wrdata fast.txt v(carrier) v(en) v(vddl) v(vdd) v(outp) v(outn) idd
.endc
.end
