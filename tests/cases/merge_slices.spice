* two slices of a leg, each of two pull-up fingers, extracted one device per finger
.subckt leg out gp vdd vss
X0 d0 gp vdd vdd sg13_hv_pmos ad=15.2p pd=80.38u as=27.2p ps=0.16068m w=80u l=0.4u pre_layout=0
X1 vdd gp d0 vdd sg13_hv_pmos ad=27.2p pd=0.16068m as=15.2p ps=80.38u w=80u l=0.4u pre_layout=0
X2 d1 gp vdd vdd sg13_hv_pmos ad=15.2p pd=80.38u as=27.2p ps=0.16068m w=80u l=0.4u pre_layout=0
X3 d1 gp vdd vdd sg13_hv_pmos ad=15.2p pd=80.38u as=27.2p ps=0.16068m w=80u l=0.4u pre_layout=0
X4 out d0 vss rppd l=10.1u w=28u b=0
X5 out d1 vss rppd l=10.1u w=28u b=0
X6 d1 out vss rppd l=10.1u w=28u b=0
Cw0 d0 vss 1.5e-15
Cw1 d1 vss 1.5e-15
.ends leg
