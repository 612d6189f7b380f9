v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {Substrate tap row, 4 contacts on a Metal2 strap.} 0 -180 0 0 0.3 0.3 {}
N 40 -50 120 -50 {lab=vss}
N 120 -80 120 -20 {lab=vss}
C {iopin.sym} 40 -50 2 0 {name=p1 lab=vss}
C {sg13g2_pr/ptap1.sym} 120 -50 0 0 {name=R1
model=ptap1
spiceprefix=X
w=1.36e-6
l=0.46e-6
}
