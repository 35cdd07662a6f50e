# Design notes

Each note below is a design failure met while building the macro, with its cause and its fix. The runs named are the ones that showed it.

## Row drivers drained VBOOST

The first booster run loaded with all sixteen row drivers lost 85.8 mV of a 183 mV step at fast_hot, code 7 (`make booster`). The final WL PMOS of each unselected row had its gate on WLB, which a NAND on VDD held at VDD, and its source on VBOOST. A boost therefore turned that PMOS on by the boost voltage in fifteen rows at once.

The WLB NAND of doolim_rowdrv then got its PMOS on VBOOST, so the gate followed the rail, and the same run at code 7 gave 41.5 mV of droop at fast_hot. The rest came from the sixteen rows' off current on the rail and from the selected row, whose WL gate PMOS had their gates at VDD under the boost. The next note has the fix.

## Every row on the boosted rail

With all sixteen row drivers on VBOOST, a boost lifted sixteen WWLs, and the selected row's PMOS gated by SEL and WLEN sat with their gates at VDD and their sources at VBOOST. Each row now has its own rail VROW and a row-rail switch (doolim_rowrail) that moves it from VDD to VBOOST only once its WL is up. In the row driver every PMOS gated from VDD hangs from VROW through a PMOS that a level-shifted WRPH_N turns off for the write phase.

The first run of that version still gave 20.3 mV of droop at code 7, fast_hot (`make booster`). At a rail of 0.87 V and fast_hot, an operating point of the pieces gave 1.5 nA through the WWL pull-down of the selected row and another 1.5 nA through that of the replica row in doolim_timing, each with a single off NMOS of L = 0.25 um, and 0.26 nA in each idle row's level shifter. A second WRPH_N device in the WWL pull-down brought each row driver to 1.3 nA, and the droop at code 7 fell to 14.5 mV.

## Row rail left on VDD at slow_cold

In the first write_margin run at slow_cold two samples of 54 (seeds 27 and 36) were not written even with 300 mV of boost, in either direction. The rail of their row never left VDD. Its level shifter pulled X down through two stacked NMOS of L = 0.13 um, which took 119 ns on nominal devices at slow_cold and far longer with mismatch, and the study raised the rail about 150 ns after WL. A boost that arrives while X is still high turns MPX on, because WL is then below the rail, and X goes back up.

The X pull-down is now a stack of three NMOS of L = 0.18 um (31 ns on nominal devices), MRB is 0.5 by 0.5 um instead of 1 by 1 um, and MRD is half as wide, so Y rises 75 ns after WL instead of 294 ns. The idle rows' leakage from a 0.87 V rail at fast_hot rose from 0.21 to 0.26 nA a row, and the droop at code 7, fast_hot, from 14.5 to 16.0 mV. The study now starts the write phase 0.4 us after WL, as the access budget allows, and in the recorded study every sample is written, seeds 27 and 36 with 30.0 and 24.4 mV. The draws of a seed moved with the netlist, so these are not the same cells as before.

## WLB of idle rows floating in the write phase

MPK1 of the row driver is off in every row during the write phase, not only in the selected one, so the WLB of the fifteen idle rows was held by its charge alone. In the booster bench at fast_hot it fell 92 mV in the 1 us write phase of the code 0 slot, and idle WL14 rose 0.04 mV. A keeper PMOS (0.15 by 1 um) from VROW to WLB, gated by WL, now holds WLB of an idle row at VROW, and in the same run WLB stays within 0.2 mV of VDD. In the selected row WL sits at VROW, so the keeper is off with its gate at the rail.

## Boost lost to the rising WWL

The first booster bench raised BOOST 50 ns after WRPH_N. At slow_cold the selected WWL was still charging from the rail when the switch opened, and code 1 gave 12.4 mV against about 40 mV a unit. The bench now raises BOOST once the replica WWL is up, as doolim_timing does, and code 1 gives 28.4 mV at slow_cold (25.1 mV since the guard grew to two units).

Code 1 still gives 10.6 mV at typical, 4.4 mV at fs_hot and -4.2 mV at fast_hot, where code 2 gives 37.8 mV (`make booster`). The replica row that times BOOST sits on VBOOST, while the selected row charges its WWL through MRB, so BOOST rises while the real WWL is still drawing on the rail, and that charge comes out of the kick. A wider MRB would leak in fifteen idle rows through every boost. The loss is the same at every code, so calibration sees code 1 as adding nothing at fast_hot and picks the next code. Timing BOOST from a replica row behind its own row-rail switch would remove it, which is a change to doolim_timing and is listed.

## Logic clocked twice a cycle in the macro bench

In the CI run of the macro bench, calibration never wrote word 31. Every calibration read returned the power-up data, the search ended in CAL_FAIL and bit_errors was 256 at every corner, typical included. The logic stepped its search twice a clock cycle, so WE was high only for a moment and the code advanced every two cycles instead of four. The clock bridge (adc_bridge) had a low threshold at 0.3 VDD and a high one at 0.7 VDD. On the slow clock edge it gave X between them, and Verilog takes both 0 to X and X to 1 as rising edges. The power bench's stimulus had the same bridge.

Both bridges now have one threshold at half the supply. The logic's own tests passed throughout, because their bench drives the clock with sharper edges and a 1 ns bridge delay.

## Whole-array supply ramp did not converge

A macro run that ramps VDD and VDDA from 0 V stopped in ngspice with "timestep too small" between 0.29 and 0.42 V of the ramp, whatever the ramp time. The 256 cross-coupled cells all leave their metastable point in the same few nanoseconds, and the PSP model, which has no voltage limiting in its compiled form, gives Newton steps that overshoot.

The macro bench now starts at full supply with every cell in a seeded random state (`benches/gen_powerup.py`, seed 2026), which is the state mismatch would pick at power-up. The reset and the calibration are unchanged. The supply ramp is still on the pending list.

## NaN in the transient solution after the first clock edge

The macro, leakage and lone decks stopped a few nanoseconds after the first falling clock edge (2.009 us) with "timestep too small". With `set ngdebug` every node of the Newton solution was NaN, so the reported node meant nothing. The failure did not depend on gmin, rshunt, pivtol or the KLU solver, and a maximum step of 2 ns avoided it at about 160 s of CPU a cycle. The precharge turns on at that edge and pulls every bitline from near 0 V to VDDA, while many internal stack nodes of the cells have almost no capacitance.

Capacitance on any of several groups of nodes moved the failure away in a bisection of the lone deck at fast_hot, so no single node or device is to blame. The macro, power, leakage and lone decks therefore set `cshunt=1e-14`, a 10 fF capacitor from every node to ground. With 1 fF or 0.1 fF the lone deck still stopped at 2.009 us, and with `reltol=1e-4` it stopped at the second falling edge (1004 us). The added capacitance makes every node slower and every transition cost more, so access time and active power from these benches are pessimistic. The snm and offset benches do not need it and run without it. cshunt has since been removed from every deck (NaN in the unshunted runs, below).

## Maximum step of 200 ns

`tran 200n 440u uic` stopped at the first time point. The macro bench now uses a 50 ns maximum step, which costs little because the accesses set the step for most of each cycle.

## No read at slow_cold

In the CI run of the macro bench at slow_cold the first calibration access raised WL15 only 1.9 us after the falling edge, so the rising edge ended every access before the replica tripped. SAE never fired, every calibration read failed and the search ended in CAL_FAIL with 256 bit errors. The precharge one-shot and the wordline path are built from delay stages of L = 2 um, and at ss, 0 C and 0.45 V each stage is slow enough already. The 10 fF that `cshunt` adds to every node makes them several times slower again.

The delay stages need to be sized for the slow corner with the real load, and the bench needs a way past the NaN that does not load every node. Until then the slow_cold rows stay on the pending list.

## NaN at fast_hot even with cshunt

The macro bench at fast_hot still stopped with "timestep too small" at 110 us of the CI run, after 27 cycles, so `cshunt=1e-14` is not a full cure. At fast_hot and at the other corners away from typical the log also shows "time reversal in Icarus Shim VPI" lines, which signoff takes as an ngspice error. The next note has their cause and fix.

## Time reversal in the Icarus shim

Icarus runs the logic in whole nanoseconds, so its output time lags the ngspice time point by up to 1 ns. The default d_cosim output delay is also 1 ns. Whenever the lag exceeded the delay, d_cosim cut back a step that ngspice had already accepted, and if the shortened step then failed, ngspice fell behind the logic and the shim printed "time reversal". The d_cosim models of the macro and power benches now have an output delay of 20 ns, about one gate delay of the logic at 0.5 V. A 20 us macro run at sf_cold printed two such lines with the default delay and none with 20 ns.

## Run time of the macro bench

ngspice sets trtol to 1 in any deck with XSPICE devices, which the rest of the bench does not need. A seven-cycle macro run at typical took 16,563 iterations and 523 s with trtol 1 and KLU, and 9,015 iterations and 269 s with `set xtrtol=7`. The KLU solver saved a further 13 %, because 91 % of the time goes into evaluating the PSP devices. At trtol 7, however, five of the six corner runs stopped with NaN within 51 us, so the macro and power benches use `set xtrtol=3`. At that setting 15 cycles took 61 s a cycle at typical with seven runs sharing the machine, and every corner but fast_hot ran through them.

## NaN from the PSP gate current

The NaN that stops the transient runs is not Newton overshoot. The last accepted time point before the failure is finite and well inside the rails, yet every retry from it fails down to a step of 1e-19 s, with the first NaN on a gate input node (`clk` in the fast_hot run). The failure at the first falling edge at fast_hot reproduced in about a minute without any XSPICE device, and it did not depend on the adc_bridge, KLU or gmin. It went away with trapezoidal or first-order integration, a 10 ns maximum step or 30 fF of cshunt, but trapezoidal integration failed at every corner in longer runs. In a copy of the kit models with the PSP gate current switched off (`swigate = 0`) the same repro passed, and two full-speed runs (trtol 7) that had stopped at 20 us and 15 us ran through 60 us. The kit's models are used unchanged in every bench, so the runs keep cshunt and a moderate trtol, and fast_hot still stops at its first falling edge.

## Guard of one unit too thin at sf_cold

The write_margin study (100 samples, `make write_margin`) gave a spread of the boost that a write needs of 16.9 mV sigma at slow_cold and 20.1 mV at sf_cold, against about 37 mV a code, so one code step is only 0.73 and 0.59 of three sigma. Calibration locks one code above the hardest cell of word 31, which leaves the mean cell plus the smallest step, 21 to 25 mV from code 0 to code 1, for a cell elsewhere. A guard of one unit (38.5 mV at sf_cold) carried the three-sigma cell with 2.3 mV to spare and fell short at the upper 95 % bound of sigma (23.4 mV). The guard is now two units, kicked on every write except to word 31, and its margin over the three-sigma cell is 49.1 mV at slow_cold and 31.7 mV at sf_cold.

## Precharge restarted late in the low half

The replica pair that ends the precharge (RPL, RPLB in doolim_timing) floats once PRE_N is high, and it leaks down with sixteen bit loads on it. In a macro run at fast_hot with the cshunt capacitors removed, RPL fell back through the detector's threshold about 1.8 us after the falling edge. Because the detector output went straight into the precharge NAND, the precharge came on again in the idle part of the low half, pulled RPL up and went off again, so the loop through PRE_N sat at the detector's threshold and chattered. Each turn costs bitline charge, and the transient run stopped there with NaN.

The detector now sets a latch (Xpdl1, Xpdl2, two NOR gates), which the high half of the clock clears like the done latch. The precharge and the access take the latched state, so a leaking replica pair cannot restart the precharge, and one precharge per access is guaranteed. The latch adds one NOR delay to the end of the precharge and two to the start of the access.

## NaN in the unshunted runs

The `cshunt` option added 10 fF from every node to ground, 2,504 capacitors that the circuit does not have, so it was removed from the macro, power, leakage and lone decks. Without it the macro runs stop with "timestep too small" again, and the cause is in the simulator and the model rather than in one node of the circuit.

ngspice-45 evaluates an OSDI device, such as the kit's PSP 103, at the last Newton iterate (`prev_solve` is `CKTrhsOld` in `src/osdi/osdiload.c`), and it has no predictor for OSDI devices. When an attempt fails, `dctran.c` only backs the time off and divides the step by 8, so the retry starts from the failed iterate. `NIiter` also raises any iteration limit below 100 to 100, so every failed attempt costs 100 iterations. The compiled PSP model has no `$limit`, so nothing bounds a Newton step. When a latch passes its metastable point inside a large step, the Jacobian is nearly singular, an iterate lands far outside the rails, the exponential terms overflow and every later retry starts from NaN.

Every device is finite at the last accepted point. In the fast_hot run that stops at 12.0411 us, all 2,640 circuit nodes were saved, then forced to their values at that point by voltage sources in an operating point, and no current of any source or device came out NaN or infinite. The NaN therefore comes from a Newton iterate, not from a bias at which the model itself fails.

A deck that fails repeats exactly. The same deck with a different stop time ran through the failure point, so the failure depends on the step sequence and not on one event of the circuit.

Runs of 42 us (ten cycles) were tried at typical, fast_hot and slow_cold, all without cshunt:

| Attempt | typical | fast_hot | slow_cold |
|---|---|---|---|
| Bench as it was: `uic`, trtol 7, xtrtol 3, 50 ns maximum step | stopped at 14.26 us | stopped at 11.7 ns | stopped at 26 ns |
| Operating point with the cells' `.ic` instead of `uic` | stopped at 14.04 us | stopped at 14.06 us | operating point failed (gmin and source stepping), also with pivtol 1e-20 and with `.ic` on every X and Y node |
| Same, with the precharge-done latch of the note above | stopped at 14.11 us | stopped at 12.04 us | |
| 5 ns maximum step throughout | | stopped at 15.91 us before the latch and 14.06 us with it, at about 2,500 iterations a cycle | |
| Step limits from XSPICE `triangle` sources: 0.5 to 5 ns from the falling edge until the access ends, 1 to 10 ns for 100 ns after the rising edge, 2 ns for the first 2 us | stopped at 18.30 us at about 4,200 iterations a cycle | | started up with `uic`, stopped at 14.10 us |
| Extracted column, `uic` | stopped at 14.30 us | stopped at the first time point | stopped at 26 ns |

Earlier rounds (notes above) tried gmin, rshunt, pivtol, KLU, reltol 1e-4, maxord 1, trapezoidal integration, breakpoint combs and several maximum steps, with the same outcome. A copy of the kit's cards with `swigate = 0` avoided the NaN in one case, but the kit's models are used unchanged.

No setting that keeps the kit's models and the simulator unchanged has run the macro through calibration at any corner without cshunt. The whole-circuit rows and the run-time row therefore stay on the pending list with this record. The next note traces the first failing step and tries a simulator that restores the last accepted solution before it retries.

## Newton step of 2.4 kV at the input registers' keepers

The fast_hot run that starts from an operating point with the cells' `.ic` stopped at 12.04 us, 40 ns after a rising edge, where the calibration logic changes CE, WE and A0 to A4 together. A build of ngspice-45 with print statements in the Newton loop and the KLU solve showed the failing step. It was built from the ngspice sources beside the project for this diagnosis only, and it is neither committed nor used by any bench.

The seven registers whose D input changed have their masters transparent, and the stack node of each master keeper (MASTER_KEEP_P, between XMPKM1 and XMPKM2 of doolim_dffn) was in mid-swing. From the converged point at 12.0446 us, the first Newton iterate of the next step (3.3 ns) moved that node in all seven registers from 0.42 V to 2,416 V. The linear solve was exact to a relative residual of 3e-13. A full factorization with fresh pivots, forced whenever KLU's refactorization showed pivot growth, did not change the outcome. The step therefore comes from the Jacobian itself. In the node's row the diagonal was 1.75e-7 S, against couplings of up to 2.1e-6 S, so seven latches passing their metastable point inside one 3 ns step leave the Newton matrix close to singular. By iteration 39 every node was NaN, and every retry started from there.

The step was that long because the truncation test cannot see such a node. Its charge is about 5e-17 C, far below chgtol (1e-14 C), and chgtol sets the floor of the charge tolerance at reltol times chgtol over the step, about 10 nA at a 1 ns step.

Each run below is a copy of a macro deck as signoff wrote it, run by hand for 42 us (ten cycles) with only the options or the tran line changed, and none adds capacitance. The typical and fast_hot runs start from an operating point with the cells' `.ic` on the schematic column. The slow_cold run and the second fast_hot run start with `uic` on the extracted column.

| Attempt | typical | fast_hot | slow_cold, extracted, `uic` |
|---|---|---|---|
| dac_bridge edges of 5 ns instead of 1 ns | stopped at 12.05 us | stopped at 12.04 us | |
| Debug build: full factorization when KLU's refactorization shows pivot growth | | stopped at 12.04 us | |
| Debug build: last accepted solution restored before each retry | ran through, 17 restores, 13,938 iterations | ran through, 4 restores, 13,000 iterations | stopped at 30.13 us after 23 restores |
| chgtol 1e-15 | stopped at 18.21 us | stopped at 32.04 us | |
| chgtol 1e-15, xtrtol 7 | stopped at 14.01 us | stopped at 38.05 us | |
| chgtol 3e-16, xtrtol 7 | stopped at 26.30 us | ran through, 20,453 iterations | |
| chgtol 1e-16 | ran through, 36,925 iterations, 1,236 s | ran through, 32,130 iterations, 1,063 s | |
| chgtol 1e-16, tran step 10 ps with `uic` | | extracted: stopped at 36.04 us | ran through, 32,899 iterations, 1,150 s |

A tran step of 10 ps (`tran 0.01n`), which sets the first time step, together with chgtol 1e-16 gets the `uic` runs past their first time points, where the bench stopped before. With the 10 ps step alone the extracted fast_hot run stopped at 12.04 us, and slow_cold still stopped at 26 ns. A smaller chgtol makes a failure rarer, but no value removed it at every corner, and at 1e-16 a cycle costs about 3,100 to 3,500 iterations and 100 to 120 s. A macro run of calibration and pattern is about 105 cycles, so it would take about three hours a corner, against the 400 iterations a cycle of the macro_iterations row and CI's 120 minutes. Even the build that restores the last accepted solution needed about 1,240 to 1,330 iterations a cycle. The macro, power and pattern_040 benches therefore keep the default tolerance and stop with NaN in CI, and their rows stay on the pending list with this record.

The slow_cold run with chgtol 1e-16 is the first whole-circuit run at slow_cold without cshunt. Calibration stepped from code 0 to code 1, and in every access WL rose about 733 ns after the falling edge and SAE0 fired about 1,594 ns after it. The access at slow_cold is therefore already longer than the 1.5 us of access_slow_cold before Q is latched.

## Slow control path at slow_cold

A 17 us macro run at slow_cold with chgtol 1e-16 and the extracted column (`signoff sim signoff/doolim.toml macro --corner slow_cold` with the bench's tolerance and stop time changed by hand) timed the first calibration access from the falling edge:

| Event | Time after the falling edge (ns) |
|---|---|
| START high | 135 |
| PRE_N low | 208 |
| Replica pair RPL at 90 % of VDDA | 312 |
| PRDONE high | 395 |
| PRE_N high | 474 |
| WL15 high | 687 |
| SAE0 high | 1,538 |

The replica pair charges in about 100 ns. The gates around it take most of the time: 135 ns from CLK to START, 83 ns in the detector near VDDA, 79 ns from PRDONE to the end of the precharge and 213 ns from there to the wordline, through the replica row and the row driver. WL to SAE0 (851 ns) is set by the replica bitline, which the read yield already wants later. At fs_hot the same access had WL at 110 ns and SAE0 at 149 ns. The control gates need sizing for slow_cold, so that START, the precharge and the wordline together stay within about 250 ns, before access_slow_cold can be met.

The control path was then shortened in steps. Each step was timed in a one-read run at slow_cold: the lone bench's deck (extracted column, chgtol 1e-16, 10 ps first step) cut to 5.9 us, with the change applied to its netlist and run by hand. Times are from the falling edge of CLK. The first row is the design as it stood, and each further row adds its change to the rows kept above it.

| Change | WL0 (ns) | SAE0 (ns) | QLAT (ns) | Kept |
|---|---|---|---|---|
| As it stood | 654 | 1,508 | 1,735 | |
| Selected WWL taken down from START, during the precharge, and not from ACC. The write drivers keep an enable from ACC. | 538 | 1,393 | 1,619 | yes |
| SA foot (MNF1, MNF2) at L = 0.25 um instead of 0.13 um | 654 | 1,510 | 1,716 | no, 19 ns for a redrawn foot |
| WLEN from the precharge-done latch (PDL, DONEN and the replica WWL) and not from ACC | 494 | 1,351 | 1,577 | yes |
| CLKB and PREB from doolim_drv | 468 | 1,326 | 1,552 | yes |
| CLKC from doolim_drv, row-driver WLB stack (MNB1, MNB2) at L = 0.25 um instead of 0.18 um, RT and the read combined ahead of the sense-done detector | 426 | 1,286 | 1,488 | yes |
| Clock inverters of doolim_dffn twice as wide | 429 | 1,289 | 1,491 | no, the registers load CLKC more |
| Precharge-done latch of two NAND gates on PRDN, without PRDONE | 456 | 1,315 | 1,517 | no, the NAND input slows PRDN |
| Output latch opened from SD0 and SD1 directly, Q driver three times as wide | 426 | 1,286 | 1,472 (Q 1,511) | yes |
| Pull-down of doolim_hinv at L = 0.18 um instead of 0.13 um | 369 | 1,229 | 1,415 (Q 1,454) | yes |

The devices of the cell, the precharge and the sense amplifier are unchanged, so the drawn column stands. WL to SAE0 stays at 860 ns, because the read yield depends on it. At L = 0.13 um the NMOS of doolim_hinv passes 0.23 uA/um at slow_cold, a tenth of an NMOS at L = 0.25 um (reverse short-channel effect), so PRDN fell 44 ns after the replica reached 90 % of VDDA. At L = 0.18 um its static trip point moves from 50 to 66 % of VDD to 45 to 61 % over the five corners (fs_hot to sf_cold, DC sweeps of the cell). In the one-read runs of every corner the replica pair and the bitlines were at VDDA within 1 % when PRE_N rose, so the precharge still ends on a full replica. The same runs gave Q at 425.5 ns (sf_cold), 155.7 ns (fs_hot), 124.4 ns (typical) and 40.8 ns (fast_hot). A doubled doolim_dffn clock inverter and a NAND latch were slower and were dropped.

These one-read runs had the sixteen sense amplifiers on a floating node (see Sense amplifiers on a floating VDD below), so their Q times are too late by the time the output NOR took to rise. With the supply fixed, the access bench (`benches/access.sp`: 00 read from word 1, then FF from word 0, the second read timed from its falling edge, extracted column, chgtol 1e-16) was run once at each corner with `signoff sim signoff/doolim.toml access --corner C` on 2026-12-25:

| Corner | WL0 (ns) | SAE0 (ns) | Q (ns) | Swing at SAE (mV) | Read errors | CPU (s) |
|---|---|---|---|---|---|---|
| slow_cold | 343.8 | 1,203.5 | 1,422.6 | 240.1 | 0 | 1,339 |
| sf_cold | 110.5 | 355.0 | 417.1 | 268.3 | 0 | 1,366 |
| typical | 56.7 | 96.1 | 121.4 | 402.8 | 0 | 1,254 |
| fs_hot | 76.7 | 117.2 | 151.7 | 347.8 | 0 | 1,145 |
| fast_hot | 22.8 | 31.2 | 39.7 | 397.2 | 0 | 1,048 |

The read meets the 1.5 us of access_slow_cold with 77 ns to spare, but not the 1.2 us that the budget aims at. The replica that the read yield wants (Xcrbl 13 um, 1,087 ns from WL to SAE, `doc/studies.md`) would give about 1.65 us with this control path (WL at 344 ns, 1,087 ns to SAE, 219 ns from SAE to Q), so the yield and the access time together need a stronger read path or a smaller sense-amplifier offset, not more control-gate sizing. CI runs the access bench at slow_cold only (rows one_read, one_read_access_slow_cold, one_read_swing): with fs_hot as well, the CI runs of 370b222 and 49c4100 used 9,844 and 10,274 s of CPU, too close to CI's 3 h.

## Sense amplifiers on a floating VDD

A bench of two reads (`benches/access.sp`) failed at slow_cold and fs_hot: once SAE fired, the low bitline fell to 0 V but the high one sank to about 0.32 V, the output NOR stayed low and QLAT never opened. The extracted column alone, with the same SAE and the same stored data, restored its high bitline to VDD and raised OUT within 100 ns. In the macro the head device MPH of column 0 carried 1.3 nA where 300 nA was expected, and its operating point showed its source and bulk at about 0.31 V, while a 0 V source in series with the column's VDD pin carried about 10 pA. `listing e` showed why: every device and capacitor of the columns on VDD was connected to a node `xmacro.{vdd}`, not to `vdd`.

Cause: ngspice 45 counts at most 100 tokens of an X line as nodes (`get_number_terminals` in `src/frontend/inpcom.c`). doolim_array had 104 ports, and its VDD came 103rd. A node past that count whose name is also a `.param` is replaced by the parameter, and signoff's corner header defines `vdd`. So `VDD` on the array's instance line became `{vdd}`, a node of its own inside doolim_analog that nothing drives. Small decks reproduced it: an instance of 100 nodes expanded correctly and one of 101 did not. Every bench that instantiates doolim_analog (macro, power, leakage, lone) has run the sixteen sense amplifiers, their output NORs and the PMOS bulks of the latch on that floating node in every run recorded before this fix. The timing block's replica sense amplifier and every other block were on the real VDD.

Fix: the sense-done detector moved into doolim_array (`netlist/gen_array.py`), so OUTB0 to OUTB15 stay inside and the array has 90 ports. `tests/test_netlist_nodes.py` fails on any X line in `netlist/` or `benches/` with more than 100 nodes.

Consequences: the QLAT and Q times of the step table above were measured with the sense amplifiers on the floating node, so their last step (SAE to Q) is too slow; WL and SAE0 do not depend on it. The leakage and macro figures recorded before this fix include the same fault. In the CI of 370b222, the first with the fix, the array leakage at fast_hot stayed at 363.73 pA a bit, the periphery leakage went from 31.34 to 5.65 nA at typical and from 336.88 to 351.93 nA at fast_hot, and the macro runs still stopped with NaN, at 34.01 us at typical (14.11 us before), 207.5 ns at slow_cold, 427.4 ns at sf_cold, 76.5 ns at fs_hot and the first time point at fast_hot.

## Model short at the fast corners

The first cut of the real-number model timed a read as the front end, plus the bitline capacitance times the bitline difference at SAE over the cell's read current, plus the time from SAE to Q. Its cell current was taken 40 to 50 ns after the start of a cell run with the bitline held at VDDA. Against a transistor read of the whole macro it was 0.4 % off at slow_cold but 10.5 % short at typical, 11.2 % at fast_hot and 15.6 % at fs_hot (`make model`, 2026-12-25, first run), which misses the 15 % of model_access.

Cause: SAE does not fire when the real bitline reaches a swing. It fires when the replica bitline crosses half the supply, and then after the replica trip inverter, a NAND and two drivers. At fs_hot that gate path took 24 ns of the 40 ns from WL to SAE, so a term that only divides charge by current leaves it out wherever the bitline is fast. The cell current was also read before the cell's stack nodes had settled, which gave 0.99 nA at slow_cold against 7.6 nA over the swing.

Fix: the model now adds the sense-enable path (t_enable, replica trip to SAE, from the periphery run) and takes the bitline term up to the replica trip only, with the fall of the read bitline at that moment. The cell's read current is 1 over the mean of 1/I while its bitline is taken slowly through that fall, after 20 us of settling. The results of the model as it stands are in `doc/model.md`.
