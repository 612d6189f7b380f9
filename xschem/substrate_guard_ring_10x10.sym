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
L 4 -60 30 60 30 {}
L 4 -60 -10 -60 30 {}
L 4 60 -10 60 30 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=vss dir=inout}
T {vss} 55 4 0 1 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 35 0 0 0.2 0.2 {}
