v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim falling-edge flip-flop} -360 -420 0 0 0.5 0.5 {}
T {D is captured at the falling edge of CLK. Clocked keepers hold both latches, so the flop is static.} -360 -370 0 0 0.2 0.2 {}
C {ipin.sym} -340 -280 0 0 {name=p1 lab=D}
C {ipin.sym} -340 -250 0 0 {name=p2 lab=CLK}
C {opin.sym} -340 -220 0 0 {name=p3 lab=Q}
C {iopin.sym} -340 -190 0 0 {name=p4 lab=VDD}
C {iopin.sym} -340 -160 0 0 {name=p5 lab=VSS}
T {Clock inverters} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPCKN l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=CLK}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=CLK_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNCKN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=CLK}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=CLK_N}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPCKP l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=CLK_N}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l12 lab=CLK_P}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNCKP l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -50 0 0 {name=l13 lab=CLK_N}
C {lab_pin.sym} 420 -80 0 0 {name=l14 lab=CLK_P}
C {lab_pin.sym} 420 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l16 lab=VSS}
T {Master, open while CLK high} 780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -200 0 0 {name=MNTM l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate, inverter sizes} 860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l17 lab=CLK_P}
C {lab_pin.sym} 820 -230 0 0 {name=l18 lab=D}
C {lab_pin.sym} 820 -200 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 820 -170 0 0 {name=l20 lab=MASTER_IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -50 0 0 {name=MPTM l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3x wide: PMOS is 9x weaker} 860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -50 0 0 {name=l21 lab=CLK_N}
C {lab_pin.sym} 820 -80 0 0 {name=l22 lab=MASTER_IN}
C {lab_pin.sym} 820 -50 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 820 -20 0 0 {name=l24 lab=D}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPIM l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 1260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l25 lab=MASTER_IN}
C {lab_pin.sym} 1220 -230 0 0 {name=l26 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l27 lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l28 lab=MASTER_OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -50 0 0 {name=MNIM l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 1260 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -50 0 0 {name=l29 lab=MASTER_IN}
C {lab_pin.sym} 1220 -80 0 0 {name=l30 lab=MASTER_OUT}
C {lab_pin.sym} 1220 -50 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1220 -20 0 0 {name=l32 lab=VSS}
T {Master keeper} 1580 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPKM1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min W: holds against leak only} 1660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -200 0 0 {name=l33 lab=MASTER_OUT}
C {lab_pin.sym} 1620 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 -200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 -170 0 0 {name=l36 lab=MASTER_KEEP_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -50 0 0 {name=MPKM2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min W, off while open} 1660 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -50 0 0 {name=l37 lab=CLK_P}
C {lab_pin.sym} 1620 -80 0 0 {name=l38 lab=MASTER_KEEP_P}
C {lab_pin.sym} 1620 -50 0 0 {name=l39 lab=VDD}
C {lab_pin.sym} 1620 -20 0 0 {name=l40 lab=MASTER_IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 100 0 0 {name=MNKM2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min W, off while open} 1660 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 100 0 0 {name=l41 lab=CLK_N}
C {lab_pin.sym} 1620 70 0 0 {name=l42 lab=MASTER_IN}
C {lab_pin.sym} 1620 100 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 1620 130 0 0 {name=l44 lab=MASTER_KEEP_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=MNKM1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min W: holds against leak only} 1660 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 250 0 0 {name=l45 lab=MASTER_OUT}
C {lab_pin.sym} 1620 220 0 0 {name=l46 lab=MASTER_KEEP_N}
C {lab_pin.sym} 1620 250 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 1620 280 0 0 {name=l48 lab=VSS}
T {Slave, open while CLK low} 1980 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -200 0 0 {name=MNTS l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNTM} 2060 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -200 0 0 {name=l49 lab=CLK_N}
C {lab_pin.sym} 2020 -230 0 0 {name=l50 lab=MASTER_OUT}
C {lab_pin.sym} 2020 -200 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 -170 0 0 {name=l52 lab=SLAVE_IN}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -50 0 0 {name=MPTS l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPTM} 2060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -50 0 0 {name=l53 lab=CLK_P}
C {lab_pin.sym} 2020 -80 0 0 {name=l54 lab=SLAVE_IN}
C {lab_pin.sym} 2020 -50 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 -20 0 0 {name=l56 lab=MASTER_OUT}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPIS l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 2460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -200 0 0 {name=l57 lab=SLAVE_IN}
C {lab_pin.sym} 2420 -230 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2420 -200 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2420 -170 0 0 {name=l60 lab=SLAVE_OUT}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -50 0 0 {name=MNIS l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 2460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -50 0 0 {name=l61 lab=SLAVE_IN}
C {lab_pin.sym} 2420 -80 0 0 {name=l62 lab=SLAVE_OUT}
C {lab_pin.sym} 2420 -50 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2420 -20 0 0 {name=l64 lab=VSS}
T {Slave keeper} 2780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MPKS1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPKM1} 2860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 -200 0 0 {name=l65 lab=SLAVE_OUT}
C {lab_pin.sym} 2820 -230 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 2820 -200 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 2820 -170 0 0 {name=l68 lab=SLAVE_KEEP_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -50 0 0 {name=MPKS2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches MPKM2} 2860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 -50 0 0 {name=l69 lab=CLK_N}
C {lab_pin.sym} 2820 -80 0 0 {name=l70 lab=SLAVE_KEEP_P}
C {lab_pin.sym} 2820 -50 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 2820 -20 0 0 {name=l72 lab=SLAVE_IN}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 100 0 0 {name=MNKS2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNKM2} 2860 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 100 0 0 {name=l73 lab=CLK_P}
C {lab_pin.sym} 2820 70 0 0 {name=l74 lab=SLAVE_IN}
C {lab_pin.sym} 2820 100 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 2820 130 0 0 {name=l76 lab=SLAVE_KEEP_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 250 0 0 {name=MNKS1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches MNKM1} 2860 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 250 0 0 {name=l77 lab=SLAVE_OUT}
C {lab_pin.sym} 2820 220 0 0 {name=l78 lab=SLAVE_KEEP_N}
C {lab_pin.sym} 2820 250 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 2820 280 0 0 {name=l80 lab=VSS}
T {Output buffer} 3180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MPQ l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 3260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -200 0 0 {name=l81 lab=SLAVE_IN}
C {lab_pin.sym} 3220 -230 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 3220 -200 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 3220 -170 0 0 {name=l84 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -50 0 0 {name=MNQ l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 3260 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -50 0 0 {name=l85 lab=SLAVE_IN}
C {lab_pin.sym} 3220 -80 0 0 {name=l86 lab=Q}
C {lab_pin.sym} 3220 -50 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 3220 -20 0 0 {name=l88 lab=VSS}
