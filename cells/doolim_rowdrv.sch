v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim row driver} -300 -420 0 0 0.5 0.5 {}
T {VBOOST is the row's own rail. The decoder keeps it at VDD until WL is up, so only the
selected row is lifted by a boost. The inputs swing to VDD only, so every PMOS gated by SEL,
WLEN or ACC hangs from the rail through MPK1 or MPK2, which WR turns off for the write phase.
WRPH_N is low in that phase and turns its PMOS fully on.} -300 -380 0 0 0.2 0.2 {}
C {ipin.sym} -280 -280 0 0 {name=p1 lab=SEL}
C {ipin.sym} -280 -250 0 0 {name=p2 lab=ACC}
C {ipin.sym} -280 -220 0 0 {name=p3 lab=WLEN}
C {ipin.sym} -280 -190 0 0 {name=p4 lab=WRPH_N}
C {opin.sym} -280 -160 0 0 {name=p5 lab=WL}
C {opin.sym} -280 -130 0 0 {name=p6 lab=WWL}
C {iopin.sym} -280 -100 0 0 {name=p7 lab=VBOOST}
C {iopin.sym} -280 -70 0 0 {name=p8 lab=VSS}
T {Write phase on the rail} 0 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPF l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l1 lab=WRPH_N}
C {lab_pin.sym} 20 -230 0 0 {name=l2 lab=VBOOST}
C {lab_pin.sym} 20 -200 0 0 {name=l3 lab=VBOOST}
C {lab_pin.sym} 20 -170 0 0 {name=l4 lab=WR}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MNF l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: leaks least while WR holds the boosted rail} 60 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 0 0 0 {name=l5 lab=WRPH_N}
C {lab_pin.sym} 20 -30 0 0 {name=l6 lab=WR}
C {lab_pin.sym} 20 0 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 30 0 0 {name=l8 lab=VSS}
T {WL enable} 600 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPK1 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l9 lab=WR}
C {lab_pin.sym} 620 -230 0 0 {name=l10 lab=VBOOST}
C {lab_pin.sym} 620 -200 0 0 {name=l11 lab=VBOOST}
C {lab_pin.sym} 620 -170 0 0 {name=l12 lab=KB}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPB1 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 780 -200 0 0 {name=l13 lab=SEL}
C {lab_pin.sym} 820 -230 0 0 {name=l14 lab=KB}
C {lab_pin.sym} 820 -200 0 0 {name=l15 lab=VBOOST}
C {lab_pin.sym} 820 -170 0 0 {name=l16 lab=WLB}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPB2 l=0.5u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 980 -200 0 0 {name=l17 lab=WLEN}
C {lab_pin.sym} 1020 -230 0 0 {name=l18 lab=KB}
C {lab_pin.sym} 1020 -200 0 0 {name=l19 lab=VBOOST}
C {lab_pin.sym} 1020 -170 0 0 {name=l20 lab=WLB}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 0 0 0 {name=MNB1 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {L=0.25: 2.3x the current of L=0.18 at slow_cold (RSCE)} 860 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 780 0 0 0 {name=l21 lab=SEL}
C {lab_pin.sym} 820 -30 0 0 {name=l22 lab=WLB}
C {lab_pin.sym} 820 0 0 0 {name=l23 lab=VSS}
C {lab_pin.sym} 820 30 0 0 {name=l24 lab=NB}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MNB2 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 980 150 0 0 {name=l25 lab=WLEN}
C {lab_pin.sym} 1020 120 0 0 {name=l26 lab=NB}
C {lab_pin.sym} 1020 150 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 1020 180 0 0 {name=l28 lab=VSS}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -200 0 0 {name=MPH l=1u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {keeper: holds WLB of an idle row while MPK1 is off in the write phase} 1260 -260 0 0 0.2 0.2 {}
C {lab_pin.sym} 1180 -200 0 0 {name=l69 lab=WL}
C {lab_pin.sym} 1220 -230 0 0 {name=l70 lab=VBOOST}
C {lab_pin.sym} 1220 -200 0 0 {name=l71 lab=VBOOST}
C {lab_pin.sym} 1220 -170 0 0 {name=l72 lab=WLB}
T {WL stage} 1400 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -200 0 0 {name=MPL l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=0.5 leaks least for its drive} 1460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 -200 0 0 {name=l29 lab=WLB}
C {lab_pin.sym} 1420 -230 0 0 {name=l30 lab=VBOOST}
C {lab_pin.sym} 1420 -200 0 0 {name=l31 lab=VBOOST}
C {lab_pin.sym} 1420 -170 0 0 {name=l32 lab=WL}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 0 0 0 {name=MNL l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: holds idle WLs low with the least leak} 1460 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 1380 0 0 0 {name=l33 lab=WLB}
C {lab_pin.sym} 1420 -30 0 0 {name=l34 lab=WL}
C {lab_pin.sym} 1420 0 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1420 30 0 0 {name=l36 lab=VSS}
T {WWL stage} 2000 -300 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -200 0 0 {name=MPK2 l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1980 -200 0 0 {name=l37 lab=WR}
C {lab_pin.sym} 2020 -230 0 0 {name=l38 lab=VBOOST}
C {lab_pin.sym} 2020 -200 0 0 {name=l39 lab=VBOOST}
C {lab_pin.sym} 2020 -170 0 0 {name=l40 lab=KW}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -200 0 0 {name=MPS l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {holds idle WWLs at the rail} 2260 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 -200 0 0 {name=l41 lab=SEL}
C {lab_pin.sym} 2220 -230 0 0 {name=l42 lab=KW}
C {lab_pin.sym} 2220 -200 0 0 {name=l43 lab=VBOOST}
C {lab_pin.sym} 2220 -170 0 0 {name=l44 lab=WWL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -200 0 0 {name=MPA l=0.5u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {returns WWL to the rail after the access} 2460 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2380 -200 0 0 {name=l45 lab=ACC}
C {lab_pin.sym} 2420 -230 0 0 {name=l46 lab=KW}
C {lab_pin.sym} 2420 -200 0 0 {name=l47 lab=VBOOST}
C {lab_pin.sym} 2420 -170 0 0 {name=l48 lab=WWL}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -200 0 0 {name=MPW l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {raises WWL for the write phase} 2660 -230 0 0 0.2 0.2 {}
C {lab_pin.sym} 2580 -200 0 0 {name=l49 lab=WRPH_N}
C {lab_pin.sym} 2620 -230 0 0 {name=l50 lab=VBOOST}
C {lab_pin.sym} 2620 -200 0 0 {name=l51 lab=VBOOST}
C {lab_pin.sym} 2620 -170 0 0 {name=l52 lab=WWL}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 0 0 0 {name=MNW1 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {stack of 4 pulls WWL down in the read phase} 2260 -30 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 0 0 0 {name=l53 lab=SEL}
C {lab_pin.sym} 2220 -30 0 0 {name=l54 lab=WWL}
C {lab_pin.sym} 2220 0 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 2220 30 0 0 {name=l56 lab=NW1}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 150 0 0 {name=MNW2 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 150 0 0 {name=l57 lab=ACC}
C {lab_pin.sym} 2220 120 0 0 {name=l58 lab=NW1}
C {lab_pin.sym} 2220 150 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 2220 180 0 0 {name=l60 lab=NW2}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 300 0 0 {name=MNW3 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2180 300 0 0 {name=l61 lab=WRPH_N}
C {lab_pin.sym} 2220 270 0 0 {name=l62 lab=NW2}
C {lab_pin.sym} 2220 300 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2220 330 0 0 {name=l64 lab=NW3}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 450 0 0 {name=MNW4 l=0.25u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {two WRPH_N devices: the stack is the one off path from the boosted WWL} 2260 420 0 0 0.2 0.2 {}
C {lab_pin.sym} 2180 450 0 0 {name=l65 lab=WRPH_N}
C {lab_pin.sym} 2220 420 0 0 {name=l66 lab=NW3}
C {lab_pin.sym} 2220 450 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} 2220 480 0 0 {name=l68 lab=VSS}
