v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim line driver} -360 -420 0 0 0.5 0.5 {}
C {ipin.sym} -340 -280 0 0 {name=p1 lab=A}
C {opin.sym} -340 -250 0 0 {name=p2 lab=Y}
C {iopin.sym} -340 -220 0 0 {name=p3 lab=VDD}
C {iopin.sym} -340 -190 0 0 {name=p4 lab=VSS}
T {Global line driver} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP l=0.25u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {5x the inverter, 3x wide PMOS} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN l=0.25u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {5x the inverter for the global lines} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=VSS}
