# Calibration logic layout flow

The calibration logic (`rtl/doolim_cal.sv`) is taken from RTL to a routed layout by the stock OpenROAD-flow-scripts in `$FLOW_HOME`, on the ihp-sg13g2 platform. The run synthesises the logic with Yosys (slang front end), then floorplans, places, builds the clock tree, routes and finishes it. The routed design is then timed at the kit's slow and fast standard-cell Liberty with a 5% derate. The layout is a by-product of this run. The macro's benches simulate the logic as RTL in d_cosim, or as the Yosys netlist of `flow/synth.ys`, not as this layout.

## Running the flow

You run it by hand with `make flow`, which calls `bash flow/run_flow.sh` and works in `build/flow`. In signoff the same script is the command bench `flow` of `signoff/doolim.toml`, and it then works in the bench's own folder. While you work on the logic, run the bench alone:

```
signoff sim signoff/doolim.toml flow --corner typical --out /tmp/flow_run
```

The script empties its run folder, runs the flow's `finish` target with `NUM_CORES=1`, reads the route violations, times the routed design and prints three figures:

| Figure | Meaning | Row |
|---|---|---|
| violations | detailed-routing DRC violations of the final route plus nets with antenna violations, both from the router's metrics (`5_2_route.json`) | flow_violations, at most 0 |
| slack_slow_ns | worst of setup and hold slack at the slow Liberty, in ns | flow_slack_slow, at least 0 |
| slack_fast_ns | worst of setup and hold slack at the fast Liberty, in ns | flow_slack_fast, at least 0 |

A failed flow step, a missing result or report, a missing metric or a slack that is not printed makes the script exit 1 without printing figures. An unconstrained design, whose slack would be infinite, fails too. `tests/test_flow_script.py` runs the script against stub flows that stop at each of these points.

The flow's own logs and reports stay in the run folder (`logs/`, `reports/` and `results/` under `ihp-sg13g2/doolim_cal/base`), with `flow.log` and `timing.log` beside them. The timing log holds the worst setup and hold paths at both corners.

## Files

| File | Contents |
|---|---|
| flow/run_flow.sh | the run, its checks and its figures |
| flow/config.mk | the flow's design configuration |
| flow/constraint.sdc | clock, port delays, derates and electrical limits |
| flow/make_tracks.tcl | routing tracks on the cells' grid |
| flow/fastroute.tcl | routing layers and the global-routing layer adjustment |
| flow/fill_before_route.tcl | filler placement ahead of detailed routing |
| flow/timing.tcl | timing of the routed design at both Liberty corners |
| mk/flow.mk | `make flow` |

## Settings

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs setup and hold at both corners, not at one |
| SLOW_LIB_FILES | kit's `sg13g2_stdcell_slow_1p08V_125C.lib` | |
| FAST_LIB_FILES | kit's `sg13g2_stdcell_fast_1p32V_m40C.lib` | |
| HOLD_SLACK_MARGIN | 0.1 ns | keeps hold slack after repair clear of the sign-off timer's small differences |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty fanout limit of 8 also binds the clock tree |
| MAKE_TRACKS | 0.48 um in x, 0.42 um in y on Metal1 to Metal5 | the platform's tracks miss the cells' grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2, placed before detailed routing | decap cells are left out, and fillers placed before the route leave it clean |
| CORE_UTILIZATION, PLACE_DENSITY | 35%, 0.6 | |
| NUM_CORES | 1 | CI runs the flow beside many simulations |

The Liberty, including the typical one that synthesis maps to, is read from the kit in `$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib`, not from the flow's platform folder, whose copies are an older revision.

## Constraints

The clock `clk` has the real period of 4,000 ns with 50% duty. The logic drives the core's CE, WE, A and D right after the rising edge, and the core captures them at the next falling edge, so every output has an output delay of half a period (2,000 ns) and must settle within the first half of the cycle. The output minimum delay is 0. The core latches Q from the falling edge by the end of its access, at most 1.5 us later, and Q holds until the next read's latch. The inputs `core_q*` therefore have a maximum input delay of 3,500 ns and a minimum of 2,000 ns, which leaves 500 ns to the sampling rising edge. Every other input, the reset included, gets half a period with a minimum of 0. The ports are found with `all_inputs` and `all_outputs`, so inputs added to the logic later are constrained without a change to the file.

Every input is driven by `sg13g2_buf_4`, every output is loaded with 10 fF, and the fanout limit is 8. Cell and net delays are derated by 0.95 early and 1.05 late, in the flow and in the final timing alike.

Note that these delays are not scaled to the logic's supply. The kit's Liberty covers 1.08 to 1.65 V only, and the logic runs at 0.45 to 0.55 V, where its gates are about a thousand times slower (design review, finding C5). The slack below shows that the layout is timed and repaired at the Liberty corners. It does not show that the logic meets its cycle at 0.45 V. Scaling the constraints by the delay ratio that a transistor run of the logic measures is the open item logic_timing_045 of `signoff/pending`.

## Timing

The final timing (`flow/timing.tcl`) reads the routed database, the kit's slow and fast Liberty as two scenes, `flow/constraint.sdc` and the SPEF that the flow extracts with OpenRCX. Clocks are propagated. The flow extracts one nominal SPEF, and it is used at both corners, so the slow corner lacks the maximum RC and the fast corner the minimum RC that signoff's own timing applies.

## What is left out

LVS of the logic's layout is not run. The flow's `make lvs` for ihp-sg13g2, as installed, names no LVS deck, and it only writes "LVS not supported on this platform" into `6_lvs.lvsdb`. This is the open item logic_lvs of `signoff/pending`. The GDS is not checked by KLayout's DRC either, since the figure counts the detailed router's own violations.

## Results

The run below is the flow bench in CI, `.ci/run` on a clean clone of commit 52013e4 (2026-12-25), on the logic with CAL_REQ and FORCE.

| Figure | Value | Row |
|---|---|---|
| violations | 0 | flow_violations, met |
| slack_slow_ns | 0.3997 (setup 498.08, hold 0.3997) | flow_slack_slow, met |
| slack_fast_ns | 0.1701 (setup 499.26, hold 0.1701) | flow_slack_fast, met |

The routed logic has 342 cells (47 sequential cells, 9 clock buffers, one clock inverter, 93 buffers that the flow added for timing repair, 30 inverters and 162 other gates), with 5,251 um2 of cells on a core of 12,260 um2, in a die of 21,727 um2 (`6_report.json` of that run).

An earlier run on the logic without CAL_REQ and FORCE (`signoff sim signoff/doolim.toml flow --corner typical` at commit 043da46) gave 0 violations and slacks of 0.4284 and 0.1781 ns with 181 cells. `/usr/bin/time -v` around that earlier signoff run measured 75.3 s of user time and 19.6 s of system time, 95 s of CPU in 1 min 30 s of wall time, with a peak of 594 MB. The same measure around `make flow` gave 74 s of CPU in 1 min 10 s. The detailed route takes about 15 s of it, and the rest is spread over the flow's many short steps.
