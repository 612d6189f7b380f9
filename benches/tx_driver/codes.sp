* Code sweep of the transmit driver: plateau amplitude and supply current of every code
* One .dc sweep of the code with the carrier held high and one with it held low. en is
* high, and the re-timer's ena and enb are held at their burst values by sources, because
* no operating point keeps the burst state by itself.

vvss vss 0 0
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vcarrier carrier 0 {vddl}
ven en 0 {vddl}
vena xtx.ena 0 {vddl}
venb xtx.enb 0 {vddl}

* code bits of the swept code k
vk k 0 0
bcode0 code0 0 v = {vddl} * (floor(v(k) + 0.5) - 2 * floor((floor(v(k) + 0.5)) / 2))
bcode1 code1 0 v = {vddl} * (floor((floor(v(k) + 0.5)) / 2) - 2 * floor((floor(v(k) + 0.5)) / 4))
bcode2 code2 0 v = {vddl} * (floor((floor(v(k) + 0.5)) / 4) - 2 * floor((floor(v(k) + 0.5)) / 8))
bcode3 code3 0 v = {vddl} * (floor((floor(v(k) + 0.5)) / 8) - 2 * floor((floor(v(k) + 0.5)) / 16))

xtx carrier en code0 code1 code2 code3 outp outn vddl vdd vss tx_driver
xcoil outp outn coil

.control
set num_threads=1
option klu
* Without the shunts, gmin and source stepping both failed on the first point at ss_cold.
option rshunt=1e12
set wr_vecnames
set wr_singlescale

* carrier high: phase a
dc vk 0 15 1
let idd = -i(vdd) - i(vddl)
wrdata codes_high.txt v(outp) v(outn) v(xtx.a) v(xtx.b) v(xtx.clamp) v(vdd) idd
+ v(code0) v(code1) v(code2) v(code3)

* carrier low: phase b
alter vcarrier dc = 0
dc vk 0 15 1
let idd = -i(vdd) - i(vddl)
wrdata codes_low.txt v(outp) v(outn) v(xtx.a) v(xtx.b) v(xtx.clamp) v(vdd) idd
+ v(code0) v(code1) v(code2) v(code3)
.endc
.end
