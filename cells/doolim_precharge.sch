v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim bitline precharge} -360 -420 0 0 0.5 0.5 {}
C {iopin.sym} -340 -280 0 0 {name=p1 lab=BL}
C {iopin.sym} -340 -250 0 0 {name=p2 lab=BLB}
C {ipin.sym} -340 -220 0 0 {name=p3 lab=PRE_N}
C {iopin.sym} -340 -190 0 0 {name=p4 lab=VDDA}
T {Bitline precharge} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MP1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=0.5: a third of the leak of 0.13 into BL} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=PRE_N}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDDA}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDDA}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=BL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MP2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP1} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=PRE_N}
C {lab_pin.sym} 420 -230 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 420 -200 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 420 -170 0 0 {name=l8 lab=BLB}
T {Bitline equalizer} 780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MP3 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MP1} 860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l9 lab=PRE_N}
C {lab_pin.sym} 820 -230 0 0 {name=l10 lab=BLB}
C {lab_pin.sym} 820 -200 0 0 {name=l11 lab=VDDA}
C {lab_pin.sym} 820 -170 0 0 {name=l12 lab=BL}
