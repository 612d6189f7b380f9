v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
F {}
E {}
T {Tapered inverter chain, 5 stages, taper 3, last stage 40 um, input high while idle} 0 -460 0 0 0.3 0.3 {}
T {Written by lattx/schematic.py from the sizes in lattx/cells.py; edit those and rerun make.} 0 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 -240 0 0 {name=MP0
l=1u
w=0.37u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 220 -270 0 1 {name=l1 lab=vdd}
C {lab_pin.sym} 220 -240 0 1 {name=l2 lab=vdd}
C {lab_pin.sym} 220 -210 0 1 {name=l3 lab=n1}
C {lab_pin.sym} 180 -240 0 0 {name=l4 lab=in}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 -100 0 0 {name=MN0
l=0.45u
w=0.495u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 -130 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 220 -100 0 1 {name=l6 lab=vss}
C {lab_pin.sym} 220 -70 0 1 {name=l7 lab=vss}
C {lab_pin.sym} 180 -100 0 0 {name=l8 lab=in}
C {sg13g2_pr/sg13_hv_pmos.sym} 500 -240 0 0 {name=MP1
l=0.4u
w=4.445u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 520 -270 0 1 {name=l9 lab=vdd}
C {lab_pin.sym} 520 -240 0 1 {name=l10 lab=vdd}
C {lab_pin.sym} 520 -210 0 1 {name=l11 lab=n2}
C {lab_pin.sym} 480 -240 0 0 {name=l12 lab=n1}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 -100 0 0 {name=MN1
l=0.6u
w=0.37u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 -130 0 1 {name=l13 lab=n2}
C {lab_pin.sym} 520 -100 0 1 {name=l14 lab=vss}
C {lab_pin.sym} 520 -70 0 1 {name=l15 lab=vss}
C {lab_pin.sym} 480 -100 0 0 {name=l16 lab=n1}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -240 0 0 {name=MP2
l=1u
w=3.335u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 820 -270 0 1 {name=l17 lab=vdd}
C {lab_pin.sym} 820 -240 0 1 {name=l18 lab=vdd}
C {lab_pin.sym} 820 -210 0 1 {name=l19 lab=n3}
C {lab_pin.sym} 780 -240 0 0 {name=l20 lab=n2}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 -100 0 0 {name=MN2
l=0.45u
w=4.445u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 -130 0 1 {name=l21 lab=n3}
C {lab_pin.sym} 820 -100 0 1 {name=l22 lab=vss}
C {lab_pin.sym} 820 -70 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 780 -100 0 0 {name=l24 lab=n2}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -240 0 0 {name=MP3
l=0.4u
w=40u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -270 0 1 {name=l25 lab=vdd}
C {lab_pin.sym} 1120 -240 0 1 {name=l26 lab=vdd}
C {lab_pin.sym} 1120 -210 0 1 {name=l27 lab=n4}
C {lab_pin.sym} 1080 -240 0 0 {name=l28 lab=n3}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MN3
l=0.6u
w=3.335u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -130 0 1 {name=l29 lab=n4}
C {lab_pin.sym} 1120 -100 0 1 {name=l30 lab=vss}
C {lab_pin.sym} 1120 -70 0 1 {name=l31 lab=vss}
C {lab_pin.sym} 1080 -100 0 0 {name=l32 lab=n3}
C {sg13g2_pr/sg13_hv_pmos.sym} 1400 -240 0 0 {name=MP4
l=1u
w=60u
ng=2
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -270 0 1 {name=l33 lab=vdd}
C {lab_pin.sym} 1420 -240 0 1 {name=l34 lab=vdd}
C {lab_pin.sym} 1420 -210 0 1 {name=l35 lab=out}
C {lab_pin.sym} 1380 -240 0 0 {name=l36 lab=n4}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 -100 0 0 {name=MN4
l=0.45u
w=40u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 -130 0 1 {name=l37 lab=out}
C {lab_pin.sym} 1420 -100 0 1 {name=l38 lab=vss}
C {lab_pin.sym} 1420 -70 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 1380 -100 0 0 {name=l40 lab=n4}
C {ipin.sym} 40 -360 0 0 {name=p1 lab=in}
C {opin.sym} 40 -330 0 1 {name=p2 lab=out}
C {iopin.sym} 40 -300 0 1 {name=p3 lab=vdd}
C {iopin.sym} 40 -270 0 1 {name=p4 lab=vss}
