v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim logic NAND3} -360 -420 0 0 0.5 0.5 {}
C {ipin.sym} -340 -280 0 0 {name=p1 lab=A}
C {ipin.sym} -340 -250 0 0 {name=p2 lab=B}
C {ipin.sym} -340 -220 0 0 {name=p3 lab=C}
C {opin.sym} -340 -190 0 0 {name=p4 lab=Y}
C {iopin.sym} -340 -160 0 0 {name=p5 lab=VDD}
C {iopin.sym} -340 -130 0 0 {name=p6 lab=VSS}
T {Parallel pull-up} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3x wide: PMOS is 9x weaker at slow_cold} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPA} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=B}
C {lab_pin.sym} 420 -230 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l8 lab=Y}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPC l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPA} 860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l9 lab=C}
C {lab_pin.sym} 820 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l12 lab=Y}
T {Series pull-down} 1180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MNA l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3x wide for the stack of three} 1260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l13 lab=A}
C {lab_pin.sym} 1220 -230 0 0 {name=l14 lab=Y}
C {lab_pin.sym} 1220 -200 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 1220 -170 0 0 {name=l16 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MNB l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNA} 1260 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -50 0 0 {name=l17 lab=B}
C {lab_pin.sym} 1220 -80 0 0 {name=l18 lab=N1}
C {lab_pin.sym} 1220 -50 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=l20 lab=N2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNC l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNA} 1260 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 100 0 0 {name=l21 lab=C}
C {lab_pin.sym} 1220 70 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 1220 100 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 1220 130 0 0 {name=l24 lab=VSS}
