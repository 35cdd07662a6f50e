# Calibration logic

The calibration logic (`rtl/doolim_cal.sv`, module doolim_cal) owns the core's CE, WE, A, D and the boost CODE until READY. After reset it searches for the lowest boost code that writes word 31 correctly and locks that code plus one. Once READY is high it passes each user request to the core through one register stage, so a request sampled at rising edge n is accessed in the low half of cycle n and its Q is valid at rising edge n + 1. The logic samples Q of its own reads at that same edge.

## Ports

| Port | Direction | Macro pin | Description |
|---|---|---|---|
| clk | in | CLK | 250 kHz clock |
| rst_n | in | RST_N | Asynchronous reset, active low |
| user_ce, user_we, user_a[4:0], user_d[7:0] | in | CE, WE, A, D | User request, taken only while READY is high |
| cal_req | in | CAL_REQ | Recalibration request, sampled at each rising edge while READY is high |
| force_en | in | FORCE | Test input that replaces the search by FORCE_CODE |
| force_code[2:0] | in | FORCE_CODE | Code locked while FORCE is high |
| core_q[7:0] | in | Q | Read data of the core |
| core_ce, core_we, core_a[4:0], core_d[7:0] | out | | Request to the core |
| ready | out | READY | The code is locked and user requests are taken |
| cal_fail | out | CAL_FAIL | No code passed, or only code 7 did. CODE is then 7. |
| code[2:0] | out | CODE | Boost code, also driven to the booster during the search |

cal_req, force_en and force_code were added with the recalibration. Where no test drives them they are tied low: in the macro model's users, in the d_cosim wrapper of the macro bench (`benches/macro_logic.sv`, whose in and out vectors are unchanged) and in the power bench (`benches/power.sp`, five grounded pins on the Xcal line of `doolim_cal_cells`, which has 52 pins).

## Search

For each code from 0 upward the logic spends four cycles on word 31 (row 15, A0 = 1, which holds column 15):

| Edge | Request driven | Q sampled |
|---|---|---|
| 1 | write 55 to word 31 | |
| 2 | read word 31 | |
| 3 | write AA to word 31 | read of edge 2, compared with 55 |
| 4 | read word 31 | |
| 5 | next code's write of 55, or the end of the search | read of edge 4, compared with AA |

Bit i of a word sits in bit pair i, so adjacent bits of word 31 sit in adjacent bit pairs, and 55 and AA alternate the data from pair to pair along row 15 (a checkerboard and its inverse). A code passes when both reads return exactly what was written. The lowest passing code plus one is locked, and READY rises at the edge that judges it. If code 6 is the lowest passing code, 7 is locked with CAL_FAIL low. If only code 7 passes, or none does, CAL_FAIL is set and 7 is locked. With lowest passing code k, READY rises at edge 4k + 5 after the release of reset and is first seen by the user at edge 4k + 6.

User requests are ignored until READY. A reset at any time clears every register, which turns the booster off (code 0) and restarts the search from code 0 at the first rising edge after RST_N is released. The reset has no synchroniser, so RST_N must be released away from a rising edge of CLK. The reset test releases it at least 1 us from one.

## Recalibration

A code found warm at 0.55 V can be short later at 0.45 V and cold. Set CAL_REQ for one cycle to search again without losing the data of row 15:

1. The user request sampled at the CAL_REQ edge is still carried out, and READY falls after that edge.
2. The logic reads word 30 and then word 31 and keeps both.
3. It runs the search from code 0 as after reset.
4. It writes word 30 back under the new code at the edge that judges the search, and word 31 at the next edge, where READY rises again.

A recalibration therefore holds READY low for 4k + 8 cycles, with k the lowest passing code. CAL_FAIL is cleared when it starts and is set again as after reset. CAL_REQ is level sensitive, so a request still high when READY returns starts another recalibration. A reset during a recalibration restarts the search and does not restore row 15.

## Forced code

FORCE is sampled at two points:

| Event | FORCE high |
|---|---|
| First rising edge after RST_N is released | FORCE_CODE is locked, READY rises at that edge, CAL_FAIL stays low, and no search access is made |
| A rising edge with READY and CAL_REQ high | FORCE_CODE is locked at that edge, READY stays high, CAL_FAIL is cleared, the user request of that edge is carried out, and row 15 is neither read nor written |

A forced code 7 leaves CAL_FAIL low, because CAL_FAIL reports a search result. FORCE without CAL_REQ has no effect while READY is high.

## Synthesis

`make logic` synthesises the logic with `flow/synth.ys` to kit standard cells (`build/doolim_cal_cells.json` and `build/doolim_cal_cells.v`) and writes the SPICE subcircuit `build/doolim_cal_cells.spice` with `flow/cells_to_spice.py`. The netlist has 216 cells, 42 of them sg13g2_dfrbpq_1, and 3,842.5 um2 of cell area at the Liberty of 1.2 V (`build/doolim_cal_synth.log`). The search with 00 and FF and no recalibration had 93 cells and 23 flip-flops. The two saved words account for 16 of the added flip-flops, and their clock load adds to the logic's share of the active power, which is not measured yet (`active_power` is pending).

## Logic bench

`benches/logic_bench.sv` runs the logic inside the macro model (`model/doolim_model.sv`, with `model/doolim_core.sv`) in Icarus. The core reads `tests/cases/logic_model.params`, a hand-written test input with boost steps of 30 mV a code and an access time of 950 ns, not the figures of any corner. A case sets the boost that a write needs by writing `dut.core.need_mv` from the table of boost steps, so that the lowest passing code is the one the case wants. Every read of a written word is checked at the edge after its request, and a monitor of the core bus checks that the logic's own cycles carry only 55 and AA alternately to word 31, the save reads of words 30 and 31 and their restore with the saved data.

| Case | What it checks |
|---|---|
| reset | Outputs during reset, and the search that follows |
| search_lowest_0 to search_lowest_6 | Code k + 1 locked with CAL_FAIL low, READY first seen at edge 4k + 6 |
| search_only_code_7 | CAL_FAIL high and code 7, READY seen at edge 34 |
| search_none_passes | CAL_FAIL high and code 7, READY seen at edge 34 |
| back_to_back_reads | Eight different words read on consecutive edges, then write, read, read, read |
| requests_before_ready | Random user requests during the search leave every word untouched and the search unchanged (16 logic accesses) |
| cal_req_in_traffic | CAL_REQ with a write to word 30 at its edge, random requests while READY is low, and word 30 upset in the core during the search as a half-selected write could upset it. All 32 words read back, and code 5 locked after the need was raised. |
| cal_req_none_passes | A recalibration in which no code passes: CAL_FAIL and code 7, READY seen 37 edges after CAL_REQ |
| force_at_reset | FORCE_CODE 5 and then 7 locked at the first edge, CAL_FAIL low, no search access |
| force_at_cal_req | FORCE without CAL_REQ changes nothing, then a forced CAL_REQ loads code 6 with READY high and all 32 words kept |
| reset_in_search | Reset at code 2 of a search, which then restarts from code 0 |
| reset_in_recalibration | Reset at code 1 of a recalibration, which then restarts from code 0 |

Each case prints its name, its progress and then pass or miss, with the check that missed. The bench prints `failures = N`, the number of checks that missed over all cases.

`make test` also runs the same bench on the cell netlist `build/doolim_cal_cells.v` with the kit's Verilog cells in place of the RTL (`tests/test_logic_runner.py`), where it gave 0 failures (`python3 -m pytest tests/test_logic_runner.py` on the netlist of commit 36a9436, whose RTL is that of 7796868). The signoff figure comes from the RTL run.

## Reset test

`benches/logic_reset.sv` runs on the synthesised netlist `build/doolim_cal_cells.v` with the kit's Verilog cell models (`sg13g2_stdcell.v` and `sg13g2_udp.v`), so every flip-flop starts unknown until the first reset. Every input, CAL_REQ, FORCE and FORCE_CODE included, is driven from a seeded LFSR at the middle of each high half of the clock, and Q comes from a small memory that drops one write in eight and every write in one stretch of 100 cycles out of three, so that searches both pass and fail. Reset is pulsed five times over about 650 cycles: from the unknown start, inside a search, as an 11 ns pulse, with FORCE held high, and at a rising edge. From 1 ns after the first reset is asserted, every output (core_ce, core_we, core_a, core_d, ready, cal_fail, code) is sampled every 50 ns and 1 ns after each change, and each sample with an x or z bit is counted in `reset_unknowns`. Icarus prints a "sorry" for each ifnone on an edge-sensitive path in the cells' specify blocks. Those lines are kept in `build/logic_reset_iverilog.log` only, because the specify blocks are not simulated.

## Running

`make logic_sim` builds `build/logic_bench.vvp` and `build/logic_reset.vvp`. The signoff bench `logic` runs `python3 benches/logic.py`, which builds both, runs them and prints `failures` and `reset_unknowns`. It exits non-zero if a build fails, a run exits with an error, does not reach its `$finish` within 600 s, or prints its figure other than once. The bench takes no corner, so its rows logic_bench and logic_reset are judged at typical.

```
signoff sim signoff/doolim.toml logic --corner typical --out /tmp/logic_sim
```

## Results

| Figure | Limit | Result | Run |
|---|---|---|---|
| logic.failures | 0 | 0, 18 cases passed | `signoff sim signoff/doolim.toml logic --corner typical` at commit 7796868 |
| logic.reset_unknowns | 0 | 0 over 52,447 samples, 5 resets, 22 locks (4 with CAL_FAIL), 22 CAL_REQ edges | the same run |
| logic.failures with `tests/faults/q_sampled_late.patch` | above 0 | 51 | the same command on a copy of commit 7796868 with the patch applied and `make logic_sim` |

The planted fault `q_sampled_late` registers Q once more and compares that copy, as if Q were valid only at the second rising edge after a read. Every compare then sees the word of the read before it, so every search ends in CAL_FAIL with code 7, and the bench misses in 15 of its 18 cases.
