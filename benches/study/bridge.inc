* Bridge of 16 segment units

* segment unit
.subckt unit outp outn vdd sel pha phb clamp
bgup gup 0 v = v(vdd)*(1 - v(sel)*v(pha))
bgdp gdp 0 v = v(vdd)*(1 - v(clamp))*(1 - v(sel)*v(pha))
bgun gun 0 v = v(vdd)*(1 - v(sel)*v(phb))
bgdn gdn 0 v = v(vdd)*(1 - v(clamp))*(1 - v(sel)*v(phb))
bgc gc 0 v = v(vdd)*(1 - v(clamp))
xlegp outp gup gdp gc vdd leg
xlegn outn gun gdn gc vdd leg
.ends

* supply and controls
vsupply vdd 0 {vdd}
vcode code 0 0
vpha pha 0 0
vphb phb 0 0
vclamp clamp 0 0

* code decoder, groups of 1, 1, 2, 4 and 8 units
bcode c 0 v = floor(v(code) + 0.5)
bsel0 s0 0 v = 1
bsel1 s1 0 v = v(c) - 2*floor(v(c)/2)
bsel2 s2 0 v = floor(v(c)/2) - 2*floor(v(c)/4)
bsel3 s3 0 v = floor(v(c)/4) - 2*floor(v(c)/8)
bsel4 s4 0 v = floor(v(c)/8) - 2*floor(v(c)/16)

* segment units
xu0 bp bn vdd s0 pha phb clamp unit
xu1 bp bn vdd s1 pha phb clamp unit
xu2 bp bn vdd s2 pha phb clamp unit
xu3 bp bn vdd s2 pha phb clamp unit
xu4 bp bn vdd s3 pha phb clamp unit
xu5 bp bn vdd s3 pha phb clamp unit
xu6 bp bn vdd s3 pha phb clamp unit
xu7 bp bn vdd s3 pha phb clamp unit
xu8 bp bn vdd s4 pha phb clamp unit
xu9 bp bn vdd s4 pha phb clamp unit
xu10 bp bn vdd s4 pha phb clamp unit
xu11 bp bn vdd s4 pha phb clamp unit
xu12 bp bn vdd s4 pha phb clamp unit
xu13 bp bn vdd s4 pha phb clamp unit
xu14 bp bn vdd s4 pha phb clamp unit
xu15 bp bn vdd s4 pha phb clamp unit

* wiring headroom and coil
rwirep bp outp 0.25
rwiren bn outn 0.25
.include ../../signoff/tx_driver.coil.sp
xcoil outp outn coil
