* Doolim wordline booster

.subckt doolim_booster BOOST GUARD CODE0 CODE1 CODE2 VBOOST VDD VSS

* Keep the switch closed at code 0, so the rail stays on VDD when no boost is asked for.
Xnone01 CODE0 CODE1 NONE01 VDD VSS doolim_nor2
Xcode2_n CODE2 CODE2_N VDD VSS doolim_inv
Xany NONE01 CODE2_N ANY VDD VSS doolim_nand2
Xgo_n BOOST ANY GO_N VDD VSS doolim_nand2
Xgo GO_N GO VDD VSS doolim_inv

* open the switch
Xhold GO KICK_LATE GATE_N VDD VSS doolim_nor2
Xswitch GATE_N GATE VBOOST VDD VSS doolim_boost_switch

* kick once the switch gate is up
Xsense GATE GATE_B VDD VSS doolim_inv
Xkick GO_N GATE_B KICK VDD VSS doolim_nor2

* Close the switch four inverter delays after KICK falls, so the plates are down first.
* With two, it closed while the plates were still falling at slow_cold.
Xlate1 KICK KICK_D1 VDD VSS doolim_inv
Xlate2 KICK_D1 KICK_D2 VDD VSS doolim_inv
Xlate3 KICK_D2 KICK_D3 VDD VSS doolim_inv
Xlate4 KICK_D3 KICK_LATE VDD VSS doolim_inv

* kick the bank, weights 1, 2 and 4
Xunit0 KICK CODE0 VBOOST VDD VSS doolim_boost_unit
Xunit1a KICK CODE1 VBOOST VDD VSS doolim_boost_unit
Xunit1b KICK CODE1 VBOOST VDD VSS doolim_boost_unit
Xunit2a KICK CODE2 VBOOST VDD VSS doolim_boost_unit
Xunit2b KICK CODE2 VBOOST VDD VSS doolim_boost_unit
Xunit2c KICK CODE2 VBOOST VDD VSS doolim_boost_unit
Xunit2d KICK CODE2 VBOOST VDD VSS doolim_boost_unit

* Guard, two units
* One unit (38.5 mV at sf_cold) left 2.3 mV over the 3-sigma cell of the write_margin study
* and fell short at the upper 95 % bound of its sigma, so the guard is two units.
Xguard1 KICK GUARD VBOOST VDD VSS doolim_boost_unit
Xguard2 KICK GUARD VBOOST VDD VSS doolim_boost_unit

.ends doolim_booster
