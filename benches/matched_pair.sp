* Matched pair input offset at equal drain currents
.param ipair=50u
vvss vss 0 0
vddl vddl 0 {vddl}

* feed each diode-connected device its own 50 uA, sources on vss
ia2 vddl ga2 {ipair}
ib2 vddl gb2 {ipair}
xp2 ga2 gb2 ga2 gb2 vss vss matched_pair_2x2
ia8 vddl ga8 {ipair}
ib8 vddl gb8 {ipair}
xp8 ga8 gb8 ga8 gb8 vss vss matched_pair_4x8

.control
set num_threads=1
op
let offset_2x2_mv = (v(ga2) - v(gb2)) * 1e3
let offset_4x8_mv = (v(ga8) - v(gb8)) * 1e3
print offset_2x2_mv offset_4x8_mv
let gate = v(ga2)
set gate_2x2 = $&gate
let gate = v(ga8)
set gate_4x8 = $&gate

* step the current 1 % for Id/gm
alterparam ipair=50.5u
reset
op
let idgm_2x2_mv = (v(ga2) - $gate_2x2) / ln(1.01) * 1e3
let idgm_4x8_mv = (v(ga8) - $gate_4x8) / ln(1.01) * 1e3
print idgm_2x2_mv idgm_4x8_mv
.endc
.end
