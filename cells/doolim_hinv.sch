v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim high-threshold inverter} -260 -260 0 0 0.5 0.5 {}
T {Trips at 45 to 61 % of VDD (fs_hot to sf_cold), and its weak pull-down falls late.} -260 -220 0 0 0.2 0.2 {}
C {ipin.sym} -240 -180 0 0 {name=p1 lab=A}
C {opin.sym} -240 -150 0 0 {name=p2 lab=Y}
C {iopin.sym} -240 -120 0 0 {name=p3 lab=VDD}
C {iopin.sym} -240 -90 0 0 {name=p4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP l=0.25u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {wide: holds Y high until A is well past mid-rail} 60 -130 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -100 0 0 {name=l1 lab=A}
C {lab_pin.sym} 20 -130 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -100 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -70 0 0 {name=l4 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 50 0 0 {name=MN l=0.18u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L=0.18: 4x the pull-down of L=0.13 at slow_cold (RSCE), so the precharge ends 57 ns sooner} 60 20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 50 0 0 {name=l5 lab=A}
C {lab_pin.sym} 20 20 0 0 {name=l6 lab=Y}
C {lab_pin.sym} 20 50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 80 0 0 {name=l8 lab=VSS}
