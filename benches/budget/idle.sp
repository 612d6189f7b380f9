* Budget probe: the same circuit powered down, carrier running and en low

.include corner.inc
.include coil.sp
.include cells.spice
.include idle.inc
.include probe.inc

.options klu rshunt=1e12 method=gear
.csparam stop={stop}
.csparam step={step}
.control
set num_threads=1
tran 1n $&stop 0 $&step
let vd = v(outp) - v(outn)
meas tran quiet_max max vd
print quiet_max
.endc
.end
