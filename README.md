# Doolim

Doolim is a 256-bit (16 by 16) near-threshold SRAM hard macro for the always-on sample buffer of a wearable ECG patch. It is built in the IHP SG13G2 low-voltage MOS devices and runs from one supply of 0.45 to 0.55 V at 250 kHz over 0 to 70 C. The bitcell is a 12T cell with self-adaptive leakage cut-off, after "A 200 mV low leakage current subthreshold SRAM bitcell in a 130 nm CMOS process" (section 2). A wordline booster lifts both wordlines of a written row, and the macro finds its own boost code at power-up.

The whole circuit is in transistors. The bit column is drawn (`doc/layout.md`), and every bench that contains it simulates its extracted netlist. The other blocks are simulated from schematics with estimated wire loads.

## Block diagram

```
            A[4:1]            CLK  CE  WE                      CODE[2:0]
              |                 |   |   |                          |
     +--------v--------+   +----v---v---v----+   BOOST   +---------v---------+
     | doolim_decoder  |<--| doolim_timing   |---------->| doolim_booster    |
     | 16 x rowdrv     |   | replica column  |           | 7 cap_cmim units  |
     +--------+--------+   +--+---+---+---+--+           +---------+---------+
              | WL[15:0]      |PRE|SAE|WDEN                        | VBOOST
              | WWL[15:0]     |   |   |                             | (row-driver rail)
     +--------v---------------v---v---v------------------------------------------+
     | doolim_array: 16 x doolim_column (16 bitcells, precharge, write-back SA),  |
     | and doolim_sdone, the sense-done detector                                  |
     +----------------------------------+----------------------------------------+
                                        | BL, BLB, SA outputs
                          +-------------v-------------+
                          | 8 x doolim_io: write      |<-- D[7:0], A[0]
                          | drivers, mux, output latch|--> Q[7:0]
                          +---------------------------+
     doolim_cal (SystemVerilog): owns CE, WE, A, D and CODE until READY
```

## Results

"CI" below is `.ci/run` on a clean clone of commit 52013e4 with an empty HOME, on 2026-12-25. It ended in SIGNOFF OPEN for `signoff/doolim.toml` (17 of 24 specification items met, both planted faults caught) and SIGNOFF PASS for `signoff/doolim_column.toml`. Its wall time was 28.3 min on the 8-core machine, and its processes used 9,159 s of CPU (2.54 h). "Extracted" marks a figure from a bench that simulates the extracted column, "schematic" one from schematics with estimated wire loads only, "model" one from the real-number model, and "logic" one from the logic's own runs in Icarus or the OpenROAD flow.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Netlist |
|---|---|---|---|---|---|---|---|
| whole_typical, whole_corners: bit errors | 0 | stopped at 22.20 us (NaN) | stopped at 207.5 ns (NaN) | stopped at its first time point (NaN) | stopped at 14.30 us (NaN) | stopped at 76.5 ns (NaN) | extracted |
| pattern_slow_cold, access_slow_cold | 0, 1.5 us | | not measured (NaN) | | | | extracted |
| macro_iterations: iterations a cycle | 400 | not measured (7,009 iterations in 22.2 us) | not measured (1,648 in its first cycle) | not measured (211) | not measured (4,024 in 14.3 us) | not measured (395) | extracted |
| pattern_040: bit errors (stretch, 0.40 V) | 0 | stopped at 14.40 us (NaN) | | | | | extracted |
| leakage_fast_hot, leakage_typical: array leakage (pA a bit) | 400, 100 | 4.68 | | 363.73 | | | extracted |
| leakage_periphery: periphery leakage (nA) | reported | 5.65 | | 351.93 | | | extracted |
| hold_snm: mean minus 3 sigma at 0.45 V (mV) | 50 | 164.1 | 160.7 | 151.7 | 129.4 | 129.4 | schematic |
| sa_offset: sigma (mV) | 15 | 9.74 | 9.62 | 9.90 | 9.63 | 9.86 | schematic |
| active_power (nW) | 250 | stopped at 11.08 ns (NaN) | | | | | extracted |
| lone_read_fast_hot, low_clock_fast_hot: bit errors | 0 | | | 0, 0 | | | extracted |
| one_read: bit errors in two reads | 0 | 0 (by hand) | 0 | 0 (by hand) | 0 (by hand) | 0 | extracted |
| one_read_access_slow_cold: falling edge to Q (ns) | 1500 | 121.4 (by hand) | 1,422.6 | 39.7 (by hand) | 417.1 (by hand) | 151.7 (by hand) | extracted |
| one_read_swing: bitline difference at SAE (mV) | 100 | 402.8 (by hand) | 240.1 | 397.2 (by hand) | 268.3 (by hand) | 347.8 | extracted |
| booster_droop: droop at code 7 (mV) | 20 | 1.44 | 0.47 | 14.73 | 1.10 | 3.73 | schematic |
| booster_step_code7: step at code 7 (mV) | 150 | | 246.8 | | 235.3 | 219.4 | schematic |
| column_read: read errors (`signoff/doolim_column.toml`) | 0 | 0 | 0 | 0 | | | extracted |
| powerup_left_on, powerup_first_read: after a ramp from 0 V | 0, 0 | | 0, 0 | 0, 0 | | | extracted column 0 |
| model_access: model against the transistors (%) | 15 | 1.0 (make model) | 5.1 (make model) | 1.3 (make model) | 11.1 (make model) | 1.9 (make model) | model, extracted |
| logic_bench, logic_reset: failures, unknown outputs | 0, 0 | 0, 0 | | | | | logic |
| flow_violations, flow_slack_slow, flow_slack_fast (ns) | 0, 0, 0 | 0, 0.3997, 0.1701 | | | | | logic |

"By hand" marks the access bench run once at a corner that CI does not run, with `signoff sim signoff/doolim.toml access --corner C` at commit 370b222 (2026-12-25, `doc/design_notes.md`, Slow control path at slow_cold). CI runs it at slow_cold only, for CPU time. "make model" marks the model bench, which runs outside CI for the same reason: its run of 2026-12-25 (19:17 to 19:36 UTC) is in `doc/model.md`, and the datasheet is `doc/datasheet.md`. The flow's slack is taken at the kit's Liberty corners of 1.08 and 1.32 V, not at the macro's supply (`doc/flow.md`).

Every run marked NaN stopped with "timestep too small" and NaN in the Newton solution. The 10 fF that `cshunt` once put on every node hid this, and it is not in any deck now. What was tried, and why the cause lies in how ngspice evaluates the kit's compiled PSP model, is in `doc/design_notes.md` (NaN in the unshunted runs, and Newton step of 2.4 kV at the input registers' keepers). A charge tolerance of 1e-16 C (chgtol) carries a run through, at about 3,100 to 3,500 iterations a cycle. The lone and access benches, with two accesses each, use it. The macro and power benches, with about 105 and 80 cycles, would take hours a corner with it, so they keep the default and stop in CI. The leakage bench holds the clock stopped high or low for its whole run with no clock edge, and it runs through.

Only the selected row is lifted by the booster. At 0.45 V code 7 lifts its WWL by 235.7 mV at sf_cold and 247.4 mV at slow_cold, about 36 mV a code from code 2 on, and the droop at code 7 is at most 14.8 mV, at fast_hot (`make booster` on 2026-12-25). Over 100 mismatch samples the boost that a write needs has a sigma of 20.1 mV at sf_cold, so two guard units are kicked on every write outside word 31 (`make write_margin`, `doc/booster.md`).

The read state (WL high, WWL low) has almost no static margin. Over 100 samples its read_mv, mean minus three sigma, is -18.8 mV at typical, 61.3 mV at slow_cold, -27.1 mV at fast_hot, -12.4 mV at sf_cold and -13.3 mV at fs_hot (`make read_margin`, 2026-12-25). A stored 0 is therefore held by its charge while a row is read, and over the longest read state (2 us) it rises at most 47.3 mV at fast_hot in 20 samples (`make read_drift`, `doc/studies.md`).

The mismatch studies (`doc/studies.md`) found two design limits that stay open. At slow_cold, 0.58 % of macros would hold a bit that misreads with the present replica, against the 0.1 % target, and the smallest replica that meets the target gives an access of about 1.65 us with the present control path (estimate: WL at 344 ns, 1,087 ns from WL to SAE and 219 ns from SAE to Q, from the access bench at slow_cold, `doc/design_notes.md`, Slow control path at slow_cold). With mismatch the array leakage at fast_hot was 426 to 1,079 pA a bit over five samples, against 363.7 pA nominal (`make leakage_mismatch` at 370b222).

Open items, with their reasons, are in `signoff/pending`.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Periphery, 0.45 to 0.55 V |
| VDDA | supply | Bitcells and precharge, tied to VDD outside the macro |
| VSS | supply | Ground |
| CLK | in | 250 kHz, 50% duty |
| RST_N | in | Asynchronous reset of the calibration logic, active low. Its release starts calibration. |
| CE, WE | in | Access request and write, sampled at the rising edge of CLK once READY is high |
| A[4:0] | in | Word address. A[4:1] selects the row and A[0] the column of each bit pair. |
| D[7:0] | in | Write data |
| Q[7:0] | out | Read data, valid at the first rising edge after the request |
| READY | out | Calibration has ended and the code is locked |
| CAL_FAIL | out | No code passed, or only code 7 did. CODE is then 7. |
| CODE[2:0] | out | The locked boost code, for test |
| CAL_REQ | in | Recalibration request, which keeps the data of row 15 (`doc/logic.md`) |
| FORCE, FORCE_CODE[2:0] | in | Test input that locks FORCE_CODE instead of searching (`doc/logic.md`) |

## Operation

A request is sampled by the calibration logic at a rising edge of CLK and driven to the core, which captures CE, WE, A and D at the next falling edge. Each access then runs by itself, and every step ends on a replica of what it waits for. The precharge starts at the falling edge and ends when a replica bitline pair, loaded like a real one, is back at VDDA. A latch holds that state until the next rising edge, so one access has exactly one precharge. The selected row's WWL is taken low from the start of the precharge, while its WL is still low, until the replica WL is down again, and its WL rises once the precharge is done and the replica WWL is down. A replica bitline, pulled by four replica read stacks from the replica row, fires the sense amplifiers. A read opens the output latch once every fired sense amplifier has resolved, and a replica output latch ends the access. A write drives the selected columns from the start of the access, fires the sense amplifiers of the eight half-selected columns only, so that they write their own data back, then raises WWL and lifts VBOOST by the step of the locked code. A replica cell written beside the selected row ends the write. A rising edge also ends an access that is still running. Between accesses the precharge is off and the bitlines float, so a stopped clock, high or low, leaves the array in standby.

After reset the logic writes a checkerboard to word 31, reads it back, then does the same with the inverse, for each code from 0 upward. It locks the lowest code with no wrong bit plus one. If no code passes, or only code 7 does, CAL_FAIL is set and code 7 is locked. User requests are ignored until READY.

## Building and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with its d_cosim and Icarus Verilog support, xschem, Yosys, KLayout, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges the figures against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (`signoff/pending`).

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/`, compiles the logic for d_cosim, synthesises it to the kit's standard cells, draws the column and runs the project's rule scripts on it |
| `make test` | Runs the tests of the measurement scripts and the logic |
| `make check` | Runs `signoff run` on `signoff/doolim.toml` (every bench at every corner of its rows) and on `signoff/doolim_column.toml` (the drawn column) |
| `make booster` | Booster steps and droop at the five corners (`doc/booster.md`) |
| `make column_read_mismatch` | Column read with mismatch at slow_cold and sf_cold, and the misread fraction it implies (`doc/studies.md`) |
| `make replica_sweep` | Replica capacitor sweep at slow_cold against the read-yield rule (`doc/studies.md`) |
| `make leakage_mismatch` | Standby leakage with mismatch at fast_hot (`doc/studies.md`) |
| `make read_drift` | Drift of a stored 0 over the longest read state at fast_hot and fs_hot (`doc/studies.md`) |
| `make read_margin` | Static margin of the read state at the five corners, with mismatch (`doc/studies.md`) |
| `make write_margin` | Boost that a write needs over 100 mismatch samples at slow_cold and sf_cold (`doc/booster.md`) |
| `make model` | Block runs and parameter files of the real-number model at the five corners, and the model against a transistor read of the macro (`doc/model.md`) |
| `make flow` | The calibration logic through the stock OpenROAD flow (`doc/flow.md`) |

`.ci/run` installs what it needs and runs `make` and `make test`, then `signoff run` on every configuration in `signoff/` (the `*.limits.toml` files are included by them). The crossing runs (`doc/crossings.md`), the mismatch studies (`doc/studies.md`) and the model's comparison with the transistors (`doc/model.md`) run outside CI.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `netlist/` | SPICE levels: column, array (typed out by `gen_array.py`), decoder, booster, timing, analog top |
| `rtl/` | calibration logic |
| `model/` | real-number model of the core, and the macro model around the calibration logic |
| `benches/` | ngspice decks and their Python measurements |
| `flow/` | Yosys script and the standard-cell netlist writer for the power bench, and the OpenROAD flow script of the logic |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `studies/` | configurations and scripts of the mismatch studies and of the model's comparison |
| `tests/` | pytest tests, with the inputs they write in `tests/cases/` |
| `doc/` | datasheet, design review, design notes, booster results, mismatch studies, model, logic and flow |
