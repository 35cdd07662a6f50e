# Doolim

Doolim is a 256-bit (16 by 16) near-threshold SRAM hard macro for the always-on sample buffer of a wearable ECG patch. It is built in the IHP SG13G2 low-voltage MOS devices and runs from one supply of 0.45 to 0.55 V at 250 kHz over 0 to 70 C. The bitcell is a 12T cell with self-adaptive leakage cut-off, after "A 200 mV low leakage current subthreshold SRAM bitcell in a 130 nm CMOS process" (section 2). A wordline booster lifts both wordlines of a written row, and the macro finds its own boost code at power-up.

This is a first cut of the whole circuit in transistors. It is simulated from schematics with estimated wire loads. No block is drawn yet.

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

Figures are from schematics with estimated wire loads. The CI run is `signoff run signoff/doolim.toml` on a clean clone of commit de9476f. That run had a fault in the macro bench's clock bridge, which clocked the calibration logic twice a cycle, so every macro figure below comes from a run in which calibration could not write (`doc/design_notes.md`). The bridge is fixed and the macro rows have not been run again since, so they are on the pending list.

| Row | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Run |
|---|---|---|---|---|---|---|---|
| whole_typical, whole_corners: bit errors | 0 | 256 | 256 (run voided) | stopped at 110 us | 256 (run voided) | 256 (run voided) | CI |
| pattern_040: bit errors (stretch, 0.40 V) | 0 | 256 (run voided) | | | | | CI |
| access_slow_cold: read access (us) | 1.5 | 0.39 | no read fired | | 1.08 | 0.56 | CI |
| leakage_fast_hot, leakage_typical: array leakage (pA a bit) | 400, 100 | 5.13 | | 340.55 | | | CI |
| leakage_periphery: periphery leakage (nA) | reported | 4.87 | | 293.9 | | | CI |
| hold_snm: mean minus 3 sigma at 0.45 V (mV) | 50 | 164.1 | 160.7 | 151.7 | 129.4 | 129.4 | signoff sim snm |
| sa_offset: sigma (mV) | 15 | 9.74 | 9.63 | 9.91 | 9.64 | 9.86 | signoff sim offset |
| active_power (nW) | 250 | no value, the script's own check failed (stimulus bridge fault) | | | | | CI |
| lone_read_fast_hot: bit errors | 0 | | | 0 | | | CI |
| low_clock_fast_hot: bit errors after 1 ms of low clock | 0 | | | 0 | | | CI |

After the bridge fix, a 36 us run of the macro bench at typical wrote 00 and FF to word 31, read both back, and locked code 1 with READY at 29 us (a hand-run copy of the bench deck, cut short at 36 us).

The booster's step per code at 0.45 V is 20.3 mV (code 1) to 155.9 mV (code 7) at sf_cold and 22.6 to 168.5 mV at slow_cold (`make booster`, `doc/booster.md`).

A run marked voided printed d_cosim's "time reversal in Icarus Shim VPI" error lines, which signoff takes as an ngspice error. The figure shown is what the measurement script gives on that run's record. That CI run ended in SIGNOFF FAIL, because whole_typical failed and was not yet on the pending list. Its wall time was 3 h 15 min.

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

A request is sampled by the calibration logic at a rising edge of CLK and driven to the core, which captures CE, WE, A and D at the next falling edge. Each access then runs by itself. A precharge pulse of four delay stages equalises the bitlines, the selected row's WWL falls and its WL rises, and a replica column of sixteen dummy cells fires the sense amplifiers when its bitline has fallen. A read latches Q from the selected column of each pair. A write drives the selected columns from the falling edge, fires the sense amplifiers of the eight half-selected columns only, so that they write their own data back, then raises WWL and lifts VBOOST by the step of the locked code. Six delay stages after the replica trips, the access ends itself (WL low, WWL high, BOOST off), and a rising edge ends it too. Between accesses the precharge is off and the bitlines float, so a stopped clock, high or low, leaves the array in standby.

After reset the logic writes a checkerboard to word 31, reads it back, then does the same with the inverse, for each code from 0 upward. It locks the lowest code with no wrong bit plus one. If no code passes, or only code 7 does, CAL_FAIL is set and code 7 is locked. User requests are ignored until READY.

## Building and testing

You need the IHP SG13G2 kit under `$PDK_ROOT`, ngspice with its d_cosim and Icarus Verilog support, xschem, Yosys, Python 3 with NumPy and pytest, and `signoff`, the sign-off command that judges the figures against the specification. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failure is on the pending list (`signoff/pending`).

| Command | What it does |
|---|---|
| `make` | Netlists the xschem leaves into `build/`, compiles the logic for d_cosim and synthesises it to the kit's standard cells |
| `make test` | Runs the tests of the measurement scripts and the logic |
| `make check` | Runs `signoff run signoff/doolim.toml`, every bench at every corner of its rows |
| `make booster` | Booster steps and droop at the five corners (`doc/booster.md`) |

`.ci/run` installs what it needs and runs `make`, `make test` and `make check` in that order.

## Files

| Folder | Contents |
|---|---|
| `cells/` | xschem leaf cells |
| `netlist/` | SPICE levels: column, array (typed out by `gen_array.py`), decoder, booster, timing, analog top |
| `rtl/` | calibration logic |
| `benches/` | ngspice decks and their Python measurements |
| `flow/` | Yosys script and the standard-cell netlist writer for the power bench |
| `signoff/` | sign-off configuration, the locked rows and the pending list |
| `tests/` | pytest tests, with the inputs they write in `tests/cases/` |
| `doc/` | design review, design notes, booster results |
