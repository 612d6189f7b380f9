* Re-timer cases: enable on the sampling edges, 8 MHz and a stopped carrier
* Every instance drives the level shifters of a, b and clamp.
vvss vss 0 0
vddl vddl 0 {vddl}
vdd vdd 0 {vdd}

* carriers: 16 MHz, 8 MHz, and 16 MHz stopping low and stopping high after 12 periods
vck16 ck16 0 pulse(0 {vddl} 0 0.2n 0.2n 31.05n 62.5n)
vck8 ck8 0 pulse(0 {vddl} 0 0.2n 0.2n 62.3n 125n)
vckl ckl 0 pulse(0 {vddl} 0 0.2n 0.2n 31.05n 62.5n 12)
vckh ckh 0 pulse({vddl} 0 31.25n 0.2n 0.2n 31.05n 62.5n 12)

* second review case 2: en rising on a rising and on a falling carrier edge
venr enr 0 pwl(0 0 125n 0 125.2n {vddl} 787.5n {vddl} 787.7n 0)
venf enf 0 pwl(0 0 156.25n 0 156.45n {vddl} 787.5n {vddl} 787.7n 0)
* second review case 1: 8 MHz, en falling 0.3 ns after a falling carrier edge
ven8 en8 0 pwl(0 0 143.75n 0 143.95n {vddl} 687.8n {vddl} 688n 0)
* the carrier stops after 12 periods and en falls at 1 us
venx enx 0 pwl(0 0 134.375n 0 134.575n {vddl} 1u {vddl} 1.0002u 0)

xdr ck16 enr ar br cr ena_dr enb_dr vddl vss enable_retimer
xdf ck16 enf af bf cf ena_df enb_df vddl vss enable_retimer
xd8 ck8 en8 a8 b8 c8 ena_d8 enb_d8 vddl vss enable_retimer
xdl ckl enx al bl cl ena_dl enb_dl vddl vss enable_retimer
xdh ckh enx ah bh ch ena_dh enb_dh vddl vss enable_retimer

xsra ar sra vddl vdd vss level_shifter_4x
xsrb br srb vddl vdd vss level_shifter_4x
xsrc cr src vddl vdd vss level_shifter_4x_high
xsfa af sfa vddl vdd vss level_shifter_4x
xsfb bf sfb vddl vdd vss level_shifter_4x
xsfc cf sfc vddl vdd vss level_shifter_4x_high
xs8a a8 s8a vddl vdd vss level_shifter_4x
xs8b b8 s8b vddl vdd vss level_shifter_4x
xs8c c8 s8c vddl vdd vss level_shifter_4x_high
xsla al sla vddl vdd vss level_shifter_4x
xslb bl slb vddl vdd vss level_shifter_4x
xslc cl slc vddl vdd vss level_shifter_4x_high
xsha ah sha vddl vdd vss level_shifter_4x
xshb bh shb vddl vdd vss level_shifter_4x
xshc ch shc vddl vdd vss level_shifter_4x_high

.option rshunt=1e12 chgtol=1e-16 trtol=30
.control
set num_threads=1
set wr_vecnames
set wr_singlescale
tran 0.1n 2.2u 0 1n
wrdata retimer.txt v(vddl) v(ar) v(br) v(af) v(bf) v(a8) v(b8)
let half = v(vddl)[0] / 2

* stopped carrier: from en falling to clamp
meas tran stop_fall when v(enx)=$&half fall=1
meas tran low_clamp when v(cl)=$&half rise=1 from=$&stop_fall
meas tran high_clamp when v(ch)=$&half rise=1 from=$&stop_fall
let stop_low_ns = (low_clamp - stop_fall) * 1e9
let stop_high_ns = (high_clamp - stop_fall) * 1e9

print stop_low_ns stop_high_ns
.endc
.end
