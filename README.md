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
     | doolim_array: 16 x doolim_column (16 bitcells, precharge, write-back SA)   |
     +----------------------------------+----------------------------------------+
                                        | BL, BLB, SA outputs
                          +-------------v-------------+
                          | 8 x doolim_io: write      |<-- D[7:0], A[0]
                          | drivers, mux, output latch|--> Q[7:0]
                          +---------------------------+
     doolim_cal (SystemVerilog): owns CE, WE, A, D and CODE until READY
```

## Results

Figures are from schematics with estimated wire loads. "CI" is `.ci/run` on a clean clone of commit 2bab417 with an empty HOME, which ended in SIGNOFF OPEN with 7 of 16 specification items met. Its wall time was 100 min (6,009 s), of which `signoff run` took 5,907 s.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Run |
|---|---|---|---|---|---|---|---|
| whole_typical, whole_corners: bit errors | 0 | 0 | 256 (CAL_FAIL, no access time) | stopped at 2.01 us (NaN) | stopped at 74.9 us (NaN) | stopped at 184.2 us (NaN) | CI |
| pattern_040: bit errors (stretch, 0.40 V) | 0 | 0 | | | | | CI |
| access_slow_cold: read access (us) | 1.5 | 0.387 (1.474 at 0.40 V) | not measured | | | | CI |
| locked code | | 1 (1 at 0.40 V) | 7 | | | | CI |
| leakage_fast_hot, leakage_typical: array leakage (pA a bit) | 400, 100 | 5.13 | | 340.53 | | | CI |
| leakage_periphery: periphery leakage (nA) | reported | 4.871 | | 293.914 | | | CI |
| hold_snm: mean minus 3 sigma at 0.45 V (mV) | 50 | 164.1 | 160.7 | 151.7 | 129.4 | 129.4 | signoff sim snm; CI worst 129.43 |
| sa_offset: sigma (mV) | 15 | 9.74 | 9.63 | 9.91 | 9.64 | 9.86 | signoff sim offset; CI worst 9.914 |
| active_power (nW) | 250 | 226.2 | | | | | CI |
| lone_read_fast_hot: bit errors | 0 | | | 0 | | | CI |
| low_clock_fast_hot: bit errors after 1 ms of low clock | 0 | | | 0 | | | CI |

At slow_cold the first calibration access raises WL15 too late for SAE to fire before the rising edge, so every code fails and the run ends at CAL_FAIL after 34 cycles. The runs marked NaN stopped with "timestep too small" (`doc/design_notes.md`). The macro run at typical ran 98 min on one thread for 79 cycles, 176,547 iterations and 44,497 time points, so 2,235 iterations and 75 s a cycle with eight runs sharing the machine. Active power includes the 10 fF that the bench adds to every node (cshunt), so it reads high.

In that CI run `.ci/run` itself exited 1, because it compared the whole last line of `signoff run` with the bare words SIGNOFF OPEN. The comparison now takes the verdict at the start of the line. The same run also met active_power while the row was still on the pending list, and the row has been removed since. Neither change was followed by another whole CI run.

Only the selected row is lifted by the booster. At 0.45 V code 7 lifts its WWL by 235.7 mV at sf_cold and 247.4 mV at slow_cold, about 36 mV a code from code 2 on, and the droop at code 7 is at most 14.8 mV, at fast_hot (`make booster` on 2026-12-25). Over 100 mismatch samples the boost that a write needs has a sigma of 20.1 mV at sf_cold, so two guard units are kicked on every write outside word 31 (`make write_margin`, `doc/booster.md`).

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

## Operation

A request is sampled by the calibration logic at a rising edge of CLK and driven to the core, which captures CE, WE, A and D at the next falling edge. Each access then runs by itself, and every step ends on a replica of what it waits for. The precharge starts at the falling edge and ends when a replica bitline pair, loaded like a real one, is back at VDDA. A latch holds that state until the next rising edge, so one access has exactly one precharge. The selected row's WWL falls once the replica WL is down and its WL rises once the replica WWL is down. A replica bitline, pulled by four replica read stacks from the replica row, fires the sense amplifiers. A read opens the output latch once every fired sense amplifier has resolved, and a replica output latch ends the access. A write drives the selected columns from the start of the access, fires the sense amplifiers of the eight half-selected columns only, so that they write their own data back, then raises WWL and lifts VBOOST by the step of the locked code. A replica cell written beside the selected row ends the write. A rising edge also ends an access that is still running. Between accesses the precharge is off and the bitlines float, so a stopped clock, high or low, leaves the array in standby.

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

`.ci/run` installs what it needs and runs `make` and `make test`, then `signoff run` on every configuration in `signoff/` (the `*.limits.toml` files are included by them). The crossing runs (`doc/crossings.md`) and the mismatch studies (`doc/studies.md`) run outside CI.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `netlist/` | SPICE levels: column, array (typed out by `gen_array.py`), decoder, booster, timing, analog top |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks and their Python measurements |
| `flow/` | Yosys script and the standard-cell netlist writer for the power bench |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `studies/` | configurations and scripts of the mismatch studies |
| `tests/` | pytest tests, with the inputs they write in `tests/cases/` |
| `doc/` | design review, design notes, booster results, mismatch studies |
