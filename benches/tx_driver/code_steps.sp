* Code steps of the transmit driver in one transient, against the .dc code sweep
* A burst starts at code 0, the carrier stops high after three periods, and the code steps
* from 0 to 15 every 60 ns. The carrier then falls once, and the code steps again.

.include corner.inc
.include coil.sp
.include cells.spice

.param period=62.5n edge=0.2n
.param rise={0.15*period} stop={3*period} fall=1167.5n

vvss vss 0 0
vdd vdd 0 {vdd}
vddl vddl 0 {vddl}
vcarrier carrier 0 pwl(0 0 {edge} {vddl} {period/2} {vddl} {period/2+edge} 0
+ {period} 0 {period+edge} {vddl} {1.5*period} {vddl} {1.5*period+edge} 0
+ {2*period} 0 {2*period+edge} {vddl} {2.5*period} {vddl} {2.5*period+edge} 0
+ {stop} 0 {stop+edge} {vddl} {fall} {vddl} {fall+edge} 0)
ven en 0 pwl(0 0 {rise} 0 {rise+edge} {vddl})

* code staircase, 0 to 15 while the carrier is high and again after it falls
vk k 0 pwl(0n 0 267.3n 0 267.5n 1 327.3n 1 327.5n 2 387.3n 2
+ 387.5n 3 447.3n 3 447.5n 4 507.3n 4 507.5n 5 567.3n 5
+ 567.5n 6 627.3n 6 627.5n 7 687.3n 7 687.5n 8 747.3n 8
+ 747.5n 9 807.3n 9 807.5n 10 867.3n 10 867.5n 11 927.3n 11
+ 927.5n 12 987.3n 12 987.5n 13 1047.3n 13 1047.5n 14 1107.3n 14
+ 1107.5n 15 1187.3n 15 1187.5n 0 1247.3n 0 1247.5n 1 1307.3n 1
+ 1307.5n 2 1367.3n 2 1367.5n 3 1427.3n 3 1427.5n 4 1487.3n 4
+ 1487.5n 5 1547.3n 5 1547.5n 6 1607.3n 6 1607.5n 7 1667.3n 7
+ 1667.5n 8 1727.3n 8 1727.5n 9 1787.3n 9 1787.5n 10 1847.3n 10
+ 1847.5n 11 1907.3n 11 1907.5n 12 1967.3n 12 1967.5n 13 2027.3n 13
+ 2027.5n 14 2087.3n 14 2087.5n 15)
bcode0 code0 0 v = {vddl} * (floor(v(k) + 0.5) - 2 * floor((floor(v(k) + 0.5)) / 2))
bcode1 code1 0 v = {vddl} * (floor((floor(v(k) + 0.5)) / 2) - 2 * floor((floor(v(k) + 0.5)) / 4))
bcode2 code2 0 v = {vddl} * (floor((floor(v(k) + 0.5)) / 4) - 2 * floor((floor(v(k) + 0.5)) / 8))
bcode3 code3 0 v = {vddl} * (floor((floor(v(k) + 0.5)) / 8) - 2 * floor((floor(v(k) + 0.5)) / 16))

xtx carrier en code0 code1 code2 code3 outp outn vddl vdd vss tx_driver
xcoil outp outn coil

.control
set num_threads=1
option method=gear
option klu
tran 0.1n 2147.5n 0 5n

* plateau of each code 2 ns before the next step, carrier high and then low
let difference = v(outp) - v(outn)
foreach k 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let at_high = (265.5 + 60 * $k) * 1e-9
  let at_low = (1245.5 + 60 * $k) * 1e-9
  meas tran high$k find difference at=$&at_high
  meas tran low$k find difference at=$&at_low
  let amplitude = (high$k - low$k) / 2
  echo "steps_amplitude_$k = $&amplitude"
end
.endc
.end
