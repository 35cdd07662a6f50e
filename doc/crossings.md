# Crossing runs

The specification's corners pair slow devices with cold and low supply, and fast devices with hot and high supply. These runs take each block's shortest bench to the crossings that the ranges also allow. They are run outside CI from `studies/crossings.toml`, which adds three corners to the locked ones:

| Corner | Devices | Supply | Temperature | Passives (res, cap) |
|---|---|---|---|---|
| fast_hot_045 | ff | 0.45 V | 70 C | bcs, bcs |
| fast_cap_wcs | ff | 0.55 V | 70 C | bcs, wcs |
| slow_cap_bcs | ss | 0.45 V | 0 C | wcs, bcs |

You repeat a block's runs with, for example, `signoff sim studies/crossings.toml column --corner fast_hot_045,fast_cap_wcs,slow_cap_bcs`.

## Results

The runs below were made on 2026-12-25 with the commands named in each row. The column bench reads row 15 and row 14 of the extracted column with SAE at fixed times, so its swing is the split at SAE and not the swing at a replica trip.

| Block and bench | Figure | fast_hot_045 | fast_cap_wcs | slow_cap_bcs | Limit |
|---|---|---|---|---|---|
| Column, `column` | read_errors | 0 | 0 | 0 | 0 |
| Column, `column` | split at SAE, row 15 and row 14 (mV) | 216, 264 | 292, 341 | 166, 156 | 100 |
| Bitcell, `snm` (100 samples, 0.45 V) | hold SNM, least sample (mV) | 153.4 | 153.4 | 159.1 | 50 as mean minus 3 sigma, worst 151.7 at fast_hot_045 |
| Bitcell, `snm` (100 samples, 0.45 V) | read-state margin, least sample (mV) | -31.1 | -31.1 | 62.9 | none |
| Sense amplifier, `offset` (50 samples) | offset sigma (mV) | 9.91 | 9.90 | 9.62 | 15 |
| Booster, `booster` | step at code 7 (mV) | 205.2 | 268.0 | 232.7 | 150 at 0.45 V (project row) |
| Booster, `booster` | droop at code 7 (mV) | 13.8 | 13.0 | 0.5 | 20 (project row) |
| Booster, `booster` | step at code 1 (mV) | -1.4 | 2.2 | 22.1 | none |
| Timing, decoder, I/O and array, `lone` | read errors, hold errors after 1 ms of low clock | 0, 0 | 0, 0 | word 1 not at Q 1.9 us after the edge | 0 at fast_hot (project rows) |

At fast_cap_wcs the snm bench runs at 0.45 V like every hold_snm run, so it equals fast_hot_045: the bitcell has no passive device. The read-state margin is negative at the fast corners, as at fast_hot (finding F12, `doc/studies.md`). The lone runs (`signoff sim studies/crossings.toml lone --corner fast_hot_045`, and likewise for the other two, at commit 1205d97) take the timing, decoder and I/O blocks through two reads of the extracted column, with chgtol 1e-16 as in CI. At slow_cap_bcs the wordline rose 650 ns after the second falling edge, and Q had not changed 1.9 us after it, when the bench reads it. This is the slow control path of slow_cold (`doc/design_notes.md`, Slow control path at slow_cold) and not a fault of the passives. The lone bench's rows are held at fast_hot only. Apart from that read, no block stopped working or missed a limit at these crossings. Code 1 adds nothing at the fast crossings, as at fast_hot (`boost_code1_fast_hot` on the pending list).

## Not run

The calibration block has no bench of its own, and the write path is only exercised in the macro bench, which stops with NaN in CI (`doc/design_notes.md`, NaN in the unshunted runs). Writes and the calibration logic were therefore not taken to the crossings.
