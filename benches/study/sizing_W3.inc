* Candidate W3, W1 re-sliced to 4 slices of 120 um fingers, ballast widened to 54 um for its head contacts
.param slices=4
.param up_w=120u up_l=0.40u
.param down_w=66u down_l=0.8u
.param ballast_w=54u ballast_l=13.06u
.param clamp_w=180u clamp_ng=4 clamp_l=0.45u
