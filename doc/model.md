# Real-number model

The model of the macro is `model/doolim_model.sv`, with the macro's ports. It holds the calibration logic (`rtl/doolim_cal.sv`) as RTL and a real-number model of the core (`model/doolim_core.sv`). The core captures CE, WE, A and D at the falling edge of CLK, as the core's input registers do, and runs each access from there.

## Equations

A read returns the word after its access time, counted from the falling edge:

t_access = t_front + c_bl * swing / i_read + t_enable + t_latch

| Term | Meaning | Parameter |
|---|---|---|
| t_front | falling edge to the selected WL at half the supply, the precharge included | t_front_ns |
| c_bl | one bitline with its sixteen cells, precharge, sense amplifier and wire | c_bl_ff |
| swing | fall of the read bitline by the time the replica bitline crosses half the supply | swing_mv |
| i_read | read current of one cell, as 1 over the mean of 1/I while its bitline falls through the swing | i_read_na |
| t_enable | replica bitline at half the supply to SAE at half the supply | t_enable_ns |
| t_latch | SAE to Q at half the supply | t_latch_ns |

The sense amplifiers fire from the replica bitline through its trip inverter, a NAND and two drivers, not from the real bitline, so the bitline term runs only to the replica's trip and t_enable carries the rest. At the slow corners the replica bitline falls slowly, and its trip inverter switches well below half the supply, so t_enable also holds that part of the replica's fall (381 ns at slow_cold).

If t_access does not fit the low half of the clock (t_half_ns), Q goes unknown at the rising edge. A write stores its data only where the step of the locked code lifts VBOOST at least as far as the cell needs (boost_mv_0 to boost_mv_7 against need_mv), and otherwise leaves the old word. The supply power over a window is i_standby * VDD plus the energy of one access (e_access_pj) times the access rate (`power_nw`).

## Parameters and their block runs

`benches/model.py` makes one parameter file a corner from block runs, each through the corner's models and the project's netlists. `make model` runs it at the five corners with `signoff sim` on `studies/model.toml` and leaves each file in `build/studies/model/spec/model/CORNER/doolim.params`. No number is carried over from an earlier run.

| Parameter | Block run |
|---|---|
| c_bl_ff | the extracted column in standby, its bitline ramped down by 300 mV at 3 mV/ns; the extra current over that of a flat bitline is c_bl times the slope |
| t_front_ns, swing_mv, t_enable_ns, t_latch_ns, e_access_pj | a read of word 0 with the whole periphery (input buffers, timing, decoder, booster, sense-done detector, I/O) and an array of row 0 alone (`benches/model_rows.inc`, typed by `benches/gen_model_rows.py`), whose rows 1 to 15 are the bitline loads of doolim_bitload; schematic, with estimated wire loads |
| i_read_na | one bitcell with WL high and WWL low, its bitline taken slowly from VDDA down through the swing of the periphery run |
| i_standby_na | two held bitcells, one at each value, after 20 us, times 256, plus the periphery run's VDD current with the clock high |
| need_mv | one bitcell written from 1 to 0 with WL and WWL at VDD plus a boost, in steps of 10 mV, over a 300 ns window |
| boost_mv_0 to boost_mv_7 | the booster bench's deck (`benches/booster.sp`), the WWL step of the selected row at each code |

The model is held to a transistor read of the whole macro with the extracted column, a read of word 0 (FF) at a falling edge 1 us after a start from the stored state of the lone bench (`benches/lone_state.inc`), with a charge tolerance of 1e-16 C. The model bench prints access_ns (model), transistor_access_ns and transistor_swing_mv (extracted), and access_error_pct, which the specification's row model_access holds to 15 %.

## Results

The run is `make model` on 2026-12-25 from 19:17 to 19:36 UTC (`signoff sim -j 5 studies/model.toml model`, all five corners at once), with the block runs and the core model as committed with this page.

| Corner | t_front (ns) | c_bl (fF) | swing (mV) | i_read (nA) | t_enable (ns) | t_latch (ns) | Model access (ns) | Transistor access (ns) | Error (%) |
|---|---|---|---|---|---|---|---|---|---|
| typical | 59.9 | 29.36 | 320.1 | 452.2 | 19.9 | 25.0 | 125.6 | 124.3 | 1.0 |
| slow_cold | 369.7 | 25.21 | 175.1 | 7.80 | 381.3 | 211.7 | 1,528.5 | 1,454.1 | 5.1 |
| fast_hot | 24.0 | 30.41 | 330.4 | 3,325.8 | 4.8 | 8.5 | 40.2 | 40.8 | 1.3 |
| sf_cold | 118.0 | 28.52 | 234.9 | 31.94 | 84.8 | 60.1 | 472.6 | 425.4 | 11.1 |
| fs_hot | 81.1 | 27.73 | 288.5 | 603.6 | 24.1 | 34.1 | 152.6 | 155.5 | 1.9 |

The model meets the 15 % of model_access at every corner. t_front, t_enable and t_latch come from the periphery run (schematic), c_bl from the extracted column, and the transistor access from the whole macro with the extracted column. The periphery run's own read is within 0.8 % of the whole macro's at every corner (123.96, 1,442.38, 40.71, 422.29 and 155.21 ns), so most of the model's error is in the bitline term. Every read of the transistor runs returned FF. The bitline difference at SAE in the whole macro was 391.8, 236.0, 399.3, 258.5 and 340.0 mV.

The write steps (boost_mv_0 to boost_mv_7) are those of the booster bench. need_mv came out at 0 mV at every corner: the nominal cell, written by ideal bitline sources with WL and WWL at VDD for 300 ns, flips without a boost, so the model locks code 1 wherever its cells are nominal. The spread of the boost that a write needs is in `doc/booster.md` (write_margin). i_standby_na is 256 times the mean of the two held cells plus the periphery run's VDD current with the clock high. At fast_hot that is 427 nA, with 249 pA a bit in the cells (63.8 nA) and 363.5 nA in the periphery, against 363.7 pA a bit (93.1 nA) and 351.9 nA in the leakage bench. A held cell with its bitlines at VDDA leaks less than a bit of the leakage bench, whose floating bitlines with mixed data add leakage through the access devices, so the model's standby current is low by about 30 nA at fast_hot.

A first form of the model, without t_enable and with the cell current read before its stack nodes had settled, was 10.5 % short at typical, 11.2 % at fast_hot and 15.6 % at fs_hot (`doc/design_notes.md`, Model short at the fast corners).

## Running it

`make model` takes about twenty minutes on five cores. One corner took 964 to 1,144 s on one core, of which the transistor read of the whole macro is about 600 s and the periphery run about 230 s. Five corners add about 5,300 CPU seconds, and with them a CI run would take about four CPU hours against its three, so the model bench runs outside CI, and model_access stays on the pending list with the figures above. The booster plot of the datasheet is drawn from these parameter files by `make datasheet-plots`. `tests/test_model.py` holds the bench script and the core model to known answers, and fails them on a crashed block run, a missing value, a wrong read or an unreadable parameter file.
