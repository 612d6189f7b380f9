v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 80 60 80 {}
L 4 -60 -10 -60 80 {}
L 4 60 -10 60 80 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=out dir=inout}
T {out} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=vdd dir=inout}
T {vdd} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vss dir=inout}
T {vss} 55 44 0 1 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=gp dir=in}
T {gp} -55 4 0 0 0.2 0.2 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=gn dir=in}
T {gn} -55 24 0 0 0.2 0.2 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=gc dir=in}
T {gc} -55 44 0 0 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 85 0 0 0.2 0.2 {}
