# Doolim datasheet

Doolim is a 256-bit SRAM hard macro for always-on sample buffers, such as the buffer of a wearable ECG patch. It stores 32 words of 8 bits in IHP SG13G2 low-voltage MOS devices and runs from one supply of 0.45 to 0.55 V at 250 kHz over 0 to 70 C. Its 12T bitcell cuts off its own leakage paths, and a wordline booster, whose code the macro finds by itself after reset, lifts the written row so that writes succeed near threshold.

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD | supply | Periphery, 0.45 to 0.55 V |
| VDDA | supply | Bitcells and precharge. Tie it to VDD. It is a separate pin only so that the array's leakage can be measured alone. |
| VSS | supply | Ground |
| CLK | in | 250 kHz, 50 % duty |
| RST_N | in | Asynchronous reset, active low. Release it away from a rising edge of CLK. Its release starts calibration. |
| CE, WE | in | Access request and write enable, sampled at the rising edge of CLK once READY is high |
| A[4:0] | in | Word address |
| D[7:0] | in | Write data |
| Q[7:0] | out | Read data, valid at the first rising edge after the request and held until the next read |
| READY | out | Calibration has ended and user requests are taken |
| CAL_FAIL | out | No boost code passed, or only code 7 did. CODE is then 7. |
| CODE[2:0] | out | The locked boost code |
| CAL_REQ | in | Recalibration request that keeps the data of the calibration row |
| FORCE, FORCE_CODE[2:0] | in | Test input that locks FORCE_CODE instead of searching |

## Operating conditions

| Quantity | Range |
|---|---|
| Supply (VDD = VDDA) | 0.45 to 0.55 V |
| Temperature | 0 to 70 C |
| Clock | 250 kHz, 50 % duty |

## Read and write timing

You present a request at a rising edge of CLK. The macro registers it, and its core runs the access in the low half of the same cycle, from the falling edge. A read's Q is valid at the next rising edge. A write needs no more than the low half.

| Request at rising edge n | Falling edge of cycle n | Rising edge n + 1 |
|---|---|---|
| Read (CE high, WE low) | precharge, wordline, sense, Q latched | Q valid, held until the next read |
| Write (CE and WE high) | precharge, write drivers, half-selected columns written back, row boosted | done |
| No request (CE low) | standby | |

The read access time is the time from the falling edge to Q at half the supply. The slowest is at 0.45 V, slow devices and 0 C, where it must stay within 1.5 us so that Q settles 0.5 us before the rising edge. Between accesses every bitline floats, so a clock stopped high or low leaves the array in standby.

## Calibration

After reset the macro writes a checkerboard (55) and its inverse (AA) to word 31, the word whose cells lie farthest from both the wordline drivers and the sense amplifiers, and reads each back. It does this for each boost code from 0 upward and locks the lowest code that passes, plus one. A search takes four cycles a code, so READY rises 4k + 5 cycles after reset for a lowest passing code k. User requests are ignored until then. If no code passes, or only code 7 does, CAL_FAIL rises and code 7 is locked.

The code is found, and proven, only at the supply and temperature of that moment. If the supply drops or the chip cools after calibration, set CAL_REQ for one cycle while READY is high. The macro then reads words 30 and 31, searches again, and writes both words back before READY returns, so no user data is lost. For test, FORCE held high at the release of reset, or together with CAL_REQ, locks FORCE_CODE without a search. The logic's cases are in `doc/logic.md`.

## Results

Each figure below names the run that made it and whether it comes from the model, from schematics with estimated wire loads, or from a bench that simulates the extracted bit column. CI means `.ci/run` on a clean clone of commit 52013e4 (2026-12-25).

| Quantity | Limit | typical | slow_cold | fast_hot | sf_cold | fs_hot | Source |
|---|---|---|---|---|---|---|---|
| Corner: process, supply, temperature | | tt, 0.50 V, 27 C | ss, 0.45 V, 0 C | ff, 0.55 V, 70 C | sf, 0.45 V, 0 C | fs, 0.45 V, 70 C | |
| Read access, falling edge to Q (ns), two reads | 1500 at slow_cold | 121.4 | 1,422.6 | 39.7 | 417.1 | 151.7 | extracted; CI at slow_cold, by hand at commit 370b222 elsewhere (access bench) |
| Read access, model (ns), against one read of the whole macro | within 15 % | 125.6 | 1,528.5 | 40.2 | 472.6 | 152.6 | model, `make model` (1.0, 5.1, 1.3, 11.1 and 1.9 % off the extracted transistor read) |
| Array standby leakage (pA a bit) | 400 at fast_hot | 4.68 | | 363.73 | | | extracted, CI |
| Periphery standby leakage (nA) | reported | 5.65 | | 351.93 | | | extracted, CI |
| Hold SNM, mean minus 3 sigma at 0.45 V (mV) | 50 | 164.1 | 160.7 | 151.7 | 129.4 | 129.4 | schematic, CI, 100 samples |
| Sense-amplifier offset sigma (mV) | 15 | 9.74 | 9.62 | 9.90 | 9.63 | 9.86 | schematic, CI, 50 samples |
| Boost step at code 7 (mV) | | 247.9 | 246.8 | 246.5 | 235.3 | 219.4 | schematic, `make model` |
| Boost droop at code 7 (mV) | 20 | 1.44 | 0.47 | 14.73 | 1.10 | 3.73 | schematic, CI |
| After a supply ramp from 0 V: lines left on, read errors | 0 | | 0, 0 | 0, 0 | | | extracted column 0 with the periphery, CI (power-up bench) |

The whole-macro runs of calibration and the pattern test do not yet finish in ngspice: they stop with "timestep too small" (`README.md`, Results). The pattern test at slow_cold, active power and the run time of the whole-macro run are therefore not yet measured, and they stand on the pending list (`signoff/pending`).

The calibration logic's timing at 0.45 V comes from transistor runs of the logic, not from the kit's Liberty, which covers 1.08 to 1.65 V only. The stock OpenROAD flow routes the logic with no violation and with positive slack at the Liberty's slow and fast corners (`doc/flow.md`), and that slack says nothing about 0.45 V. The transistor run of the logic at slow_cold is still open.

## Curves

![Boost step against code](booster_steps.png)

The step of the selected row's WWL at each code, from the booster's block run at each corner (`make model`, plotted by `doc/plot_booster.py`). Code 1 adds almost nothing at fast_hot and fs_hot, and from code 2 each code adds 36 to 40 mV.

![Drawn bit column](column_layout.png)

The drawn bit column: sixteen bitcells, the precharge and the write-back sense amplifier, with its latch pair common-centroid (`doc/layout.md`).

The butterfly curves of the bitcell, the access time against supply and the leakage against temperature are not plotted yet. They are on the pending list.
