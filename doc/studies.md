# Mismatch studies

Three parts of Doolim depend on matching that the macro bench, which runs without mismatch, cannot show. The read of a cell at slow_cold rests on the read buffer's current, the sense amplifier's offset and the time that the replica bitline gives the bitline. The standby leakage at fast_hot is a mean over 256 lognormal currents. A stored 0 in the read state (WL high, WWL low) is held only by its own charge. Each study below is a make target that runs `signoff sim` with fixed seeds (sample n is drawn with seed n), so every figure repeats exactly. The targets use at most three ngspice processes at once, one thread each, and are limited by sample counts.

| Target | Bench | Samples | Wall time of the recorded run |
|---|---|---|---|
| `make column_read_mismatch` | `benches/column_read.py` and `benches/offset.sp` (`studies/column_read.toml`) | 100 at slow_cold and 100 at sf_cold | 4 min (offset) and 43 min (column) |
| `make replica_sweep` | `benches/column_read.py`, replica only | 50 for each of six replica capacitors at slow_cold | 21 min, and 8 min for the integration |
| `make leakage_mismatch` | `benches/leakage.py` (`studies/leakage_mismatch.toml`) | 5 at fast_hot | 60 min |
| `make read_drift` | `benches/read_drift.py` (`studies/read_drift.toml`) | 20 at fast_hot and fs_hot | 7 min |
| `make read_margin` | `benches/snm.py` (`studies/read_drift.toml`) | 100 at each of the five corners | 5 min |

The column study took 43 minutes on a shared machine, over the 30 minutes that a study should take. A sample costs about 36 s of CPU (two stored values, each with a sense pass and an open pass), so 200 samples on three processes cannot be much shorter. The leakage study holds 5 samples, because each sample is eight macro runs of about 2.5 minutes, and 20 samples would take more than two hours on three processes.

Every figure below comes from the schematics with estimated wire loads, except that the leakage study uses the extracted column, as the leakage bench of `signoff/doolim.toml` does. The run folders are in `build/studies/`, which is not committed. Each target writes its summary there too (for example `build/studies/column_read_mismatch_11um.txt`).

## Column read

### Testbench

`benches/column_read.py` reads row 15 of one column while the other fifteen rows hold the opposite value, so their leakage works against the read. The column carries a column-level copy of the read path of `doolim_timing`:

- the replica row driver and its wordline loads;
- the replica bitline RBL with four `doolim_repread` stacks, 10 fF of wire, cap_cmim Xcrbl (11 x 11 um, as in `netlist/doolim_timing.sp`) and ten precharge devices;
- the trip inverter, the SAE drivers of the half-selected group with the seven other sense amplifiers of that group as their load;
- the sensed and write-phase gates.

Row 15 has its own row driver with the access gates of the other fifteen columns on WL15 and WWL15. The bit I/O and the sibling column's precharge sit on the bitlines. Every device, the capacitors included, draws its own mismatch from the kit's mismatch libraries.

The study simulates the column's schematic (`netlist/doolim_column.sp`, with its 10 fF bitline estimate). The macro benches now use the extracted column, whose bitlines carry 16.5 fF of wiring, so a real bitline swings more slowly than here and the misread fractions below are optimistic for the drawn column. The study has not been rerun on the extracted column.

Each sample runs both stored values, each in two passes:

| Pass | What happens | What is recorded |
|---|---|---|
| sense | The column is half-selected by a write. SAE fires from the replica, the sense amplifier resolves, and the write phase writes its result back. | WL to SAE, the bitline difference at SAE, the value read (the pair once sensed), the cell after the access |
| open | The same access with SAE held off | The bitline difference every 5 ns for 1200 ns after WL |

A read is wrong when the pair has not split by half the supply in the direction of the stored value. A write-back is wrong when the cell holds the opposite value after the access. The sense amplifier's offset is taken from the offset bench (`benches/offset.sp`) over 100 samples at each corner, with the same seeds.

### Results with the 11 um replica

Run: `make column_read_mismatch`, 2026-12-25 (offset 00:56 to 01:00 UTC, column 01:05 to 01:48 UTC).

| Figure | slow_cold | sf_cold |
|---|---|---|
| WL to SAE, nominal | 854.2 ns | 241.3 ns |
| WL to SAE over the samples, mean and sigma | 850.8 ns, 134.9 ns | 240.9 ns, 34.8 ns |
| WL to SAE, shortest and longest sample | 509.8 ns, 1220.2 ns | 151.7 ns, 340.2 ns |
| Bitline difference at SAE, nominal | 269.3 mV | 292.9 mV |
| Bitline difference at SAE, worst sample | 47.0 mV (sample 97, stored 1) | 69.4 mV (sample 5, stored 1) |
| SA offset, mean and sigma | 0.21 mV, 8.56 mV | 0.21 mV, 8.57 mV |
| SA offset, mean plus three sigma | 25.9 mV | 25.9 mV |
| Wrong reads | 0 of 200 | 0 of 200 |
| Wrong write-backs | 0 of 200 | 0 of 200 |
| Sigma of ln(read current), from the bitline slope 50 to 150 ns after WL | 0.680 | 0.491 |
| Macros with a bit that misreads, lognormal fit | 0.58 % | 0.035 % |
| Macros with a bit that misreads, normal fit | 92.8 % | 58.4 % |

The worst sample's difference at SAE is 1.8 times the offset's three-sigma point at slow_cold and 2.7 times at sf_cold, and none of the 400 reads or write-backs went wrong.

### Misread probability

`studies/read_yield.py` turns the samples into the fraction of macros that hold at least one bit that misreads. It uses three distributions, each a Gaussian fit:

- the bitline difference of a cell at a given time after WL, as a Gaussian in its logarithm (a lognormal), fitted to the lower half of a normal probability plot of the 200 open-pass records (both stored values pooled);
- the sense amplifier's offset, as a Gaussian in millivolts;
- WL to SAE, as a Gaussian in its logarithm, because the replica time goes as one over a lognormal current.

A stored 1 misreads when its difference is below the offset, a stored 0 when its difference is below minus the offset. The sixteen bits of a column share one sense amplifier, and the 256 bits of a macro share one replica, so the script integrates over the offset for each column and over the replica time for each macro. The read current in subthreshold is lognormal, and the fit to the lower half follows the weak tail that misreads. A plain Gaussian fit of the difference is printed beside it, but it is not a usable estimate: it puts a few percent of cells below zero difference, which a read cannot produce, and so it reads 93 % at slow_cold.

At slow_cold the distributions imply that 0.58 % of macros hold a bit that misreads, almost six times the 0.1 % of the read-yield rule. At sf_cold it is 0.035 %. The same samples give these fractions when the offset or the replica median is moved (slow_cold, replica log sigma 0.161 as measured):

| SA offset sigma | Replica median 840 ns (measured) | Replica median 600 ns (bitline budget) | 840 ns, replica without spread |
|---|---|---|---|
| 8.56 mV (measured) | 0.58 % | 3.7 % | 0.34 % |
| 6 mV | 0.093 % | 0.77 % | 0.046 % |
| 4 mV | 0.0094 % | 0.10 % | 0.0037 % |

The offset dominates. A cell that is 4.5 sigma weak still moves its bitline by about 10 mV by the median SAE time, so the question is how often the offset exceeds that. The replica's own spread (sigma 0.161 in its logarithm, 135 ns at slow_cold) raises the fraction from 0.34 % to 0.58 %.

### Replica setting

Run: `make replica_sweep`, 2026-12-25 (01:54 to 02:15 UTC for the simulations). It repeats the sense pass of a stored 0 at slow_cold with 50 samples for each side of Xcrbl, and integrates each setting's replica times against the bitline and offset samples of the column study. A setting meets the read-yield rule when at most 0.1 % of macros hold a bit that misreads and a nominal bitline has swung at least 100 mV at SAE. The access target of 1.2 us leaves the bitline 600 ns from WL to SAE (1.2 us less 0.25 us of precharge, 0.15 us of decoder and 0.2 us of latch and output).

| Xcrbl side (um) | WL to SAE, nominal (ns) | Mean (ns) | Sigma (ns) | Nominal difference at SAE (mV) | Macros that misread, lognormal | Meets the rule | Within 600 ns |
|---|---|---|---|---|---|---|---|
| 6 | 413.3 | 418.4 | 80.7 | 141.2 | 19.3 % | no | yes |
| 8 | 564.2 | 568.9 | 96.7 | 194.3 | 5.2 % | no | yes |
| 10 | 749.1 | 753.6 | 119.6 | 245.3 | 1.19 % | no | no |
| 11 | 854.2 | 858.0 | 133.4 | 269.3 | 0.53 % | no | no |
| 12 | 967.0 | 970.3 | 148.7 | 294.4 | 0.23 % | no | no |
| 13 | 1087.2 | 1090.2 | 165.5 | 321.6 | 0.093 % | yes | no |

Every setting gives a nominal bitline well over 100 mV at SAE, so the misread fraction alone decides. The smallest replica that meets the rule is Xcrbl 13 x 13 um, with a nominal WL to SAE of 1087 ns. It does not fit the access target, and with the budgets above its nominal access would be about 1.69 us, over the specification's 1.5 us. No setting meets the rule and the access target together. The 11 um row of the sweep (50 samples) gives 0.53 % against 0.58 % from the 100 samples of the column study. The open pass records only 1200 ns after WL, and a later replica time is read at the end of the record, which understates its difference. The 12 and 13 um rows are therefore slightly pessimistic.

### What this means for the design

At slow_cold the read-yield rule and the access target cannot both be met with the present cell and sense amplifier. The replica of `netlist/doolim_timing.sp` (Xcrbl 11 x 11 um) gives 0.58 % of macros with a bit that misreads, and its nominal WL to SAE of 854 ns is 254 ns over the bitline budget. Its nominal access is about 1.45 us by the budgets, inside the specification's 1.5 us but over the 1.2 us target. Note that the access estimates in this section add the budgets of the other steps to the measured WL to SAE. They are not a measured access time. A later run of the access bench at slow_cold, with a shortened control path and this replica, measured Q at 1,422.6 ns after the falling edge of the second of two reads (`doc/design_notes.md`, Slow control path at slow_cold).

The replica's own spread is large. Four stacks give a sigma of 0.16 in the logarithm of the replica time, 135 ns at slow_cold, and the latest of 100 samples took 1220 ns, which would put that macro's access near 1.8 us. The replica spread goes as one over the square root of the number of stacks, so sixteen stacks with a four times larger capacitor would halve it. That alone brings the fraction at 11 um from 0.58 % toward 0.34 % (the column for a replica without spread above), which is not enough.

The sense amplifier's offset decides the yield. Its sigma of 8.6 mV is inside the specification's 15 mV, but the rule needs about 4 mV at the 600 ns budget, or about 6 mV with today's 840 ns median. An input pair with four times the gate area would halve the sigma, but its gates load the bitlines (F2), which slows every read. A lower spread of the read current (sigma 0.68 in its logarithm at slow_cold) is the other lever. The read buffer is at the minimum length for its leakage, which is the largest term of the array budget.

These are findings for `netlist/doolim_timing.sp` and the cells, which this study does not change:

- Keep Xcrbl at 11 um for now. A smaller capacitor fits the budget but misreads in 5 % (8 um) to 19 % (6 um) of macros, and 13 um meets the rule but not the access limit.
- The replica needs more stacks to cut its spread, or the access at slow_cold will spread by several hundred nanoseconds from macro to macro.
- Meeting the rule needs a sense amplifier with an offset sigma of about 4 to 6 mV, or a read path with less current spread, and that choice changes the bitline load and the leakage budget.

At sf_cold the same replica fires after 241 ns with 293 mV of nominal difference, and 0.035 % of macros misread, so the rule is met there with room to spare.

## Standby leakage

The array budget at fast_hot (400 pA a bit, design target 360 pA) is a mean over 256 cells whose off currents are lognormal, so mismatch raises the mean above the nominal figure. F7 estimates 1.26 times for the read buffer's 195 pA term. The study runs the leakage bench of `signoff/doolim.toml` unchanged (`benches/leakage.py`): the idle macro with the extracted column, the clock held high and then low for 40 us each with no clock edge, booster off, for four data patterns. Its figure is the per-bit VDDA current, the mean over both stored values of the worse pattern class and clock stop. VDDA also feeds the replica bitlines and replica cells of `doolim_timing`, so their leakage is in the figure.

### Results

Run: `make leakage_mismatch`, 2026-12-25 (14:03 to 15:03 UTC), 5 samples at fast_hot, at commit 370b222 with `studies/leakage_mismatch.toml` including `signoff/doolim.toml` (its own copy of the cell list lacked doolim_rowrail, and the study stopped at once with "unknown subckt"). This is the first run with the sense amplifiers on VDD (`doc/design_notes.md`, Sense amplifiers on a floating VDD).

| Run | Array (pA a bit) | Periphery (nA) | Pattern and clock stop of the figure | Patterns with the excess |
|---|---|---|---|---|
| nominal | 363.73 | 351.93 | checkerboard, high | none |
| sample 1 | 662.19 | 585.14 | uniform, high | zeros, high (925.6) |
| sample 2 | 426.02 | 385.53 | checkerboard, high | none |
| sample 3 | 790.37 | 546.44 | uniform, low | zeros, ones and checker, low (782.6 to 810.6) |
| sample 4 | 976.18 | 553.74 | checkerboard, low | every pattern, low (950.0 to 984.8) |
| sample 5 | 1,079.18 | 685.97 | checkerboard, high | ones, checker and inverse, high (1,067.8 to 1,087.9) |
| mean of the samples | 786.79 | 551.36 | | |

Every sample is over the 400 pA limit, and the mean of the five is 2.2 times the nominal figure. Without the excess each sample sits between 379.5 and 440.8 pA a bit, 4 to 21 % over nominal, which is the rise that the lognormal spread of the cells' off currents predicts. Four samples carry about 400 to 680 pA a bit more (100 to 175 nA on VDDA) in some runs of the bench. The excess is nearly the same size in every run where it appears, appears with the clock stopped high in some samples and low in others, and appears or not between data patterns of the same sample (sample 3 has it in three patterns with the clock low and not in the fourth). A current that switches on and off between otherwise alike runs points at a node that settles in one of two states at the start of each run, in a structure shared by the whole array on VDDA (the precharge replica pair, the replica bitline and the replica write cell of `doolim_timing`). The path has not been found yet.

The run before the fix (2026-12-25, 02:49 to 03:31 UTC, with the sense amplifiers on a floating node) gave 363.71 pA nominal and 425.98, 434.46, 869.83, 957.42 and 981.70 pA a bit for the five samples (mean 733.88 pA), with the excess in samples 1, 3 and 5.

An earlier attempt on 2026-12-25 (01:49 to 01:54 UTC) used the leakage bench as it stood before it dropped its clock edges. With mismatch, samples 1 and 2 stopped with "timestep too small" at 46.1 and 46.3 us, 2 us after the clock fell, and gave no figure. Its clock-high stop had already measured 383.6 and 400.8 pA a bit for the all-zeros pattern. That bench no longer exists, and the attempt was stopped.

The leakage row is met by the nominal macro only. With mismatch the array exceeds the specification's 400 pA in every sample, so the row needs both the switching path above found and removed and about 10 % taken from the cells' nominal leakage.

## Read-state drift

In the read state (WL high, WWL low) the node that stores 0 loses its pull-down path through N3 to N7, and its cut-off PMOS sits at a gate-source voltage of zero, so the 0 is held by its own charge (F12). The read state lasts from WL to the end of the access. The access normally ends itself once Q is latched, and the rising edge ends it at the latest, so no read state can last longer than the 2 us low half of the clock. The study holds the read state for exactly that bound.

### Testbench

`benches/read_drift.py` uses the column deck of the column study in its read pass: row 15 is read and its sense amplifier fires, nothing is written back, and the access is held for 2.2 us so that WL stays high for at least 2 us. The drift is the rise of the node that stores 0, from its level before the access (where WWL has not fallen yet) to its highest point within 2 us after WL. A flip is counted when that node is above half the supply after the access. Both stored values are run, and the larger drift of the two is the figure.

### Results

Run: `make read_drift`, 2026-12-25 (02:36 to 02:43 UTC), with 20 samples at each corner.

| Figure | fast_hot | fs_hot |
|---|---|---|
| Drift of the stored 0 over 2 us, nominal | 20.2 mV | 0.18 mV |
| Drift over the samples, mean and sigma | 26.2 mV, 9.1 mV | 0.27 mV, 0.13 mV |
| Drift, smallest and largest sample | 8.7 mV, 47.3 mV (sample 2) | 0.14 mV, 0.58 mV |
| Cells flipped | 0 of 40 reads | 0 of 40 reads |
| Runs stopped | 0 of 42 | 0 of 42 |

At fast_hot the stored 0 climbs by at most 47 mV of the 550 mV supply, far from the trip point of the cell, and no cell flipped. At fs_hot the node does not move.

An earlier run of the same samples with the kit's default tolerances (2026-12-25, 02:25 to 02:28 UTC) gave different results. In that run, 13 of 20 samples at fast_hot and 3 of 20 at fs_hot stopped with "timestep too small" at the end of the precharge (node `preb`, 315 ns), and sample 18 at fast_hot flipped its cell with either stored value about 200 ns after the access started. It also took the drift from the level at WL, which hides a dip of about 15 mV that WL couples into the node. With `reltol=1e-4` and `trtol=0.3` in `studies/read_drift.toml` every run went through and sample 18 holds its data (drift 34.4 mV). The flip is therefore taken as numerical. This has not been proven, for example by a third run at a still smaller tolerance.

### Static margin of the read state

Run: the snm step of `make read_drift` as it stood on 2026-12-25 (02:28 to 02:33 UTC), which is now `make read_margin`, with 100 samples at each corner at the corner's supply. That run used `studies/read_drift.toml` before the tolerance options were added to it. The snm bench is a DC sweep.

| Corner | Nominal | Mean | Sigma | Mean minus three sigma |
|---|---|---|---|---|
| typical | 13.4 mV | 8.3 mV | 9.05 mV | -18.8 mV |
| slow_cold | 82.3 mV | 77.6 mV | 5.44 mV | 61.3 mV |
| fast_hot | 0 mV | -4.7 mV | 7.48 mV | -27.1 mV |
| sf_cold | 0 mV | -3.1 mV | 3.1 mV | -12.4 mV |
| fs_hot | 46.4 mV | 34.9 mV | 16 mV | -13.3 mV |

The read state has no static margin at four of the five corners once mismatch is counted, as F12 found. A stored 0 in the read state is therefore held dynamically, and the drift study shows that the hold lasts through the longest read state with a wide margin. Read margin equals hold margin only for as long as the access bounds the read state. Note that the hold margin of the same run stays at least 129.4 mV (mean minus three sigma, sf_cold, 0.45 V).
