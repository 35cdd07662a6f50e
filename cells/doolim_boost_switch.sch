v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Doolim booster rail switch} -300 -340 0 0 0.5 0.5 {}
T {The gate driver sits on VBOOST, so GATE follows the kicked rail and the switch stays off.
Both PMOS wells are tied to VBOOST, the highest node while boosted.} -300 -300 0 0 0.2 0.2 {}
C {ipin.sym} -280 -220 0 0 {name=p1 lab=GATE_N}
C {opin.sym} -280 -190 0 0 {name=p2 lab=GATE}
C {iopin.sym} -280 -160 0 0 {name=p3 lab=VBOOST}
C {iopin.sym} -280 -130 0 0 {name=p4 lab=VDD}
C {iopin.sym} -280 -100 0 0 {name=p5 lab=VSS}
T {Gate driver on VBOOST} 0 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -140 0 0 {name=MPG l=0.25u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {6x wide: GATE up in 20 ns at slow_cold} 60 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 -140 0 0 {name=l1 lab=GATE_N}
C {lab_pin.sym} 20 -170 0 0 {name=l2 lab=VBOOST}
C {lab_pin.sym} 20 -140 0 0 {name=l3 lab=VBOOST}
C {lab_pin.sym} 20 -110 0 0 {name=l4 lab=GATE}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 10 0 0 {name=MNG l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {min L: the only NMOS off under the kicked rail, 240 pA at code 7, fast_hot} 60 -20 0 0 0.2 0.2 {}
C {lab_pin.sym} -20 10 0 0 {name=l5 lab=GATE_N}
C {lab_pin.sym} 20 -20 0 0 {name=l6 lab=GATE}
C {lab_pin.sym} 20 10 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 20 40 0 0 {name=l8 lab=VSS}
T {Rail switch} 500 -240 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -140 0 0 {name=MPS l=0.5u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {L=0.5: drive of L=0.25 at slow_cold, 40% of its leak at fast_hot; W=2: rail back in 0.1 us} 560 -170 0 0 0.2 0.2 {}
C {lab_pin.sym} 480 -140 0 0 {name=l9 lab=GATE}
C {lab_pin.sym} 520 -170 0 0 {name=l10 lab=VBOOST}
C {lab_pin.sym} 520 -140 0 0 {name=l11 lab=VBOOST}
C {lab_pin.sym} 520 -110 0 0 {name=l12 lab=VDD}
