v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim column I/O} -360 -420 0 0 0.5 0.5 {}
T {Two columns share one data bit. A0 selects the column for the write drivers and the read mux.
The output latch is open while QLAT is high.} -360 -370 0 0 0.2 0.2 {}
C {iopin.sym} -340 -280 0 0 {name=p1 lab=BL0}
C {iopin.sym} -340 -250 0 0 {name=p2 lab=BLB0}
C {iopin.sym} -340 -220 0 0 {name=p3 lab=BL1}
C {iopin.sym} -340 -190 0 0 {name=p4 lab=BLB1}
C {ipin.sym} -340 -160 0 0 {name=p5 lab=OUT0}
C {ipin.sym} -340 -130 0 0 {name=p6 lab=OUT1}
C {ipin.sym} -340 -100 0 0 {name=p7 lab=A0}
C {ipin.sym} -340 -70 0 0 {name=p8 lab=D}
C {ipin.sym} -340 -40 0 0 {name=p9 lab=WDEN}
C {ipin.sym} -340 -10 0 0 {name=p10 lab=QLAT}
C {opin.sym} -340 20 0 0 {name=p11 lab=Q}
C {iopin.sym} -340 50 0 0 {name=p12 lab=VDD}
C {iopin.sym} -340 80 0 0 {name=p13 lab=VSS}
T {Address and data inverters} -20 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA0N l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=A0}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=A0_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -50 0 0 {name=MNA0N l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 60 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -50 0 0 {name=l5 lab=A0}
C {lab_pin.sym} 20 -80 0 0 {name=l6 lab=A0_N}
C {lab_pin.sym} 20 -50 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 -20 0 0 {name=l8 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPDN l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -200 0 0 {name=l9 lab=D}
C {lab_pin.sym} 420 -230 0 0 {name=l10 lab=VDD}
C {lab_pin.sym} 420 -200 0 0 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -170 0 0 {name=l12 lab=D_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 -50 0 0 {name=MNDN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 380 -50 0 0 {name=l13 lab=D}
C {lab_pin.sym} 420 -80 0 0 {name=l14 lab=D_N}
C {lab_pin.sym} 420 -50 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 420 -20 0 0 {name=l16 lab=VSS}
T {Column 0 write enable} 780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPWE0A l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -200 0 0 {name=l17 lab=WDEN}
C {lab_pin.sym} 820 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 820 -200 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 820 -170 0 0 {name=l20 lab=WEN0_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -50 0 0 {name=MNWE0A l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size, 2x for the stack} 860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 -50 0 0 {name=l21 lab=WDEN}
C {lab_pin.sym} 820 -80 0 0 {name=l22 lab=WEN0_N}
C {lab_pin.sym} 820 -50 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 -20 0 0 {name=l24 lab=WEN0_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNWE0B l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size, 2x for the stack} 860 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 100 0 0 {name=l25 lab=A0_N}
C {lab_pin.sym} 820 70 0 0 {name=l26 lab=WEN0_STACK}
C {lab_pin.sym} 820 100 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 820 130 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPWE0B l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 1260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l29 lab=A0_N}
C {lab_pin.sym} 1220 -230 0 0 {name=l30 lab=VDD}
C {lab_pin.sym} 1220 -200 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 1220 -170 0 0 {name=l32 lab=WEN0_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -200 0 0 {name=MPWE0 l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 1660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -200 0 0 {name=l33 lab=WEN0_N}
C {lab_pin.sym} 1620 -230 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 1620 -200 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 1620 -170 0 0 {name=l36 lab=WEN0}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 -50 0 0 {name=MNWE0 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 1660 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1580 -50 0 0 {name=l37 lab=WEN0_N}
C {lab_pin.sym} 1620 -80 0 0 {name=l38 lab=WEN0}
C {lab_pin.sym} 1620 -50 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 1620 -20 0 0 {name=l40 lab=VSS}
T {Column 1 write enable} 1980 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPWE1A l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 2060 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -200 0 0 {name=l41 lab=WDEN}
C {lab_pin.sym} 2020 -230 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 2020 -200 0 0 {name=l43 lab=VDD}
C {lab_pin.sym} 2020 -170 0 0 {name=l44 lab=WEN1_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -50 0 0 {name=MNWE1A l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 2060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 -50 0 0 {name=l45 lab=WDEN}
C {lab_pin.sym} 2020 -80 0 0 {name=l46 lab=WEN1_N}
C {lab_pin.sym} 2020 -50 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 2020 -20 0 0 {name=l48 lab=WEN1_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 100 0 0 {name=MNWE1B l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 2060 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 1980 100 0 0 {name=l49 lab=A0}
C {lab_pin.sym} 2020 70 0 0 {name=l50 lab=WEN1_STACK}
C {lab_pin.sym} 2020 100 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 2020 130 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPWE1B l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 2460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -200 0 0 {name=l53 lab=A0}
C {lab_pin.sym} 2420 -230 0 0 {name=l54 lab=VDD}
C {lab_pin.sym} 2420 -200 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 2420 -170 0 0 {name=l56 lab=WEN1_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 2800 -200 0 0 {name=MPWE1 l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 2860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 -200 0 0 {name=l57 lab=WEN1_N}
C {lab_pin.sym} 2820 -230 0 0 {name=l58 lab=VDD}
C {lab_pin.sym} 2820 -200 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 2820 -170 0 0 {name=l60 lab=WEN1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2800 -50 0 0 {name=MNWE1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 2860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 2780 -50 0 0 {name=l61 lab=WEN1_N}
C {lab_pin.sym} 2820 -80 0 0 {name=l62 lab=WEN1}
C {lab_pin.sym} 2820 -50 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2820 -20 0 0 {name=l64 lab=VSS}
T {Column 0 write drivers} 3180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -200 0 0 {name=MPBL0D l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x the inverter for the stack} 3260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -200 0 0 {name=l65 lab=D_N}
C {lab_pin.sym} 3220 -230 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 3220 -200 0 0 {name=l67 lab=VDD}
C {lab_pin.sym} 3220 -170 0 0 {name=l68 lab=BL0_UP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 -50 0 0 {name=MPBL0E l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {2x the inverter for the stack} 3260 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -50 0 0 {name=l69 lab=WEN0_N}
C {lab_pin.sym} 3220 -80 0 0 {name=l70 lab=BL0_UP}
C {lab_pin.sym} 3220 -50 0 0 {name=l71 lab=VDD}
C {lab_pin.sym} 3220 -20 0 0 {name=l72 lab=BL0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 100 0 0 {name=MNBL0E l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x the inverter for the stack} 3260 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 100 0 0 {name=l73 lab=WEN0}
C {lab_pin.sym} 3220 70 0 0 {name=l74 lab=BL0}
C {lab_pin.sym} 3220 100 0 0 {name=l75 lab=VSS}
C {lab_pin.sym} 3220 130 0 0 {name=l76 lab=BL0_DOWN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 250 0 0 {name=MNBL0D l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {2x the inverter for the stack} 3260 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 250 0 0 {name=l77 lab=D_N}
C {lab_pin.sym} 3220 220 0 0 {name=l78 lab=BL0_DOWN}
C {lab_pin.sym} 3220 250 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 3220 280 0 0 {name=l80 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -200 0 0 {name=MPBLB0D l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the BL0 stack} 3660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 -200 0 0 {name=l81 lab=D}
C {lab_pin.sym} 3620 -230 0 0 {name=l82 lab=VDD}
C {lab_pin.sym} 3620 -200 0 0 {name=l83 lab=VDD}
C {lab_pin.sym} 3620 -170 0 0 {name=l84 lab=BLB0_UP}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -50 0 0 {name=MPBLB0E l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the BL0 stack} 3660 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 -50 0 0 {name=l85 lab=WEN0_N}
C {lab_pin.sym} 3620 -80 0 0 {name=l86 lab=BLB0_UP}
C {lab_pin.sym} 3620 -50 0 0 {name=l87 lab=VDD}
C {lab_pin.sym} 3620 -20 0 0 {name=l88 lab=BLB0}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 100 0 0 {name=MNBLB0E l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the BL0 stack} 3660 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 100 0 0 {name=l89 lab=WEN0}
C {lab_pin.sym} 3620 70 0 0 {name=l90 lab=BLB0}
C {lab_pin.sym} 3620 100 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 3620 130 0 0 {name=l92 lab=BLB0_DOWN}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 250 0 0 {name=MNBLB0D l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the BL0 stack} 3660 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 3580 250 0 0 {name=l93 lab=D}
C {lab_pin.sym} 3620 220 0 0 {name=l94 lab=BLB0_DOWN}
C {lab_pin.sym} 3620 250 0 0 {name=l95 lab=VSS}
C {lab_pin.sym} 3620 280 0 0 {name=l96 lab=VSS}
T {Column 1 write drivers} 3980 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -200 0 0 {name=MPBL1D l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the BL0 stack} 4060 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 -200 0 0 {name=l97 lab=D_N}
C {lab_pin.sym} 4020 -230 0 0 {name=l98 lab=VDD}
C {lab_pin.sym} 4020 -200 0 0 {name=l99 lab=VDD}
C {lab_pin.sym} 4020 -170 0 0 {name=l100 lab=BL1_UP}
C {sg13g2_pr/sg13_lv_pmos.sym} 4000 -50 0 0 {name=MPBL1E l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the BL0 stack} 4060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 -50 0 0 {name=l101 lab=WEN1_N}
C {lab_pin.sym} 4020 -80 0 0 {name=l102 lab=BL1_UP}
C {lab_pin.sym} 4020 -50 0 0 {name=l103 lab=VDD}
C {lab_pin.sym} 4020 -20 0 0 {name=l104 lab=BL1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 100 0 0 {name=MNBL1E l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the BL0 stack} 4060 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 100 0 0 {name=l105 lab=WEN1}
C {lab_pin.sym} 4020 70 0 0 {name=l106 lab=BL1}
C {lab_pin.sym} 4020 100 0 0 {name=l107 lab=VSS}
C {lab_pin.sym} 4020 130 0 0 {name=l108 lab=BL1_DOWN}
C {sg13g2_pr/sg13_lv_nmos.sym} 4000 250 0 0 {name=MNBL1D l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the BL0 stack} 4060 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 3980 250 0 0 {name=l109 lab=D_N}
C {lab_pin.sym} 4020 220 0 0 {name=l110 lab=BL1_DOWN}
C {lab_pin.sym} 4020 250 0 0 {name=l111 lab=VSS}
C {lab_pin.sym} 4020 280 0 0 {name=l112 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -200 0 0 {name=MPBLB1D l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the BL0 stack} 4460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 -200 0 0 {name=l113 lab=D}
C {lab_pin.sym} 4420 -230 0 0 {name=l114 lab=VDD}
C {lab_pin.sym} 4420 -200 0 0 {name=l115 lab=VDD}
C {lab_pin.sym} 4420 -170 0 0 {name=l116 lab=BLB1_UP}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -50 0 0 {name=MPBLB1E l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {matches the BL0 stack} 4460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 -50 0 0 {name=l117 lab=WEN1_N}
C {lab_pin.sym} 4420 -80 0 0 {name=l118 lab=BLB1_UP}
C {lab_pin.sym} 4420 -50 0 0 {name=l119 lab=VDD}
C {lab_pin.sym} 4420 -20 0 0 {name=l120 lab=BLB1}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 100 0 0 {name=MNBLB1E l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the BL0 stack} 4460 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 100 0 0 {name=l121 lab=WEN1}
C {lab_pin.sym} 4420 70 0 0 {name=l122 lab=BLB1}
C {lab_pin.sym} 4420 100 0 0 {name=l123 lab=VSS}
C {lab_pin.sym} 4420 130 0 0 {name=l124 lab=BLB1_DOWN}
C {sg13g2_pr/sg13_lv_nmos.sym} 4400 250 0 0 {name=MNBLB1D l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {matches the BL0 stack} 4460 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 4380 250 0 0 {name=l125 lab=D}
C {lab_pin.sym} 4420 220 0 0 {name=l126 lab=BLB1_DOWN}
C {lab_pin.sym} 4420 250 0 0 {name=l127 lab=VSS}
C {lab_pin.sym} 4420 280 0 0 {name=l128 lab=VSS}
T {Column mux} 4780 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 -200 0 0 {name=MPSEL0A l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 4860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 -200 0 0 {name=l129 lab=OUT0}
C {lab_pin.sym} 4820 -230 0 0 {name=l130 lab=VDD}
C {lab_pin.sym} 4820 -200 0 0 {name=l131 lab=VDD}
C {lab_pin.sym} 4820 -170 0 0 {name=l132 lab=SEL0_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 -50 0 0 {name=MNSEL0A l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 4860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 -50 0 0 {name=l133 lab=OUT0}
C {lab_pin.sym} 4820 -80 0 0 {name=l134 lab=SEL0_N}
C {lab_pin.sym} 4820 -50 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 4820 -20 0 0 {name=l136 lab=SEL0_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 100 0 0 {name=MNSEL0B l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 4860 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 4780 100 0 0 {name=l137 lab=A0_N}
C {lab_pin.sym} 4820 70 0 0 {name=l138 lab=SEL0_STACK}
C {lab_pin.sym} 4820 100 0 0 {name=l139 lab=VSS}
C {lab_pin.sym} 4820 130 0 0 {name=l140 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -200 0 0 {name=MPSEL0B l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 5260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 -200 0 0 {name=l141 lab=A0_N}
C {lab_pin.sym} 5220 -230 0 0 {name=l142 lab=VDD}
C {lab_pin.sym} 5220 -200 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 5220 -170 0 0 {name=l144 lab=SEL0_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 5600 -200 0 0 {name=MPSEL1A l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 5660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 -200 0 0 {name=l145 lab=OUT1}
C {lab_pin.sym} 5620 -230 0 0 {name=l146 lab=VDD}
C {lab_pin.sym} 5620 -200 0 0 {name=l147 lab=VDD}
C {lab_pin.sym} 5620 -170 0 0 {name=l148 lab=SEL1_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 -50 0 0 {name=MNSEL1A l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 5660 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 -50 0 0 {name=l149 lab=OUT1}
C {lab_pin.sym} 5620 -80 0 0 {name=l150 lab=SEL1_N}
C {lab_pin.sym} 5620 -50 0 0 {name=l151 lab=VSS}
C {lab_pin.sym} 5620 -20 0 0 {name=l152 lab=SEL1_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 5600 100 0 0 {name=MNSEL1B l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 5660 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 5580 100 0 0 {name=l153 lab=A0}
C {lab_pin.sym} 5620 70 0 0 {name=l154 lab=SEL1_STACK}
C {lab_pin.sym} 5620 100 0 0 {name=l155 lab=VSS}
C {lab_pin.sym} 5620 130 0 0 {name=l156 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 -200 0 0 {name=MPSEL1B l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 6060 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 5980 -200 0 0 {name=l157 lab=A0}
C {lab_pin.sym} 6020 -230 0 0 {name=l158 lab=VDD}
C {lab_pin.sym} 6020 -200 0 0 {name=l159 lab=VDD}
C {lab_pin.sym} 6020 -170 0 0 {name=l160 lab=SEL1_N}
C {sg13g2_pr/sg13_lv_pmos.sym} 6400 -200 0 0 {name=MPMUXA l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 6460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 6380 -200 0 0 {name=l161 lab=SEL0_N}
C {lab_pin.sym} 6420 -230 0 0 {name=l162 lab=VDD}
C {lab_pin.sym} 6420 -200 0 0 {name=l163 lab=VDD}
C {lab_pin.sym} 6420 -170 0 0 {name=l164 lab=MUX}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 -50 0 0 {name=MNMUXA l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 6460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 6380 -50 0 0 {name=l165 lab=SEL0_N}
C {lab_pin.sym} 6420 -80 0 0 {name=l166 lab=MUX}
C {lab_pin.sym} 6420 -50 0 0 {name=l167 lab=VSS}
C {lab_pin.sym} 6420 -20 0 0 {name=l168 lab=MUX_STACK}
C {sg13g2_pr/sg13_lv_nmos.sym} 6400 100 0 0 {name=MNMUXB l=0.25u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {NAND2 size} 6460 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 6380 100 0 0 {name=l169 lab=SEL1_N}
C {lab_pin.sym} 6420 70 0 0 {name=l170 lab=MUX_STACK}
C {lab_pin.sym} 6420 100 0 0 {name=l171 lab=VSS}
C {lab_pin.sym} 6420 130 0 0 {name=l172 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 6800 -200 0 0 {name=MPMUXB l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {NAND2 size} 6860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 6780 -200 0 0 {name=l173 lab=SEL1_N}
C {lab_pin.sym} 6820 -230 0 0 {name=l174 lab=VDD}
C {lab_pin.sym} 6820 -200 0 0 {name=l175 lab=VDD}
C {lab_pin.sym} 6820 -170 0 0 {name=l176 lab=MUX}
T {Output latch} 7180 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 7200 -200 0 0 {name=MPQLN l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 7260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 7180 -200 0 0 {name=l177 lab=QLAT}
C {lab_pin.sym} 7220 -230 0 0 {name=l178 lab=VDD}
C {lab_pin.sym} 7220 -200 0 0 {name=l179 lab=VDD}
C {lab_pin.sym} 7220 -170 0 0 {name=l180 lab=QLAT_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 7200 -50 0 0 {name=MNQLN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 7260 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 7180 -50 0 0 {name=l181 lab=QLAT}
C {lab_pin.sym} 7220 -80 0 0 {name=l182 lab=QLAT_N}
C {lab_pin.sym} 7220 -50 0 0 {name=l183 lab=VSS}
C {lab_pin.sym} 7220 -20 0 0 {name=l184 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 7600 -200 0 0 {name=MNLT l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {pass gate, inverter sizes} 7660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 7580 -200 0 0 {name=l185 lab=QLAT}
C {lab_pin.sym} 7620 -230 0 0 {name=l186 lab=MUX}
C {lab_pin.sym} 7620 -200 0 0 {name=l187 lab=VSS}
C {lab_pin.sym} 7620 -170 0 0 {name=l188 lab=LATCH}
C {sg13g2_pr/sg13_lv_pmos.sym} 7600 -50 0 0 {name=MPLT l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3x wide: PMOS is 9x weaker} 7660 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 7580 -50 0 0 {name=l189 lab=QLAT_N}
C {lab_pin.sym} 7620 -80 0 0 {name=l190 lab=LATCH}
C {lab_pin.sym} 7620 -50 0 0 {name=l191 lab=VDD}
C {lab_pin.sym} 7620 -20 0 0 {name=l192 lab=MUX}
C {sg13g2_pr/sg13_lv_pmos.sym} 8000 -200 0 0 {name=MPLN l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {inverter size} 8060 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 7980 -200 0 0 {name=l193 lab=LATCH}
C {lab_pin.sym} 8020 -230 0 0 {name=l194 lab=VDD}
C {lab_pin.sym} 8020 -200 0 0 {name=l195 lab=VDD}
C {lab_pin.sym} 8020 -170 0 0 {name=l196 lab=LATCH_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 8000 -50 0 0 {name=MNLN l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {inverter size} 8060 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 7980 -50 0 0 {name=l197 lab=LATCH}
C {lab_pin.sym} 8020 -80 0 0 {name=l198 lab=LATCH_N}
C {lab_pin.sym} 8020 -50 0 0 {name=l199 lab=VSS}
C {lab_pin.sym} 8020 -20 0 0 {name=l200 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -200 0 0 {name=MPK1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min W: holds against leak only} 8460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 8380 -200 0 0 {name=l201 lab=LATCH_N}
C {lab_pin.sym} 8420 -230 0 0 {name=l202 lab=VDD}
C {lab_pin.sym} 8420 -200 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 8420 -170 0 0 {name=l204 lab=KEEP_P}
C {sg13g2_pr/sg13_lv_pmos.sym} 8400 -50 0 0 {name=MPK2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {min W, off while open} 8460 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 8380 -50 0 0 {name=l205 lab=QLAT}
C {lab_pin.sym} 8420 -80 0 0 {name=l206 lab=KEEP_P}
C {lab_pin.sym} 8420 -50 0 0 {name=l207 lab=VDD}
C {lab_pin.sym} 8420 -20 0 0 {name=l208 lab=LATCH}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 100 0 0 {name=MNK2 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min W, off while open} 8460 70 0 0 0.2 0.2 {}
C {lab_pin.sym} 8380 100 0 0 {name=l209 lab=QLAT_N}
C {lab_pin.sym} 8420 70 0 0 {name=l210 lab=LATCH}
C {lab_pin.sym} 8420 100 0 0 {name=l211 lab=VSS}
C {lab_pin.sym} 8420 130 0 0 {name=l212 lab=KEEP_N}
C {sg13g2_pr/sg13_lv_nmos.sym} 8400 250 0 0 {name=MNK1 l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min W: holds against leak only} 8460 220 0 0 0.2 0.2 {}
C {lab_pin.sym} 8380 250 0 0 {name=l213 lab=LATCH_N}
C {lab_pin.sym} 8420 220 0 0 {name=l214 lab=KEEP_N}
C {lab_pin.sym} 8420 250 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 8420 280 0 0 {name=l216 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 8800 -200 0 0 {name=MPQ l=0.25u w=1.35u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {3x: drives the Q pin} 8860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 8780 -200 0 0 {name=l217 lab=LATCH_N}
C {lab_pin.sym} 8820 -230 0 0 {name=l218 lab=VDD}
C {lab_pin.sym} 8820 -200 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 8820 -170 0 0 {name=l220 lab=Q}
C {sg13g2_pr/sg13_lv_nmos.sym} 8800 -50 0 0 {name=MNQ l=0.25u w=0.45u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {3x: drives the Q pin} 8860 -80 0 0 0.2 0.2 {}
C {lab_pin.sym} 8780 -50 0 0 {name=l221 lab=LATCH_N}
C {lab_pin.sym} 8820 -80 0 0 {name=l222 lab=Q}
C {lab_pin.sym} 8820 -50 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 8820 -20 0 0 {name=l224 lab=VSS}
