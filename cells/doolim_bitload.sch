v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim bitline load} -360 -420 0 0 0.5 0.5 {}
T {The access drains that one idle bitcell hangs on each bitline.} -360 -370 0 0 0.2 0.2 {}
C {iopin.sym} -340 -280 0 0 {name=p1 lab=BL}
C {iopin.sym} -340 -250 0 0 {name=p2 lab=BLB}
C {iopin.sym} -340 -220 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNL l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN5, off} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=BL}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -200 0 0 {name=MNLB l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN6, off} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=VSS}
C {lab_pin.sym} 420 -230 0 0 {name=l6 lab=BLB}
C {lab_pin.sym} 420 -200 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 420 -170 0 0 {name=l8 lab=VSS}
