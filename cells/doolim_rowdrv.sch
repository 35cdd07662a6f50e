v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim row driver} -300 -420 0 0 0.5 0.5 {}
T {WWL is a NAND3 on VBOOST: it is low only in the read phase, when VBOOST sits at VDD,
so its VDD-level inputs never leave a boosted PMOS half on.
WLB sits on VBOOST too, so the final WL inverter of every unselected row
has its PMOS gate at the boosted rail and stays off during a boost.} -300 -380 0 0 0.2 0.2 {}
C {ipin.sym} -280 -280 0 0 {name=p1 lab=SEL}
C {ipin.sym} -280 -250 0 0 {name=p2 lab=ACC}
C {ipin.sym} -280 -220 0 0 {name=p3 lab=WLEN}
C {ipin.sym} -280 -190 0 0 {name=p4 lab=WRPH_N}
C {opin.sym} -280 -160 0 0 {name=p5 lab=WL}
C {opin.sym} -280 -130 0 0 {name=p6 lab=WWL}
C {iopin.sym} -280 -100 0 0 {name=p7 lab=VBOOST}
C {iopin.sym} -280 -40 0 0 {name=p9 lab=VSS}
T {WWL stage on VBOOST} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPW1 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {long L: 16 standby WWLs hang on the rail} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=SEL}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VBOOST}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VBOOST}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=WWL}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -200 0 0 {name=MPW2 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 180 -200 0 0 {name=l5 lab=ACC}
C {lab_pin.sym} 220 -230 0 0 {name=l6 lab=VBOOST}
C {lab_pin.sym} 220 -200 0 0 {name=l7 lab=VBOOST}
C {lab_pin.sym} 220 -170 0 0 {name=l8 lab=WWL}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPW3 l=0.5u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=WRPH_N}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=VBOOST}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=VBOOST}
C {lab_pin.sym} 420 -170 0 0 {name=l12 lab=WWL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNW1 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 3 pulls 20 fF of WWL in 30 ns at slow_cold} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l13 lab=SEL}
C {lab_pin.sym} 20 -80 0 0 {name=l14 lab=WWL}
C {lab_pin.sym} 20 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l16 lab=NW1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNW2 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l17 lab=ACC}
C {lab_pin.sym} 20 70 0 0 {name=l18 lab=NW1}
C {lab_pin.sym} 20 100 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 20 130 0 0 {name=l20 lab=NW2}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 250 0 0 {name=MNW3 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -20 250 0 0 {name=l21 lab=WRPH_N}
C {lab_pin.sym} 20 220 0 0 {name=l22 lab=NW2}
C {lab_pin.sym} 20 250 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 20 280 0 0 {name=l24 lab=VSS}
T {WL gate on VBOOST} 700 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPL1 l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -200 0 0 {name=l25 lab=SEL}
C {lab_pin.sym} 720 -230 0 0 {name=l26 lab=VBOOST}
C {lab_pin.sym} 720 -200 0 0 {name=l27 lab=VBOOST}
C {lab_pin.sym} 720 -170 0 0 {name=l28 lab=WLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPL2 l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l29 lab=WLEN}
C {lab_pin.sym} 920 -230 0 0 {name=l30 lab=VBOOST}
C {lab_pin.sym} 920 -200 0 0 {name=l31 lab=VBOOST}
C {lab_pin.sym} 920 -170 0 0 {name=l32 lab=WLB}
T {min L: the 15 idle rows leak from VBOOST through this stack} 760 -80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 -50 0 0 {name=MNL1 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 -50 0 0 {name=l33 lab=SEL}
C {lab_pin.sym} 720 -80 0 0 {name=l34 lab=WLB}
C {lab_pin.sym} 720 -50 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 720 -20 0 0 {name=l36 lab=NL1}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=MNL2 l=0.13u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l37 lab=WLEN}
C {lab_pin.sym} 720 70 0 0 {name=l38 lab=NL1}
C {lab_pin.sym} 720 100 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 720 130 0 0 {name=l40 lab=VSS}
T {WL stage on VBOOST} 1100 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPL3 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=0.5: a third of the leak of 0.13 at fast_hot} 1160 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -200 0 0 {name=l41 lab=WLB}
C {lab_pin.sym} 1120 -230 0 0 {name=l42 lab=VBOOST}
C {lab_pin.sym} 1120 -200 0 0 {name=l43 lab=VBOOST}
C {lab_pin.sym} 1120 -170 0 0 {name=l44 lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 -50 0 0 {name=MNL3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: holds 15 idle WLs low with the least leak} 1160 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1080 -50 0 0 {name=l45 lab=WLB}
C {lab_pin.sym} 1120 -80 0 0 {name=l46 lab=WL}
C {lab_pin.sym} 1120 -50 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1120 -20 0 0 {name=l48 lab=VSS}
