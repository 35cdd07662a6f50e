v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim row driver} -300 -420 0 0 0.5 0.5 {}
T {Every PMOS that can see VBOOST has its gate on a node that follows VBOOST, or sits behind
one that does, so no gate is held at VDD under a boosted source. Only the selected row is switched
onto VBOOST: WL itself, shifted up by the X and Y inverters, moves the row rail VROW from VDD to VBOOST.
Idle rows keep VROW on VDD (WL = 0, WWL = VDD) and load the boosted rail with MRB alone.
The WWL pull-down ends on FOOT, which the decoder shares between the rows and holds at VDD in standby.} -300 -380 0 0 0.2 0.2 {}
C {ipin.sym} -280 -280 0 0 {name=p1 lab=SELA_N}
C {ipin.sym} -280 -250 0 0 {name=p2 lab=SELB_N}
C {ipin.sym} -280 -220 0 0 {name=p3 lab=ACC}
C {ipin.sym} -280 -190 0 0 {name=p4 lab=WLEN}
C {ipin.sym} -280 -160 0 0 {name=p5 lab=WRPH_N}
C {iopin.sym} -280 -130 0 0 {name=p6 lab=FOOT}
C {opin.sym} -280 -100 0 0 {name=p7 lab=WL}
C {opin.sym} -280 -70 0 0 {name=p8 lab=WWL}
C {iopin.sym} -280 -40 0 0 {name=p9 lab=VBOOST}
C {iopin.sym} -280 -10 0 0 {name=p10 lab=VDD}
C {iopin.sym} -280 20 0 0 {name=p11 lab=VSS}
T {Row select} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPN1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {series pair: SEL up in 40 ns at slow_cold, 120 pA idle} 60 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=SELA_N}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VDD}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=NS}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPN2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPN1} 660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 -200 0 0 {name=l5 lab=SELB_N}
C {lab_pin.sym} 620 -230 0 0 {name=l6 lab=NS}
C {lab_pin.sym} 620 -200 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 620 -170 0 0 {name=l8 lab=SEL}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: off only in the selected row; SEL down inside the precharge} 60 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l9 lab=SELA_N}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=SEL}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=VSS}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 0 0 0 {name=MNN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNN1} 660 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 580 0 0 0 {name=l13 lab=SELB_N}
C {lab_pin.sym} 620 -30 0 0 {name=l14 lab=SEL}
C {lab_pin.sym} 620 0 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 620 30 0 0 {name=l16 lab=VSS}
T {WL enable} 1300 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -200 0 0 {name=MPB1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {restores WLB after the access, not on a timed path} 1360 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 -200 0 0 {name=l17 lab=SEL}
C {lab_pin.sym} 1320 -230 0 0 {name=l18 lab=VDD}
C {lab_pin.sym} 1320 -200 0 0 {name=l19 lab=VDD}
C {lab_pin.sym} 1320 -170 0 0 {name=l20 lab=WLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -200 0 0 {name=MPB2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {as MPB1} 1960 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 -200 0 0 {name=l21 lab=WLEN}
C {lab_pin.sym} 1920 -230 0 0 {name=l22 lab=VDD}
C {lab_pin.sym} 1920 -200 0 0 {name=l23 lab=VDD}
C {lab_pin.sym} 1920 -170 0 0 {name=l24 lab=WLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNB1 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L=0.18: WLB down in 20 ns at slow_cold for 270 pA idle stack leak} 1360 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1280 0 0 0 {name=l25 lab=SEL}
C {lab_pin.sym} 1320 -30 0 0 {name=l26 lab=WLB}
C {lab_pin.sym} 1320 0 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1320 30 0 0 {name=l28 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 0 0 0 {name=MNB2 l=0.18u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNB1} 1960 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1880 0 0 0 {name=l29 lab=WLEN}
C {lab_pin.sym} 1920 -30 0 0 {name=l30 lab=NB}
C {lab_pin.sym} 1920 0 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 1920 30 0 0 {name=l32 lab=VSS}
T {WL stage on VROW} 2600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MPL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {WL to 90% in 55 ns at slow_cold with 32 access gates; L=0.5 leaks least for its drive} 2660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 -200 0 0 {name=l33 lab=WLB}
C {lab_pin.sym} 2620 -230 0 0 {name=l34 lab=VROW}
C {lab_pin.sym} 2620 -200 0 0 {name=l35 lab=VROW}
C {lab_pin.sym} 2620 -170 0 0 {name=l36 lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 3200 -200 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: holds idle WLs low, leaks only in the selected row} 3260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3180 -200 0 0 {name=l37 lab=WLB}
C {lab_pin.sym} 3220 -230 0 0 {name=l38 lab=WL}
C {lab_pin.sym} 3220 -200 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 3220 -170 0 0 {name=l40 lab=VSS}
T {Row rail switch} 3900 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -200 0 0 {name=MPX l=0.25u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {small gate: the kick couples little into idle WLs} 3960 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 3880 -200 0 0 {name=l41 lab=WL}
C {lab_pin.sym} 3920 -230 0 0 {name=l42 lab=VBOOST}
C {lab_pin.sym} 3920 -200 0 0 {name=l43 lab=VBOOST}
C {lab_pin.sym} 3920 -170 0 0 {name=l44 lab=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4500 -200 0 0 {name=MNX1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stacked min L: 120 pA from the kicked rail per idle row; X down in 150 ns} 4560 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 -200 0 0 {name=l45 lab=WL}
C {lab_pin.sym} 4520 -230 0 0 {name=l46 lab=X}
C {lab_pin.sym} 4520 -200 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 4520 -170 0 0 {name=l48 lab=NX}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 0 0 0 {name=MNX2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNX1} 3960 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 3880 0 0 0 {name=l49 lab=WL}
C {lab_pin.sym} 3920 -30 0 0 {name=l50 lab=NX}
C {lab_pin.sym} 3920 0 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 3920 30 0 0 {name=l52 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 0 0 0 {name=MPY l=1u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=1: off on the kicked rail in every idle row} 4560 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 0 0 0 {name=l53 lab=X}
C {lab_pin.sym} 4520 -30 0 0 {name=l54 lab=VBOOST}
C {lab_pin.sym} 4520 0 0 0 {name=l55 lab=VBOOST}
C {lab_pin.sym} 4520 30 0 0 {name=l56 lab=Y}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 200 0 0 {name=MNY l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: off only in the selected row} 3960 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 3880 200 0 0 {name=l57 lab=X}
C {lab_pin.sym} 3920 170 0 0 {name=l58 lab=Y}
C {lab_pin.sym} 3920 200 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 3920 230 0 0 {name=l60 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 4500 200 0 0 {name=MRB l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=1: off in 15 idle rows through every boost} 4560 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 4480 200 0 0 {name=l61 lab=X}
C {lab_pin.sym} 4520 170 0 0 {name=l62 lab=VBOOST}
C {lab_pin.sym} 4520 200 0 0 {name=l63 lab=VBOOST}
C {lab_pin.sym} 4520 230 0 0 {name=l64 lab=VROW}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 400 0 0 {name=MRD l=0.5u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {feeds the WL rise from VDD until MRB takes the rail} 3960 370 0 0 0.2 0.2 {}
C {lab_pin.sym} 3880 400 0 0 {name=l65 lab=Y}
C {lab_pin.sym} 3920 370 0 0 {name=l66 lab=VDD}
C {lab_pin.sym} 3920 400 0 0 {name=l67 lab=VROW}
C {lab_pin.sym} 3920 430 0 0 {name=l68 lab=VROW}
T {WWL stage on VROW} 5200 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 -200 0 0 {name=MPK l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {off while WL is boosted, so MPS and MPA see no VDD gate} 5260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 -200 0 0 {name=l69 lab=WL}
C {lab_pin.sym} 5220 -230 0 0 {name=l70 lab=VROW}
C {lab_pin.sym} 5220 -200 0 0 {name=l71 lab=VROW}
C {lab_pin.sym} 5220 -170 0 0 {name=l72 lab=K}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 -200 0 0 {name=MPS l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds idle WWLs at VDD} 5860 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 5780 -200 0 0 {name=l73 lab=SEL}
C {lab_pin.sym} 5820 -230 0 0 {name=l74 lab=K}
C {lab_pin.sym} 5820 -200 0 0 {name=l75 lab=VROW}
C {lab_pin.sym} 5820 -170 0 0 {name=l76 lab=WWL}
C {sg13g2_pr/sg13_lv_pmos.sym} 5200 0 0 0 {name=MPA l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {returns WWL to VDD after the access} 5260 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 0 0 0 {name=l77 lab=ACC}
C {lab_pin.sym} 5220 -30 0 0 {name=l78 lab=K}
C {lab_pin.sym} 5220 0 0 0 {name=l79 lab=VROW}
C {lab_pin.sym} 5220 30 0 0 {name=l80 lab=WWL}
C {sg13g2_pr/sg13_lv_pmos.sym} 5800 0 0 0 {name=MPW l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises WWL for the write phase} 5860 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 5780 0 0 0 {name=l81 lab=WRPH_N}
C {lab_pin.sym} 5820 -30 0 0 {name=l82 lab=VROW}
C {lab_pin.sym} 5820 0 0 0 {name=l83 lab=VROW}
C {lab_pin.sym} 5820 30 0 0 {name=l84 lab=WWL}
C {sg13g2_pr/sg13_lv_nmos.sym} 5200 200 0 0 {name=MNW1 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {with the shared foot, WWL below 10% in 52 ns of ACC at slow_cold} 5260 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 5180 200 0 0 {name=l85 lab=SEL}
C {lab_pin.sym} 5220 170 0 0 {name=l86 lab=WWL}
C {lab_pin.sym} 5220 200 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 5220 230 0 0 {name=l88 lab=NW}
C {sg13g2_pr/sg13_lv_nmos.sym} 5800 200 0 0 {name=MNW2 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {as MNW1} 5860 170 0 0 0.2 0.2 {}
C {lab_pin.sym} 5780 200 0 0 {name=l89 lab=WRPH_N}
C {lab_pin.sym} 5820 170 0 0 {name=l90 lab=NW}
C {lab_pin.sym} 5820 200 0 0 {name=l91 lab=VSS}
C {lab_pin.sym} 5820 230 0 0 {name=l92 lab=FOOT}
