v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {Output leg, full width: 4 slices of pull-up, pull-down and rppd ballast, clamp to vdd} 0 -420 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MUP[3:0]
l=0.40u
w=240u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MDOWN[3:0]
l=0.8u
w=132u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 360 -170 0 0 {name=RBALLAST[3:0]
w=54e-6
l=13.06e-6
model=rppd
body=vss
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 520 -240 0 0 {name=MCLAMP
l=0.45u
w=180u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -240 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -210 0 1 {name=l3 lab=d[3:0]}
C {lab_pin.sym} 180 -240 0 0 {name=l4 lab=gp}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=d[3:0]}
C {lab_pin.sym} 220 -100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 -100 0 0 {name=l8 lab=gn}
C {lab_pin.sym} 360 -200 0 1 {name=l9 lab=d[3:0]}
C {lab_pin.sym} 360 -140 0 1 {name=l10 lab=out}
C {lab_pin.sym} 540 -270 0 1 {name=l11 lab=vdd}
C {lab_pin.sym} 540 -240 0 1 {name=l12 lab=vdd}
C {lab_pin.sym} 540 -210 0 1 {name=l13 lab=out}
C {lab_pin.sym} 500 -240 0 0 {name=l14 lab=gc}
C {iopin.sym} 40 -360 0 1 {name=p1 lab=out}
C {iopin.sym} 40 -330 0 1 {name=p2 lab=vdd}
C {iopin.sym} 40 -300 0 1 {name=p3 lab=vss}
C {ipin.sym} 40 -270 0 0 {name=p4 lab=gp}
C {ipin.sym} 40 -240 0 0 {name=p5 lab=gn}
C {ipin.sym} 40 -210 0 0 {name=p6 lab=gc}
