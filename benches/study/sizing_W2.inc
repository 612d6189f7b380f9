* Candidate W2, 8 slices, 40 um pull-down fingers
.param slices=8
.param up_w=60u up_l=0.40u
.param down_w=40u down_l=0.8u
.param ballast_w=21u ballast_l=10.1u
.param clamp_w=180u clamp_ng=4 clamp_l=0.45u
