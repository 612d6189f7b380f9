v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
F {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 120 60 120 {}
L 4 -60 -10 -60 120 {}
L 4 60 -10 60 120 {}
L 7 60 10 80 10 {}
B 5 77.5 7.5 82.5 12.5 {name=outp dir=inout}
T {outp} 55 4 0 1 0.2 0.2 {}
L 7 60 30 80 30 {}
B 5 77.5 27.5 82.5 32.5 {name=outn dir=inout}
T {outn} 55 24 0 1 0.2 0.2 {}
L 7 -60 10 -80 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=pu_p dir=in}
T {pu_p} -55 4 0 0 0.2 0.2 {}
L 7 -60 30 -80 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=pd_p_b dir=in}
T {pd_p_b} -55 24 0 0 0.2 0.2 {}
L 7 -60 50 -80 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=pu_n dir=in}
T {pu_n} -55 44 0 0 0.2 0.2 {}
L 7 -60 70 -80 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=pd_n_b dir=in}
T {pd_n_b} -55 64 0 0 0.2 0.2 {}
L 7 -60 90 -80 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=cl dir=in}
T {cl} -55 84 0 0 0.2 0.2 {}
L 7 60 50 80 50 {}
B 5 77.5 47.5 82.5 52.5 {name=vdd dir=inout}
T {vdd} 55 44 0 1 0.2 0.2 {}
L 7 60 70 80 70 {}
B 5 77.5 67.5 82.5 72.5 {name=vss dir=inout}
T {vss} 55 64 0 1 0.2 0.2 {}
T {@symname} -60 -30 0 0 0.2 0.2 {}
T {@name} -60 125 0 0 0.2 0.2 {}
