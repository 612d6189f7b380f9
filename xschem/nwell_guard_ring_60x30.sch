v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {Closed n+ guard ring in N-well on vdd around a 60 x 30 um hole. The taps are wires, so the cell holds its supply port only.} 0 -180 0 0 0.3 0.3 {}
N 40 -50 120 -50 {lab=vdd}
C {iopin.sym} 40 -50 2 0 {name=p1 lab=vdd}
