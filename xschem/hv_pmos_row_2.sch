v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {HV PMOS row, 2 fingers of 2 um, strapped, well tap in the cell} 0 -180 0 0 0.3 0.3 {}
N 120 -80 120 -120 {lab=S}
N 120 -20 120 20 {lab=D}
N 40 -50 80 -50 {lab=G}
N 120 -50 160 -50 {lab=B}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -50 0 0 {name=M1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {iopin.sym} 120 20 1 0 {name=p1 lab=D}
C {iopin.sym} 120 -120 3 0 {name=p2 lab=S}
C {ipin.sym} 40 -50 0 0 {name=p3 lab=G}
C {iopin.sym} 160 -50 0 0 {name=p4 lab=B}
