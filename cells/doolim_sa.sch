v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim sense amplifier} -360 -420 0 0 0.5 0.5 {}
T {The latch resolves directly on BL and BLB. OUT is a NOR with SAE_N, so no gate
sits on a floating bitline in standby. OUTB, the same NOR on BL, balances the load
and shows the timing when the latch has resolved.} -360 -370 0 0 0.2 0.2 {}
C {iopin.sym} -340 -280 0 0 {name=p1 lab=BL}
C {iopin.sym} -340 -250 0 0 {name=p2 lab=BLB}
C {ipin.sym} -340 -220 0 0 {name=p3 lab=SAE}
C {ipin.sym} -340 -190 0 0 {name=p4 lab=SAE_N}
C {opin.sym} -340 -160 0 0 {name=p5 lab=OUT}
C {opin.sym} -340 -70 0 0 {name=p8 lab=OUTB}
C {iopin.sym} -340 -130 0 0 {name=p6 lab=VDD}
C {iopin.sym} -340 -100 0 0 {name=p7 lab=VSS}
T {Cross-coupled pair} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {1.0/0.5: 4.4 mV pair sigma} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=BLB}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=TAIL_P}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=BL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNA l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {1.0/0.5: 7.8 mV pair sigma} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=BLB}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=BL}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=TAIL_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPA} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=BL}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=TAIL_P}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l12 lab=BLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNB l=0.5u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNA} 460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -50 0 0 {name=l13 lab=BL}
C {lab_pin.sym} 420 -80 0 0 {name=l14 lab=BLB}
C {lab_pin.sym} 420 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l16 lab=TAIL_N}
T {Enable head and foot} 780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPH l=0.25u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=0.25: full PMOS drive at slow_cold} 860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l17 lab=SAE_N}
C {lab_pin.sym} 820 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l20 lab=TAIL_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MNF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L: least leak off a floating BL, W=2 resolves 30 mV in 0.1 us at slow_cold} 860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -50 0 0 {name=l21 lab=SAE}
C {lab_pin.sym} 820 -80 0 0 {name=l22 lab=TAIL_N}
C {lab_pin.sym} 820 -50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l24 lab=FOOT}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNF1} 860 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 100 0 0 {name=l25 lab=SAE}
C {lab_pin.sym} 820 70 0 0 {name=l26 lab=FOOT}
C {lab_pin.sym} 820 100 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l28 lab=VSS}
T {Output NOR} 1180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPO1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x min W for the series pair} 1260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l29 lab=SAE_N}
C {lab_pin.sym} 1220 -230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l32 lab=NOR_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -50 0 0 {name=MPO2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPO1} 1260 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -50 0 0 {name=l33 lab=BLB}
C {lab_pin.sym} 1220 -80 0 0 {name=l34 lab=NOR_P}
C {lab_pin.sym} 1220 -50 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1220 -20 0 0 {name=l36 lab=OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 100 0 0 {name=MNO1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min W: light load on BLB} 1260 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 100 0 0 {name=l37 lab=BLB}
C {lab_pin.sym} 1220 70 0 0 {name=l38 lab=OUT}
C {lab_pin.sym} 1220 100 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1220 130 0 0 {name=l40 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -200 0 0 {name=MNO2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L=0.25: 12x the drive of 0.13 at slow_cold} 1660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -200 0 0 {name=l41 lab=SAE_N}
C {lab_pin.sym} 1620 -230 0 0 {name=l42 lab=OUT}
C {lab_pin.sym} 1620 -200 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 -170 0 0 {name=l44 lab=VSS}
T {Complement NOR on BL} 1980 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPD1 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPO1} 2060 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -200 0 0 {name=l45 lab=SAE_N}
C {lab_pin.sym} 2020 -230 0 0 {name=l46 lab=VDD}
C {lab_pin.sym} 2020 -200 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 2020 -170 0 0 {name=l48 lab=OUTB_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -50 0 0 {name=MPD2 l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPO2} 2060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -50 0 0 {name=l49 lab=BL}
C {lab_pin.sym} 2020 -80 0 0 {name=l50 lab=OUTB_P}
C {lab_pin.sym} 2020 -50 0 0 {name=l51 lab=VDD}
C {lab_pin.sym} 2020 -20 0 0 {name=l52 lab=OUTB}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MND1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNO1} 2060 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 100 0 0 {name=l53 lab=BL}
C {lab_pin.sym} 2020 70 0 0 {name=l54 lab=OUTB}
C {lab_pin.sym} 2020 100 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2020 130 0 0 {name=l56 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -200 0 0 {name=MND2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNO2} 2460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -200 0 0 {name=l57 lab=SAE_N}
C {lab_pin.sym} 2420 -230 0 0 {name=l58 lab=OUTB}
C {lab_pin.sym} 2420 -200 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2420 -170 0 0 {name=l60 lab=VSS}
