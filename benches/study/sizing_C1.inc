* Candidate C1, 10 + 20 ohm leg
.param slices=40
.param up_w=9.6u up_l=0.40u
.param down_w=3.85u down_l=0.6u
.param ballast_w=3u ballast_l=9u
.param clamp_w=180u clamp_ng=18 clamp_l=0.45u
