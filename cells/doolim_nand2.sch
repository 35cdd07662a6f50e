v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim logic NAND2} -260 -260 0 0 0.5 0.5 {}
C {ipin.sym} -240 -180 0 0 {name=p1 lab=A}
C {ipin.sym} -240 -150 0 0 {name=p2 lab=B}
C {opin.sym} -240 -120 0 0 {name=p3 lab=Y}
C {iopin.sym} -240 -90 0 0 {name=p4 lab=VDD}
C {iopin.sym} -240 -60 0 0 {name=p5 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -100 0 0 {name=MPB l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l5 lab=B}
C {lab_pin.sym} 220 -130 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -100 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -70 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MNA l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x wide for the stack} 60 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l9 lab=A}
C {lab_pin.sym} 20 20 0 0 {name=l10 lab=Y}
C {lab_pin.sym} 20 50 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l12 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNB l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l13 lab=B}
C {lab_pin.sym} 20 170 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 20 200 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 230 0 0 {name=l16 lab=VSS}
