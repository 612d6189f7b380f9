* Code sweep in both phases

.csparam slices = {slices}
.csparam supply = {vdd}

.control
set num_threads=1

* sweep phase a
alter vpha dc=1
alter vphb dc=0
alter vclamp dc=0
dc vcode 0 15 1
let vdiff = v(outp) - v(outn)
let idd = -i(vsupply)
let unit0_p = abs(i(v.xu0.xlegp.vsense))
let unit0_n = abs(i(v.xu0.xlegn.vsense))
let unit1_p = abs(i(v.xu1.xlegp.vsense))
let unit1_n = abs(i(v.xu1.xlegn.vsense))
let up_leg = v(vdd) - v(bp)
let down_leg = v(bn)

* probe the shared drain where the leg has one
if const.has_drain > 0
  let up_drop = v(vdd) - v(xu0.xlegp.d)
  let down_drop = v(xu0.xlegn.d)
end

* sweep phase b
alter vpha dc=0
alter vphb dc=1
dc vcode 0 15 1
let vdiff = v(outp) - v(outn)
let idd = -i(vsupply)
let unit0_p = abs(i(v.xu0.xlegp.vsense))
let unit0_n = abs(i(v.xu0.xlegn.vsense))
let unit1_p = abs(i(v.xu1.xlegp.vsense))
let unit1_n = abs(i(v.xu1.xlegn.vsense))

* form amplitude and steps
let amp = (dc1.vdiff - dc2.vdiff)/2
let step = amp[1,15] - amp[0,14]
let ratio = vecmin(step)/mean(step)
let full_a = dc1.vdiff[15]
let full_b = -dc2.vdiff[15]
compose full values $&full_a $&full_b
let peak = vecmin(full)
print amp

* take largest supply current
let idd_a = vecmax(dc1.idd)
let idd_b = vecmax(dc2.idd)
compose idd_peaks values $&idd_a $&idd_b
let idd_max = 1e3*vecmax(idd_peaks)

* split the full-code leg into switch and ballast
if const.has_drain > 0
  let up_share = dc1.up_drop[15]/dc1.up_leg[15]
  let down_share = dc1.down_drop[15]/dc1.down_leg[15]
  echo "up_share = $&up_share"
  echo "down_share = $&down_share"
end

* infer leg resistance from full code
let leg = 8*((const.supply - full_a)/dc1.idd[15] - 0.5)

* find ballast segment currents
let leg_peak = 0
foreach probe dc1.unit0_p dc1.unit0_n dc1.unit1_p dc1.unit1_n dc2.unit0_p dc2.unit0_n dc2.unit1_p dc2.unit1_n
  let probe_peak = vecmax($probe)
  let leg_peak = leg_peak + (probe_peak - leg_peak)*(probe_peak gt leg_peak)
end
let seg_max = 1e3*leg_peak/const.slices
let worst_code = dc1.idd ge vecmax(dc1.idd)
let seg_idd = 1e3*vecmax(worst_code*dc1.unit0_p)/const.slices

echo "peak_v = $&peak"
echo "min_step_ratio = $&ratio"
echo "idd_max_ma = $&idd_max"
echo "leg_ohm = $&leg"
echo "seg_max_ma = $&seg_max"
echo "seg_idd_code_ma = $&seg_idd"
.endc
