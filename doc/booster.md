# Wordline booster

The booster lifts VBOOST, the supply rail of the 16 row drivers, above VDD during the write phase. Both wordlines of the written row then drive the series access NMOS of its cells harder. In standby a PMOS switch ties VBOOST to VDD. When BOOST rises, the switch opens and the bottom plates of a binary-weighted MIM bank are kicked from VSS to VDD. The top plates sit on VBOOST, which rises by the bank's share of the rail capacitance. The 3-bit code that the calibration logic finds at power-up selects 0 to 7 bank units.

## Ports

`.subckt doolim_booster BOOST CODE0 CODE1 CODE2 VBOOST VDD VSS`

| Port | Direction | Function |
|---|---|---|
| BOOST | in | boost request, 0 to VDD, high for the write phase (0.3 to 1 us) |
| CODE0, CODE1, CODE2 | in | number of units kicked, CODE0 is the least significant bit |
| VBOOST | inout | row-driver rail |
| VDD, VSS | supply | core supply and ground |

CODE must be stable while BOOST is high.

## Files

| File | Contents |
|---|---|
| cells/doolim_boost_switch.sch | rail switch MPS and its gate driver, which is supplied from VBOOST |
| cells/doolim_boost_unit.sch | one bank unit with its enable NAND, its plate driver and one cap_cmim |
| netlist/doolim_booster.sp | `doolim_booster`, built from the sequencing gates and seven units |
| benches/booster.sp | testbench |
| mk/booster.mk | `make booster` |

The seven units are separate instances (one for CODE0, two for CODE1, four for CODE2), so every capacitor has its own mismatch draw. The capacitor instance overrides the kit symbol's format to leave out `m`.

## Operation

When BOOST rises, GATE_N falls and the driver on VBOOST pulls the switch gate (GATE) up to the rail. As soon as GATE passes the threshold of a VDD inverter, KICK rises and every enabled unit drives its plate to VDD. Because the gate driver is supplied from VBOOST, GATE follows the rail up and the switch stays off for the whole pulse.

When BOOST falls, KICK falls first and the plates return to VSS, which brings VBOOST back to about VDD. Four inverter delays later GATE falls and the switch restores what the rail lost to leakage during the pulse.

At code 0 the switch is not opened at all. VBOOST then stays tied to VDD and the rows see exactly their standby supply.

Every nonzero code loses about 2 mV before the kick, because the switch gate is charged from the rail while the switch is turning off. At slow_cold code 1 gives 22.6 mV while each further unit adds about 24 mV. The calibration logic chooses the code by a functional test, so this offset needs no correction.

## Sizing

The bank is sized on the whole rail in the write state. That load is 16 row drivers, the 16 WWLs and the selected WL at 23 fF each, and 20 fF of estimated wire. For a 150 mV step at 0.45 V the bank must be half of the rest of the rail. A unit is 5.4 x 5.4 um of cap_cmim (about 45 fF at cap_typ), so the bank is 312 fF. The sf_cold run gives 155.9 mV at code 7, which puts the rest of the rail at about 580 fF.

| Device | W / L (um) | Reason |
|---|---|---|
| MPS, rail switch | 2 / 0.5 | L = 0.5 has the drive of L = 0.25 at slow_cold and 40% of its leakage at fast_hot. W sets the recovery time. |
| MPG, gate driver | 0.9 / 0.25 | GATE rises in 20 ns at slow_cold |
| MNG, gate driver | 0.15 / 0.25 | the only NMOS that leaks from the boosted rail, so it is kept narrow |
| MPA, MPB, enable NAND | 0.9 / 0.25 | plate PMOS on within 20 ns at slow_cold |
| MNA, MNB, enable NAND | 0.3 / 0.25 | twice the width for the stack |
| MPP, plate driver | 2 / 0.25 | plate up in 50 ns at slow_cold |
| MNP, plate driver | 0.6 / 0.25 | plate down before the switch closes |
| C1, unit cap | 5.4 x 5.4 | 45 fF a unit |

## Testbench

benches/booster.sp loads the rail with 16 doolim_rowdrv instances and 23 fF on every WL and WWL. Row 0 is selected in the write phase (SEL, ACC and WLEN high, WRPH_N low) and rows 1 to 15 are unselected. The rail carries another 20 fF of wire. BOOST and the code come from pulse sources with 20 ns edges through two doolim_inv each. Codes 0 to 7 get one 2 us slot each, in order, with one 1 us BOOST pulse per slot.

| Figure | Definition |
|---|---|
| step_mv_codeN | peak of VBOOST during the pulse, minus VDD |
| droop_mv_codeN | that peak minus VBOOST at the end of the pulse |
| recover_us | time from BOOST falling through VDD/2 after code 7 until VBOOST is last within 5 mV of VDD |

The peak comes 20 ns (fast_hot) to 190 ns (slow_cold) after the BOOST source rises, so the droop covers 0.81 to 0.98 us of the pulse.

To run the bench at every corner, type

    make booster

This writes a small deck for each corner, build/booster/CORNER.sp, with the kit sections, the temperature and `vdd`, and then an include of the bench. The corners run one after another and each writes build/booster/CORNER.log. The target stops if ngspice fails or a measure fails. The bench itself has no `.lib`, no `.temp` and no value for `vdd`.

| Corner | MOS | Cap | Temperature (C) | VDD (V) |
|---|---|---|---|---|
| typical | mos_tt | cap_typ | 27 | 0.50 |
| slow_cold | mos_ss | cap_wcs | 0 | 0.45 |
| fast_hot | mos_ff | cap_bcs | 70 | 0.55 |
| sf_cold | mos_sf | cap_typ | 0 | 0.45 |
| fs_hot | mos_fs | cap_typ | 70 | 0.45 |

## Results

Every figure below comes from `make booster` and is read from build/booster/CORNER.log for the corner in its column. The runs are on the schematic netlists, without layout parasitics or mismatch samples.

Step (mV):

| Code | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0 | 0.0 | 0.0 | -0.2 | 0.0 | -0.2 |
| 1 | 22.2 | 22.6 | 21.6 | 20.3 | 20.1 |
| 2 | 47.4 | 47.1 | 47.8 | 43.0 | 42.9 |
| 3 | 72.5 | 71.6 | 73.8 | 65.7 | 65.7 |
| 4 | 97.5 | 95.9 | 99.4 | 88.3 | 88.5 |
| 5 | 122.6 | 120.1 | 124.9 | 110.9 | 111.2 |
| 6 | 147.6 | 144.3 | 150.4 | 133.4 | 133.9 |
| 7 | 172.6 | 168.5 | 175.7 | 155.9 | 156.6 |

Droop (mV):

| Code | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0 | 0.0 | 0.0 | 0.0 | 0.0 | 0.0 |
| 1 | 0.6 | 0.0 | 21.0 | 0.3 | 7.0 |
| 2 | 0.7 | 0.0 | 22.5 | 0.3 | 7.1 |
| 3 | 0.6 | 0.0 | 24.1 | 0.4 | 7.2 |
| 4 | 0.7 | 0.0 | 26.1 | 0.5 | 7.4 |
| 5 | 0.8 | 0.1 | 29.1 | 0.6 | 7.7 |
| 6 | 1.2 | 0.1 | 34.0 | 0.7 | 8.2 |
| 7 | 1.8 | 0.2 | 41.5 | 1.0 | 9.0 |

Recovery (us):

| typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|
| 0.017 | 0.085 | 0.027 | 0.030 | 0.046 |

At code 0 the step is a fraction of a millivolt below zero at the hot corners. That is the drop across the closed switch from the rows' standby leakage.

## Targets

| Target | Result |
|---|---|
| step at code 7 of at least 150 mV at 0.45 V (slow_cold, sf_cold) | met, 168.5 mV at slow_cold and 155.9 mV at sf_cold |
| step of one code about 21 mV at 0.45 V | code 1 gives 22.6 mV (slow_cold), 20.3 mV (sf_cold) and 20.1 mV (fs_hot) |
| droop under 20 mV over 1 us of boost | met at typical, slow_cold, sf_cold and fs_hot, missed at fast_hot for every nonzero code |
| VBOOST within 5 mV of VDD within 0.3 us of BOOST falling (slow_cold) | met, 0.085 us |

## Droop at fast_hot

The droop target is missed at fast_hot, with 21.0 mV at code 1 and 41.5 mV at code 7. It stays on the pending list.

The first cut of doolim_rowdrv had the gate of its final WL PMOS on WLB, driven by a NAND on VDD, with the source on VBOOST. A boost turned that PMOS on by the boost voltage in all fifteen unselected rows, and fast_hot lost 85.8 mV at code 7. The WLB NAND now has its PMOS on VBOOST, so the gate follows the rail, and the droop at code 7 fell to 41.5 mV.

What is left is spread over the rows. The droop is nearly the same at every code, so it is the off current of the sixteen drivers on the rail rather than the boost itself, about 15 nA at 0.55 V, ff and 70 C. Keeping it under 20 mV needs the off devices between VBOOST and the wordlines made longer or stacked, which is work on the row driver still to be done.
