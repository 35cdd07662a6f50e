v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim replica read stack} -360 -420 0 0 0.5 0.5 {}
T {The read path of one bitcell at four times its width, so four of them
discharge the replica bitline with a quarter of the mismatch of sixteen cells.} -360 -370 0 0 0.2 0.2 {}
C {iopin.sym} -340 -280 0 0 {name=p1 lab=RBL}
C {ipin.sym} -340 -250 0 0 {name=p2 lab=RWL}
C {iopin.sym} -340 -220 0 0 {name=p3 lab=VDDA}
C {iopin.sym} -340 -190 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNW l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN5, 4x W: same L tracks the cell over corners} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=RWL}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=RBL}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNR l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MN7 with its gate at a stored 1, 4x W} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=VDDA}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=X}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=VSS}
