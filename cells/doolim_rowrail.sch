v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim row rail switch} -300 -420 0 0 0.5 0.5 {}
T {WL moves its own row's rail VROW from VDD to VBOOST once it is up, shifted up to VBOOST
by X and Y. Idle rows keep VROW on VDD and load VBOOST with MRB, MPX and MPY alone.
X must be low before BOOST rises. A kick that finds X still high turns MPX on, which pulls X
back up and leaves the row on VDD for the whole write.} -300 -380 0 0 0.2 0.2 {}
C {ipin.sym} -280 -280 0 0 {name=p1 lab=WL}
C {iopin.sym} -280 -250 0 0 {name=p2 lab=VROW}
C {iopin.sym} -280 -220 0 0 {name=p3 lab=VBOOST}
C {iopin.sym} -280 -190 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -160 0 0 {name=p5 lab=VSS}
T {Level shift of WL} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPX l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate: the kick couples little into idle WLs} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=WL}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VBOOST}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VBOOST}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNX1 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of three at L=0.18: X down in 31 ns at slow_cold, 0.26 nA from the kicked rail in an idle row} 60 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=WL}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=X}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=NX}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 150 0 0 {name=MNX2 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 150 0 0 {name=l9 lab=WL}
C {lab_pin.sym} 20 120 0 0 {name=l10 lab=NX}
C {lab_pin.sym} 20 150 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 180 0 0 {name=l12 lab=NX2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNX3 l=0.18u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l29 lab=WL}
C {lab_pin.sym} 20 270 0 0 {name=l30 lab=NX2}
C {lab_pin.sym} 20 300 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 20 330 0 0 {name=l32 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPY l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=1: off on the kicked rail in every idle row} 660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -200 0 0 {name=l13 lab=X}
C {lab_pin.sym} 620 -230 0 0 {name=l14 lab=VBOOST}
C {lab_pin.sym} 620 -200 0 0 {name=l15 lab=VBOOST}
C {lab_pin.sym} 620 -170 0 0 {name=l16 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l17 lab=X}
C {lab_pin.sym} 620 -30 0 0 {name=l18 lab=Y}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l20 lab=VSS}
T {Rail switches} 1200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MRB l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate, so X falls fast; off in 15 idle rows through every boost} 1260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l21 lab=X}
C {lab_pin.sym} 1220 -230 0 0 {name=l22 lab=VBOOST}
C {lab_pin.sym} 1220 -200 0 0 {name=l23 lab=VBOOST}
C {lab_pin.sym} 1220 -170 0 0 {name=l24 lab=VROW}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=MRD l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the WL rise from VDD until MRB takes the rail} 1260 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 0 0 0 {name=l25 lab=Y}
C {lab_pin.sym} 1220 -30 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 0 0 0 {name=l27 lab=VROW}
C {lab_pin.sym} 1220 30 0 0 {name=l28 lab=VROW}
