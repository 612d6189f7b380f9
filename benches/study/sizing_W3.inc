* Candidate W3, W1 re-sliced to 4 slices of 120 um fingers
.param slices=4
.param up_w=120u up_l=0.40u
.param down_w=66u down_l=0.8u
.param ballast_w=42u ballast_l=10.1u
.param clamp_w=180u clamp_ng=4 clamp_l=0.45u
