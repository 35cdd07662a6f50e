v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim replica write cell} -360 -420 0 0 0.5 0.5 {}
T {The bitcell with its storage nodes brought out, so the timing can see a write land.
Standby WL=0 WWL=1, read WL=1 WWL=0, write both at VBOOST.} -360 -370 0 0 0.25 0.25 {}
C {ipin.sym} -340 -280 0 0 {name=p1 lab=BL}
C {ipin.sym} -340 -250 0 0 {name=p2 lab=BLB}
C {ipin.sym} -340 -220 0 0 {name=p3 lab=WL}
C {ipin.sym} -340 -190 0 0 {name=p4 lab=WWL}
C {iopin.sym} -340 -160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -340 -130 0 0 {name=p6 lab=VSS}
C {opin.sym} -340 -100 0 0 {name=p7 lab=Q}
C {opin.sym} -340 -70 0 0 {name=p8 lab=QB}
T {QB inverter} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L: off leak 67 pA at fast_hot} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=Q}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MN1 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: lowest leak (RSCE)} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=Q}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=QB}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=QL}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 100 0 0 {name=MP3 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut-off, gate on QB, body VDDA} 60 70 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 100 0 0 {name=l9 lab=QB}
C {lab_pin.sym} 20 70 0 0 {name=l10 lab=QL}
C {lab_pin.sym} 20 100 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 20 130 0 0 {name=l12 lab=VSS}
T {Q inverter} 380 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP1} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l13 lab=QB}
C {lab_pin.sym} 420 -230 0 0 {name=l14 lab=VDDA}
C {lab_pin.sym} 420 -200 0 0 {name=l15 lab=VDDA}
C {lab_pin.sym} 420 -170 0 0 {name=l16 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MN2 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN1} 460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -50 0 0 {name=l17 lab=QB}
C {lab_pin.sym} 420 -80 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 -50 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l20 lab=QLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 100 0 0 {name=MP4 l=0.5u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {cut-off, gate on Q} 460 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 100 0 0 {name=l21 lab=Q}
C {lab_pin.sym} 420 70 0 0 {name=l22 lab=QLB}
C {lab_pin.sym} 420 100 0 0 {name=l23 lab=VDDA}
C {lab_pin.sym} 420 130 0 0 {name=l24 lab=VSS}
T {BL side access and read buffer} 780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MN5 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {WL access, min size for BL load and leak} 860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l25 lab=WL}
C {lab_pin.sym} 820 -230 0 0 {name=l26 lab=BL}
C {lab_pin.sym} 820 -200 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 -170 0 0 {name=l28 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MN3 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {WWL access, holds a 0 in standby} 860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -50 0 0 {name=l29 lab=WWL}
C {lab_pin.sym} 820 -80 0 0 {name=l30 lab=X}
C {lab_pin.sym} 820 -50 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l32 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MN7 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {read buffer, 195 pA off at fast_hot} 860 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 100 0 0 {name=l33 lab=QB}
C {lab_pin.sym} 820 70 0 0 {name=l34 lab=X}
C {lab_pin.sym} 820 100 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l36 lab=VSS}
T {BLB side access and read buffer} 1180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -200 0 0 {name=MN6 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN5} 1260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l37 lab=WL}
C {lab_pin.sym} 1220 -230 0 0 {name=l38 lab=BLB}
C {lab_pin.sym} 1220 -200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 -170 0 0 {name=l40 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MN4 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN3} 1260 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -50 0 0 {name=l41 lab=WWL}
C {lab_pin.sym} 1220 -80 0 0 {name=l42 lab=Y}
C {lab_pin.sym} 1220 -50 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=l44 lab=QB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MN8 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MN7} 1260 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 100 0 0 {name=l45 lab=Q}
C {lab_pin.sym} 1220 70 0 0 {name=l46 lab=Y}
C {lab_pin.sym} 1220 100 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1220 130 0 0 {name=l48 lab=VSS}
