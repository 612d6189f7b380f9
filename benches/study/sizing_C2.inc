* Candidate C2, 6 + 24 ohm leg
.param slices=64
.param up_w=10u up_l=0.40u
.param down_w=4u down_l=0.6u
.param ballast_w=2.5u ballast_l=14.5u
.param clamp_w=180u clamp_ng=18 clamp_l=0.45u
