* Candidate W1, C4 re-sliced to 40 um fingers
.param slices=6
.param up_w=80u up_l=0.40u
.param down_w=44u down_l=0.8u
.param ballast_w=28u ballast_l=10.1u
.param clamp_w=180u clamp_ng=4 clamp_l=0.45u
