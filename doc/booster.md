# Wordline booster and row drivers

The booster lifts VBOOST above VDD during the write phase, so both wordlines of the written row drive the series access devices of its cells harder. Only the selected row sees the boost. Each row drives WL and WWL from its own rail VROW, and a row-rail switch (doolim_rowrail) moves VROW from VDD to VBOOST once that row's WL is up. The fifteen idle rows stay on VDD and load VBOOST only with the gates and off currents of their switches.

In standby a PMOS switch ties VBOOST to VDD. When BOOST rises, the switch opens and the bottom plates of a binary-weighted bank of cap_cmim units are kicked from VSS to VDD. The 3-bit code that the calibration logic finds at power-up selects 0 to 7 units. Two more units, the guard, are kicked on every write that is not to word 31, the calibration word.

## Ports

`.subckt doolim_booster BOOST GUARD CODE0 CODE1 CODE2 VBOOST VDD VSS`

| Port | Direction | Function |
|---|---|---|
| BOOST | in | boost request, 0 to VDD, high for the write phase |
| GUARD | in | kicks the two guard units with the bank |
| CODE0, CODE1, CODE2 | in | number of units kicked, CODE0 is the least significant bit |
| VBOOST | inout | boosted rail, taken by the selected row's rail switch |
| VDD, VSS | supply | core supply and ground |

CODE and GUARD must be stable while BOOST is high. In the macro GUARD comes from the registered address (netlist/doolim_analog.sp), so it is settled from the falling edge on.

`.subckt doolim_rowrail WL VROW VBOOST VDD VSS` and `.subckt doolim_rowdrv SEL ACC WLEN WRPH_N WL WWL VBOOST VSS`, where the row driver's VBOOST pin is the row's VROW.

## Files

| File | Contents |
|---|---|
| cells/doolim_boost_switch.sch | rail switch MPS and its gate driver, which is supplied from VBOOST |
| cells/doolim_boost_unit.sch | one bank unit with its enable NAND, its plate driver and one cap_cmim |
| cells/doolim_rowrail.sch | row-rail switch with its level shifter |
| cells/doolim_rowdrv.sch | WL and WWL drivers of one row, on VROW |
| netlist/doolim_booster.sp | `doolim_booster`, the sequencing gates, seven code units and two guard units |
| netlist/doolim_decoder.sp | predecoders, and a rail switch and a driver for each of the 16 rows |
| benches/booster.sp | booster testbench |
| benches/write_margin.py | write_margin study |
| mk/booster.mk | `make booster` and `make write_margin` |

Every unit is a separate instance, so every capacitor has its own mismatch draw. The capacitor instance overrides the kit symbol's format to leave out `m`.

## Operation

When BOOST rises, GATE_N falls and the driver on VBOOST pulls the switch gate (GATE) up to the rail. As soon as GATE passes the threshold of a VDD inverter, KICK rises and every enabled unit drives its plate to VDD. Because the gate driver is supplied from VBOOST, GATE follows the rail up and the switch stays off for the whole pulse. When BOOST falls, KICK falls first and the plates return to VSS, which brings VBOOST back to about VDD. Four inverter delays later GATE falls and the switch restores what the rail lost to leakage. At code 0 with GUARD low the switch is not opened at all, and the rows see exactly their standby supply.

In doolim_timing BOOST rises in the write phase once the replica row's WWL is up. The replica row sits on VBOOST itself.

### Row rail

A rising WL pulls X low through a stack of three NMOS (L = 0.18 um). X turns on MRB from VBOOST to VROW, and Y, shifted up to VBOOST, turns off MRD from VDD. While WL is low, X sits at VBOOST through MPX, so MRB and MPY of an idle row are off with their gates at the rail. The hand-over must be done before BOOST rises. A kick that finds X still high turns MPX on, because WL is then below the rail by the boost, so X is pulled back up and the row stays on VDD for the whole write. At slow_cold X falls 31 ns and Y rises 75 ns after WL on nominal devices (a transient of the switch alone with 60 fF on VROW). The access budget leaves at least the 0.5 us of bitline swing between WL and the write phase at slow_cold.

### Row driver

Every PMOS of the row driver has its source on VROW. Those whose gates swing only to VDD (SEL, WLEN and ACC) hang from VROW through MPK1 and MPK2. These are gated by WR, the complement of WRPH_N made on VROW, so they are off with their gates at the rail through the whole write phase. WRPH_N is low in that phase and turns MPW, which raises WWL, fully on. MPK1 is off in every row in that phase, so a weak keeper (MPH) gated by WL holds WLB of the idle rows at VROW. The WWL pull-down is a stack of four (SEL, ACC and two WRPH_N devices), so that the boosted WWL has two off devices in series to VSS.

### Devices

| Device | W / L (um) | Reason |
|---|---|---|
| MPS, rail switch | 2 / 0.5 | L = 0.5 has the drive of L = 0.25 at slow_cold and 40% of its leakage at fast_hot. W sets the recovery time. |
| MPG, switch gate driver | 0.9 / 0.25 | GATE rises in 20 ns at slow_cold |
| MNG, switch gate driver | 0.3 / 0.13 | off under the kicked rail |
| MPA, MPB, unit enable NAND | 0.9 / 0.25 | plate PMOS on within 20 ns at slow_cold |
| MNA, MNB, unit enable NAND | 0.3 / 0.25 | twice the width for the stack |
| MPP, plate driver | 2 / 0.25 | plate up in 50 ns at slow_cold |
| MNP, plate driver | 0.6 / 0.25 | plate down before the switch closes |
| C1, unit cap | 5.4 x 5.4 | 45 fF a unit at cap_typ |
| MNX1 to MNX3, row rail | 0.3 / 0.18 | X down in 31 ns at slow_cold, 0.26 nA from a 0.87 V rail in an idle row at fast_hot |
| MPX, row rail | 0.15 / 0.25 | holds X at the rail in idle rows |
| MRB, row rail | 0.5 / 0.5 | passes the boost to VROW, small gate on X |
| MRD, row rail | 2 / 0.5 | feeds the WL rise from VDD until MRB takes VROW |
| MPY, MNY, row rail | 0.3 / 1, 0.3 / 0.13 | Y, off on the kicked rail in every idle row |
| MNW1 to MNW4, WWL pull-down | 0.6 / 0.25 | two WRPH_N devices in series under the boosted WWL |
| MPL, WL pull-up | 2 / 0.5 | L = 0.5 leaks least for its drive |
| MPH, WLB keeper | 0.15 / 1 | loses easily to the WLB pull-down of the selected row |

The bank was sized when all sixteen rows sat on VBOOST. With one row on the rail a unit gives about 36 mV at 0.45 V, so code 7 gives 220 to 247 mV against a target of 150 mV at 0.45 V. The bank is kept at that size, because a smaller bank would shrink the step of one code, which is already short of three sigma of the cell-to-cell spread (see below), and because the spare range covers a later move toward low supply and cold.

## Boost guard

Calibration locks the lowest code at which word 31 is written and read back, plus one. That code is proven on the eight cells of word 31 only, and the boost a write needs spreads from cell to cell. The guard adds two units of boost to every write outside word 31. The search writes only word 31, so it finds its code without the guard, and the cells of word 31 have already passed one code below the locked one. The rule is four gates on the registered address in netlist/doolim_analog.sp (GUARD is low for A = 31). It sits in the analog level because that level already has the registered address, and because the port list of doolim_analog, which the testbenches instantiate, carries no READY.

The guard is sized from the write_margin study below.

## Testbench

benches/booster.sp drives the booster, the full decoder with its 16 row rails and row drivers, and a replica row on VBOOST as in doolim_timing. Row 15 is selected. It carries 16 bitcells, each on its own bitline pair with 10 fF of wire, and every WL and WWL carries 9.6 fF of wire. ACC, WLEN and WRPH_N come from pulse sources with 20 ns edges through an inverter and a doolim_drv each. BOOST is raised in the write phase once the replica WWL is up, through the same NAND and inverter as in doolim_timing. Codes 0 to 7 get one 2.5 us slot each, and a ninth slot has code 7 with GUARD high.

| Figure | Definition |
|---|---|
| step_mv_codeN | peak of the selected WWL during the write phase, minus VDD |
| droop_mv_codeN | that peak minus the WWL 0.98 us into the phase |
| rail_mv_codeN | peak of VBOOST during the phase, minus VDD |
| step_mv_code7_guard, droop_mv_code7_guard | the same with GUARD high |
| idle_wwl_mv, idle_wl_mv | peak of idle row 14's WWL above VDD and of its WL, during the guard slot |
| recover_us | from BOOST falling after the last slot until VBOOST is last within 5 mV of VDD |
| standby_decoder_na, standby_booster_na | standby current of the decoder with its rows, and of the booster, before the first access |

To run the bench at every corner, type

    make booster

Each corner writes build/booster/CORNER.sp, with the kit sections, the temperature and `vdd`, and an include of the bench, and then build/booster/CORNER.log. The target stops if ngspice fails or a measure fails. At slow_cold the operating point fails in gmin and source stepping and comes from ngspice's transient op instead, even with only the input buffers left in the deck. The target lets that warning through, because nothing in the bench depends on the initial state of the cells.

The same deck is the `booster` bench of signoff/doolim.toml, with two project rows: droop_mv_code7 at most 20 mV at every corner (booster_droop), and step_mv_code7 at least 150 mV at the corners at 0.45 V (booster_step_code7).

| Corner | MOS | Cap | Temperature (C) | VDD (V) |
|---|---|---|---|---|
| typical | mos_tt | cap_typ | 27 | 0.50 |
| slow_cold | mos_ss | cap_wcs | 0 | 0.45 |
| fast_hot | mos_ff | cap_bcs | 70 | 0.55 |
| sf_cold | mos_sf | cap_typ | 0 | 0.45 |
| fs_hot | mos_fs | cap_typ | 70 | 0.45 |

## Results

Every figure below comes from `make booster` on 2026-12-25 (build/booster/CORNER.log), on schematic netlists without layout parasitics or mismatch.

Step of the selected WWL (mV):

| Code | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0 | -0.0 | 0.4 | 0.2 | -0.0 | -0.1 |
| 1 | 10.6 | 25.1 | -4.2 | 21.2 | 4.4 |
| 2 | 50.8 | 62.6 | 37.8 | 57.4 | 40.7 |
| 3 | 90.7 | 99.8 | 79.5 | 93.4 | 77.1 |
| 4 | 130.4 | 136.8 | 121.3 | 129.1 | 113.3 |
| 5 | 170.0 | 173.7 | 163.2 | 164.7 | 149.2 |
| 6 | 209.6 | 210.6 | 205.0 | 200.3 | 184.9 |
| 7 | 248.9 | 247.4 | 246.8 | 235.7 | 220.3 |
| 7 and guard | 326.9 | 322.5 | 329.2 | 306.5 | 291.4 |

Droop of the selected WWL over the write phase (mV):

| Code | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| 0 | 0.0 | 0.5 | 0.3 | 0.0 | 0.0 |
| 1 | 1.1 | 0.2 | 8.1 | 0.6 | 2.4 |
| 2 | 1.6 | 0.2 | 12.2 | 0.8 | 3.0 |
| 3 | 2.0 | 0.2 | 13.2 | 1.0 | 3.6 |
| 4 | 2.1 | 0.3 | 13.7 | 1.1 | 4.1 |
| 5 | 2.3 | 0.3 | 14.0 | 1.1 | 4.3 |
| 6 | 2.4 | 0.4 | 14.4 | 1.1 | 4.4 |
| 7 | 2.2 | 0.5 | 14.8 | 1.0 | 4.4 |
| 7 and guard | 1.6 | 2.4 | 15.3 | 0.9 | 4.7 |

Other figures:

| Figure | typical | slow_cold | fast_hot | sf_cold | fs_hot |
|---|---|---|---|---|---|
| VBOOST step at code 7 (mV) | 259.4 | 249.2 | 246.8 | 256.0 | 228.0 |
| recovery (us) | 0.233 | 0.444 | 0.219 | 0.241 | 0.255 |
| idle WWL above VDD (mV) | 2.4 | 1.2 | -0.0 | 1.8 | 1.7 |
| idle WL (mV) | 5.8 | 8.8 | 0.0 | 10.3 | 3.1 |
| ACC to selected WWL low (ns) | 7.7 | 53.0 | 2.8 | 24.5 | 8.0 |
| WLEN to selected WL at 90% (ns) | 8.9 | 62.2 | 3.8 | 25.6 | 13.4 |
| decoder standby current (nA) | 0.85 | 0.19 | 38.38 | 0.31 | 11.19 |
| booster standby current (nA) | 0.34 | 0.04 | 19.31 | 0.12 | 4.54 |

The droop is nearly the same at every nonzero code, so it is the rail's off current and not the kick. At fast_hot and a 0.87 V rail an operating point of the pieces puts it at 1.3 nA in the selected row driver, as much in the replica row of doolim_timing (both on the boosted rail), 0.77 nA in the selected row's rail switch, 0.26 nA in each idle row's rail switch and 0.54 nA in the booster's own switch.

Code 1 gives less than the later units at every corner, and nothing at fast_hot. BOOST rises once the replica WWL is up, but the selected row charges its WWL through MRB and is slower, so the rest of its charge comes out of the kick. The loss is the same at every code, so the steps from code 2 on are 36 to 42 mV apart at every corner. Calibration chooses the code by a functional test and so steps past a code that adds nothing. Timing BOOST from a replica row behind its own rail switch would cure it, which is a change to doolim_timing and is on the pending list (boost_code1_fast_hot).

| Target | Result |
|---|---|
| step at code 7 of at least 150 mV at 0.45 V | met, 247.4 mV at slow_cold, 235.7 mV at sf_cold and 220.3 mV at fs_hot |
| droop under 20 mV at code 7 | met at every corner, at most 14.8 mV (fast_hot) |
| code 0 adds nothing | met, within 0.4 mV |
| VBOOST back within 5 mV of VDD in 0.3 us | met except at slow_cold (0.444 us), which still leaves the rail settled long before the next access |

The same deck as the `booster` bench of signoff, run on 2026-12-25 with `signoff sim signoff/doolim.toml booster --corner typical` and `--corner fast_hot`, met both project rows:

| Corner | droop_mv_code7 (mV) | step_mv_code7 (mV) |
|---|---|---|
| typical | 1.44 | 247.9 |
| fast_hot | 14.7 | 246.5 |

Both runs gave the same figures again after main (commit 6e3e5e7) was merged in. signoff adds its own options (`method=gear trtol=0.3`) to the deck, so its figures differ slightly from those of `make booster`.

## Macro run

The whole macro at typical (`signoff sim signoff/doolim.toml macro --corner typical`, 2026-12-25) stopped with "timestep too small" 9 ns after the falling clock edge at 14 us, while the precharge of the first calibration write starts and before any wordline rises, so it shows neither a boosted write nor a read. That write is at code 0 to word 31, so neither the bank nor the guard is kicked in it. The run stopped at the same point before and after main (commit 6e3e5e7, without cshunt) was merged in (`--out /work/exp/booster_run` and `/work/exp/booster_run_merged`). An export of main at commit 526f84d stopped in the same access at 14.26 us. The stop depends on the step sequence (design notes, NaN in the unshunted runs), so the difference in time shows nothing about the row rails either way. The runs before the merge had one guard unit.

## Write margin

The write_margin study finds, for each mismatch sample, the lowest boost at which one bitcell is written in both directions, at slow_cold and at sf_cold. A sample is one ngspice run of the kit's mismatch models (`mos_ss_mismatch` or `mos_sf_mismatch`, with the cap corner's mismatch section) at `.option seed=N`, with N from 1 to 100 as `signoff sim` draws them, and seed 0 is the nominal cell. The cell sits on the real row driver, row-rail switch and column I/O, with the wordline loads of the timing's replica row and 10 fF on each bitline. Every device of the deck carries its own mismatch draw.

Each trial is one write access. The write drivers and ACC start at 50 ns, WLEN at 100 ns and the write phase at 500 ns, and the phase lasts 0.3 us, the write window of the budget. VBOOST comes from a source through 1 kohm and steps to VDD plus the trial's boost 30 ns into the write phase. The cell starts from the opposite data (`.ic`) and counts as written when, 150 ns after the access, the new 1 is above 0.8 VDD and the new 0 below 0.2 VDD. The boost is bisected in seven steps between -60 and 300 mV, so it is found to 2.8 mV. A sample that is written at -60 mV is counted at -60 mV, and one that is not written at 300 mV at 300 mV, and both are reported as censored. The harder of the two directions is the sample's figure, and its lowest code is the lowest code whose step in `make booster` at the same corner reaches it.

To run the study, type

    make write_margin

It runs the booster bench at slow_cold and sf_cold first if their logs are out of date, then the samples two ngspice runs at a time, each on one thread. It writes build/write_margin/CORNER.csv (one line a sample) and build/write_margin/figures.txt, and every sample's deck and log under build/write_margin/CORNER/seedN. `WRITE_MARGIN_SAMPLES` sets the number of samples.

### Results

Every figure below comes from `make write_margin` on 2026-12-25 (build/write_margin/figures.txt), with the code steps of the `make booster` logs of the same day. The 200 samples were simulated once, and the summary was read again from their logs with `WRITE_MARGIN_FLAGS=--reuse` after the guard grew to two units, which changes the code steps but no sample.

| Figure | slow_cold | sf_cold |
|---|---|---|
| nominal cell (mV) | 7.5 | 21.6 |
| mean of 100 samples (mV) | 15.7 | 30.0 |
| sigma (mV) | 16.9 | 20.1 |
| mean plus 3 sigma (mV) | 66.5 | 90.3 |
| hardest sample (mV) | 75.0 (seed 15) | 94.7 (seed 15) |
| censored samples | 0 | 0 |
| step of one code, code 1 to 7 (mV) | 37.0 | 35.8 |
| smallest step, code 0 to 1 (mV) | 24.8 | 21.2 |
| step of one code over 3 sigma | 0.73 | 0.59 |
| guard, two units (mV) | 75.2 | 70.8 |

Lowest code at which each sample is written:

| Code | 0 | 1 | 2 | 3 | 4 | 5 to 7 |
|---|---|---|---|---|---|---|
| slow_cold | 19 | 55 | 25 | 1 | 0 | 0 |
| sf_cold | 9 | 20 | 61 | 9 | 1 | 0 |

One code step is well short of three sigma of the spread at both corners, so the lowest passing code of word 31 plus one does not carry every cell. The hardest cell of word 31 needs at least the mean boost in all but 1 of 256 macros, so the locked code gives at least the mean plus the smallest code step, wherever the mean falls against the steps. The guard must cover the rest of three sigma:

| Figure | slow_cold | sf_cold |
|---|---|---|
| guard needed, 3 sigma minus the smallest step (mV) | 26.0 | 39.1 |
| guard margin (mV) | 49.1 | 31.7 |
| upper 95 % bound of sigma (mV) | 19.7 | 23.4 |
| guard needed at that bound (mV) | 34.3 | 48.8 |
| guard margin at that bound (mV) | 40.9 | 21.9 |
| code locked for this run's mean cell | 2 | 3 |
| that code's step minus mean plus 3 sigma, without the guard (mV) | -3.9 | 3.0 |
| the same with the guard (mV) | 71.3 | 73.8 |

With one guard unit, the first sizing, sf_cold kept 2.3 mV over the three-sigma cell and fell short at the upper bound of sigma, so the guard is two units. The second unit also adds capacitance to the rail, which lowered every code step by about 3 mV.

The kit's PSP model stopped one run, sf_cold seed 63, with "timestep too small" in its last trial. The script repeats such a run with a 2 ns maximum step instead of 5 ns, and seed 63 then ran through. In that stopped run the trial before the stop had given the wrong result at 30 mV, so a stopped run is thrown away whole. The first ten seeds at both corners gave the same boost at both steps.

The study leaves out the end of the write on the replica write cell of doolim_timing. The write phase is a fixed 0.3 us, while the macro ends it a few gate delays after a nominal replica cell has flipped at the locked code, which can be shorter. It also leaves out the booster, whose output is a source through 1 kohm here. Neither has been run with mismatch.
