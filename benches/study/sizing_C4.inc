* Candidate C4, 8 + 16 ohm leg, long pull-down
.param slices=48
.param up_w=10u up_l=0.40u
.param down_w=5.5u down_l=0.8u
.param ballast_w=3.5u ballast_l=10.1u
.param clamp_w=180u clamp_ng=18 clamp_l=0.45u
