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
B 5 77.5 7.5 82.5 12.5 {name=D dir=inout}
T {D} 55 4 0 1 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=G dir=in}
T {G} -55 4 0 0 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=S dir=inout}
T {S} 55 24 0 1 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=B dir=inout}
T {B} 55 44 0 1 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 85 0 0 0.2 0.2 {}
