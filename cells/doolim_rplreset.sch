v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim precharge replica reset} -360 -420 0 0 0.5 0.5 {}
T {While CLK is high the replica pair is left as a written column leaves its bitlines,
one at 0 V and one at VDDA, so every precharge starts from the worst case.} -360 -370 0 0 0.2 0.2 {}
C {iopin.sym} -340 -280 0 0 {name=p1 lab=RPL}
C {iopin.sym} -340 -250 0 0 {name=p2 lab=RPLB}
C {ipin.sym} -340 -220 0 0 {name=p3 lab=CLKH}
C {ipin.sym} -340 -190 0 0 {name=p4 lab=CLKB}
C {iopin.sym} -340 -160 0 0 {name=p5 lab=VDDA}
C {iopin.sym} -340 -130 0 0 {name=p6 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -200 0 0 {name=MNR l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: least leak into RPL while it precharges} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=CLKH}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=RPL}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VSS}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPH l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as the precharge PMOS} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l5 lab=CLKB}
C {lab_pin.sym} 420 -230 0 0 {name=l6 lab=VDDA}
C {lab_pin.sym} 420 -200 0 0 {name=l7 lab=VDDA}
C {lab_pin.sym} 420 -170 0 0 {name=l8 lab=RPLB}
