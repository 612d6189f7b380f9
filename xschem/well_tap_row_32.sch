v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {N-well tap row, 32 contacts on a Metal2 strap.} 0 -180 0 0 0.3 0.3 {}
N 40 -50 120 -50 {lab=vdd}
N 120 -80 120 -20 {lab=vdd}
C {iopin.sym} 40 -50 2 0 {name=p1 lab=vdd}
C {sg13g2_pr/ntap1.sym} 120 -50 0 0 {name=R1
model=ntap1
spiceprefix=X
w=10.88e-6
l=0.52e-6
}
