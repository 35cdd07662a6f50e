v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim booster unit} -300 -380 0 0 0.5 0.5 {}
T {One weight step of the bank: a plate driver enabled by KICK and CODE, and one MIM cap.
The top plate (PLUS) is on VBOOST, the driven bottom plate is PLATE.} -300 -340 0 0 0.2 0.2 {}
C {ipin.sym} -280 -260 0 0 {name=p1 lab=KICK}
C {ipin.sym} -280 -230 0 0 {name=p2 lab=CODE}
C {iopin.sym} -280 -200 0 0 {name=p3 lab=VBOOST}
C {iopin.sym} -280 -170 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -140 0 0 {name=p5 lab=VSS}
T {Enable} 0 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -180 0 0 {name=MPA l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6x wide: plate PMOS on within 20 ns at slow_cold} 60 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -180 0 0 {name=l1 lab=KICK}
C {lab_pin.sym} 20 -210 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -180 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 0 {name=l4 lab=PLATE_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -180 0 0 {name=MPB l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPA} 260 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -180 0 0 {name=l5 lab=CODE}
C {lab_pin.sym} 220 -210 0 0 {name=l6 lab=VDD}
C {lab_pin.sym} 220 -180 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 220 -150 0 0 {name=l8 lab=PLATE_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -30 0 0 {name=MNA l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x wide for the stack} 60 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -30 0 0 {name=l9 lab=KICK}
C {lab_pin.sym} 20 -60 0 0 {name=l10 lab=PLATE_N}
C {lab_pin.sym} 20 -30 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 0 0 0 {name=l12 lab=N1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MNB l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x wide for the stack} 60 90 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 120 0 0 {name=l13 lab=CODE}
C {lab_pin.sym} 20 90 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 20 120 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 150 0 0 {name=l16 lab=VSS}
T {Plate driver} 500 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -180 0 0 {name=MPP l=0.25u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {13x wide: plate up in 50 ns at slow_cold} 560 -210 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -180 0 0 {name=l17 lab=PLATE_N}
C {lab_pin.sym} 520 -210 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 520 -180 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 520 -150 0 0 {name=l20 lab=PLATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -30 0 0 {name=MNP l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {4x wide: plate down before the switch closes} 560 -60 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -30 0 0 {name=l21 lab=PLATE_N}
C {lab_pin.sym} 520 -60 0 0 {name=l22 lab=PLATE}
C {lab_pin.sym} 520 -30 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 520 0 0 0 {name=l24 lab=VSS}
T {Bank unit} 900 -280 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 900 -150 0 0 {name=C1 model=cap_cmim w=5.4e-6 l=5.4e-6 spiceprefix=X format="@spiceprefix@name @pinlist @model w=@w l=@l"}
T {45 fF: about 36 mV a unit at 0.45 V on the rail of one row.
The format leaves out m, so every unit stays its own instance with its own mismatch.} 940 -190 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -180 0 0 {name=l25 lab=VBOOST}
C {lab_pin.sym} 900 -120 0 0 {name=l26 lab=PLATE}
