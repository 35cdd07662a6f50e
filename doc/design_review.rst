Design review
=============

The plan of the macro was reviewed before design work by working concrete cases through it.
Each finding below has its failing case, its severity, the fix that went into the design (or
the reason there is none yet) and the test or run that covers it. A run that is named but not
built yet is on the pending list (``signoff/pending``) and is marked *not built* here.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Back-to-back reads during calibration. If Q is only valid at the second rising edge
       after a request, the output latch already holds the next word, every compare fails and
       the search ends in CAL_FAIL with code 7.
     - high
     - Q is latched inside the access and is valid at the first rising edge after the request.
       The logic samples it there.
     - ``tests/test_logic.py`` (back-to-back reads of different data). macro bench calibration.
       The logic bench (case back_to_back_reads) and the planted fault
       ``tests/faults/q_sampled_late.patch``, which samples Q one edge late (``doc/logic.md``).
   * - R2
     - Array leakage at fast_hot. A minimum pull-up and the off read buffer alone exceed
       400 pA a bit, and a uniform pattern hides the bitline path that mixed data opens.
     - high
     - Every cell NMOS at L = 0.13 um, pull-up and cut-off PMOS at L = 0.5 um, precharge PMOS
       at L = 0.5 um. array_pa is the mean over both stored values of the worse pattern class.
     - leakage bench, row leakage_fast_hot.
   * - R3
     - Write row 14, then access row 15. The new address races the end of the row 14 write.
     - high
     - Falling-edge registers for CE, WE, A and D in doolim_timing. Precharge and decoder
       enable never overlap (PRE_N is part of ACC).
     - macro bench, which writes and reads consecutive rows and prints wl_overlap_ns.
   * - R4
     - Write at sf_cold. If SAE fires in every column before the write drivers, a driver must
       flip a latched SA, or the old data is written back.
     - medium
     - On writes SAE fires only in the eight half-selected columns (SAE0 or SAE1 by A0), and
       the write drivers start with the access.
     - macro bench at sf_cold and slow_cold (row whole_corners). write_margin study:
       *not built*.
   * - R5
     - Active power with the logic in d_cosim leaves its clocked registers out.
     - medium
     - The power bench runs the logic as a Yosys netlist of the kit's standard cells.
     - power bench, row active_power.
   * - R6
     - Calibration ends in CAL_FAIL, or locks 7 because only 7 passed, and the pattern still
       passes at code 7.
     - high
     - bit_errors counts every bit when CAL_FAIL is set, when calibration never ends, or when
       the locked code differs from the lowest passing code plus one as the bench records it.
     - ``benches/macro_measure.py`` and its tests. ``tests/test_logic.py`` cases
       ``threshold7`` and ``never_passes``.
   * - R7
     - The power window starts before READY, or reads words never written.
     - high
     - Every word that the window reads before writing it is written first, after READY. The
       power script fails unless READY is high, CAL_FAIL low, 16 accesses happened in the
       window and every read returned its data.
     - power bench. ``tests/test_power_measure.py`` with a missing and a garbled record.
   * - R8
     - Mismatch spreads the boost a write needs by about one code step, so the locked code can
       fail a cell outside word 31.
     - high
     - A guard of two bank units is kicked on every write except to word 31. One code step is
       0.73 (slow_cold) and 0.59 (sf_cold) of three sigma of the spread, so the rule of a step
       above three sigma is not met and is listed. The guard carries the three-sigma cell with
       49.1 and 31.7 mV to spare.
     - write_margin study (``make write_margin``), recorded in ``doc/booster.md``. The one-seed
       mismatch macro run: *not built*.
   * - R9
     - A code locked warm at 0.55 V can be short when the chip later runs cold at 0.45 V.
     - high
     - CAL_REQ searches again and keeps words 30 and 31, and FORCE with FORCE_CODE locks a
       given code (``doc/logic.md``).
     - Logic bench cases cal_req_in_traffic, force_at_reset and force_at_cal_req. Cross-condition
       run: *not built*.
   * - R10
     - The clock stops high after a request and the precharge stays on, so every bit leaks
       through its access device.
     - medium
     - The precharge is a one-shot pulse at the start of each access (see P1), so no clock
       state holds it on.
     - leakage bench with the clock stopped high and low after an access. It fails if a
       precharge is on or BOOST is high.
   * - R11
     - CPU time of the macro bench over signoff's default of 30 minutes.
     - high
     - Calibration on word 31, four cycles a code. Only measured nodes are saved. The run uses
       KLU and ``xtrtol`` 3, stops at CAL_FAIL, and signoff stops it after 112 minutes. It still
       needs about 2,235 iterations a cycle, over the 700 planned (``macro_runtime`` pending).
     - CPU time and iterations a cycle of the whole_typical run, recorded with each landing.
   * - R12
     - Every row driver sits on VBOOST, so a bank sized on one row gives a fraction of the step.
     - medium
     - Each row has its own rail, moved from VDD to VBOOST by a row-rail switch once its WL is
       up, so a boost lifts one row. Every PMOS on the boosted rail has its gate at the rail or
       sits behind one that has. The bank of seven 45 fF units is kept from the sizing on the
       whole rail and gives 220 to 247 mV at code 7 at 0.45 V.
     - ``make booster`` and the ``booster`` bench (rows booster_droop and booster_step_code7),
       recorded in ``doc/booster.md``. The droop at code 7 is at most 14.8 mV (fast_hot).
   * - R13
     - Six macro runs plus a fault aimed at a macro row exceed the CI time aim.
     - medium
     - Faults aim only at short benches. The power window fills only the words that it reads
       (at most eight cycles instead of 32), and the leakage bench steps up to 1 us while the
       clock is stopped.
     - CI wall time recorded with each landing (``ci_time`` pending).

Second review
-------------

These cases were found later by reading the plan and the specification. Each is given with
what was run for it.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Fast_hot read of one cell that stores 1 against fifteen 0s in its column. A precharge
       that ends long before the falling edge lets the fifteen off access devices pull one
       bitline down by about 110 mV before the read, against the cell.
     - high
     - The precharge now starts at the falling edge and the wordline follows it directly (P1),
       so the bitlines do not float before a read.
     - lone bench, row lone_read_fast_hot of the project's configuration.
   * - C2
     - Mismatch at slow_cold. A three-sigma weak cell develops about 15 mV at SAE, against an
       SA offset sigma of about 10 mV.
     - high
     - None yet. The SA offset sigma is 9.6 to 9.9 mV over the five corners (offset bench).
     - 100-sample column read at slow_cold: *not built*.
   * - C3
     - One code step (about 21 mV) is smaller than three sigma of the boost that cells need,
       so a cell outside word 31 can fail its writes with READY high and CAL_FAIL low.
     - high
     - A guard capacitor kicked in every write outside the search, sized from write_margin:
       *not built*.
     - write_margin study: *not built*.
   * - C4
     - A clock that rests low after a read. WWL of the read row stays low, the cut-off PMOS
       below a stored 0 never conducts, and the 0 charges up through the off pull-up.
     - high
     - Every access ends by itself (DONE latch from the replica path). WL falls and WWL
       returns high without waiting for the rising edge.
     - lone bench, row low_clock_fast_hot of the project's configuration (1 ms of low clock).
   * - C5
     - The calibration logic's timing is never checked at 0.45 V. Gates are about 1,000 times
       slower than at the Liberty corners, so the 0.5 us left for Q to reach the state
       register can be too short at slow_cold.
     - high
     - None yet. The logic's cell netlist has run at 0.5 V typical only.
     - Transistor run of the logic at slow_cold and scaled flow constraints: *not built*.

Changes to the plan
-------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Case
     - Severity
     - Change
     - Covered by
   * - P1
     - A precharge in the high half of the clock leaves the bitlines floating until the
       falling edge (C1), and a read that waits for the rising edge holds WWL low for as long
       as the clock rests low (C4).
     - high
     - The precharge is a one-shot pulse of four delay stages started by the falling edge. ACC
       rises when it ends. The access ends itself six delay stages after the replica trips,
       and the rising edge also ends it. The logic's timing is unchanged (request at rising
       edge n, Q valid at rising edge n + 1).
     - macro, leakage and lone benches.
   * - P2
     - The macro bench could not be simulated through a supply ramp of the whole array
       (``doc/design_notes.md``).
     - medium
     - The macro bench starts at full supply from a seeded random power-up state of every
       cell. The supply ramp of the whole array stays on the pending list. The power-up bench
       ramps the timing block, the decoder, the booster, the I/O and the array's periphery with
       column 0 whole (extracted) and row 0 of the other columns from 0 V in 20 us, then writes
       and reads word 0.
     - macro bench. Power-up bench, rows powerup_left_on and powerup_first_read at slow_cold
       and fast_hot.

Review of the first cut
-----------------------

The first cut of the whole circuit was reviewed by reading its netlists, benches and the
waveforms of a clean-clone CI run. Each finding is given with the change made for it and the
run that covers it. Where that run does not reach its figure, the row is on the pending list.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - The replica tripped when a nominal bitline had swung about 330 mV, so at slow_cold SAE
       came after the rising edge and calibration ended in CAL_FAIL.
     - high
     - Four replica read stacks pull the replica bitline RBL, which carries a MIM capacitor
       (``Xcrbl``) that sets the nominal swing at the trip. The macro bench prints swing_mv.
     - column_read_mismatch study (``doc/studies.md``): 269 mV nominal at SAE at slow_cold with
       the 11 um replica. The access bench (``benches/access.sp``, rows one_read_swing and
       one_read_access_slow_cold): 240.1 mV at SAE and Q at 1,422.6 ns at slow_cold. The
       macro bench's swing_mv and access_slow_cold are not measured, because the macro runs
       stop with NaN (pending).
   * - F2
     - A three-sigma weak read pair needs 1.9 us for 100 mV at slow_cold.
     - high
     - The replica setting comes from the read-yield rule of G3, within the 1.2 us access.
       Every cell NMOS stays at L = 0.13 um (G1).
     - column_read_mismatch study: no replica size meets both the yield rule and the 1.2 us
       target (``read_yield_slow_cold`` pending).
   * - F3
     - ``cshunt`` added 2,504 capacitors of 10 fF that the circuit does not have.
     - high
     - Removed from every deck. The estimated junction and wire loads stay, and the column's
       wires come from its extraction.
     - Every transient row. The NaN it hid is back (``doc/design_notes.md``, NaN without
       cshunt), so the macro, power and lone rows are pending.
   * - F4
     - The precharge one-shot ended before a bitline left at 0 V by a write was back at VDDA.
     - high
     - The precharge ends on a replica bitline pair (RPL, RPLB) loaded like a real one, and a
       latch holds its end until the rising edge.
     - access bench at slow_cold in CI and at the other four corners by hand: two reads in a
       row, 0 read errors. The case
       after a write is in the macro bench at slow_cold and fs_hot: not reached (NaN,
       pending).
   * - F5
     - A weak cell elsewhere in the array fails its writes at the locked code.
     - high
     - boost_guard: two more bank units kicked in every write outside word 31, sized from
       the write_margin study, so that the three-sigma cell is written at the locked code
       (``doc/booster.md``).
     - write_margin study (``make write_margin``). One code step is still less than three
       sigma of the spread (``booster_code_step_spread`` pending).
   * - F6
     - Row-driver PMOS on VBOOST with gates at VDD, and every WWL on the boosted rail.
     - medium
     - Only the selected row's drivers are on VBOOST (``doolim_rowrail``), with their PMOS
       gates driven to VBOOST.
     - ``make booster`` and the booster rows of ``signoff/doolim.toml``: 14.8 mV of droop at
       code 7 at fast_hot (``doc/booster.md``).
   * - F7
     - The leakage bench had no mismatch.
     - medium
     - A fixed-seed mismatch run of the leakage bench at fast_hot.
     - leakage mismatch study (``doc/studies.md``): 426 to 1,079 pA a bit over five samples
       against 363.7 pA nominal (``leakage_mismatch_fast_hot`` pending).
   * - F8
     - The sense-amplifier foot resolved 25 fF too slowly for its window at slow_cold.
     - medium
     - A foot of two W = 2 um devices in series, and SENSED taken from the sense amplifiers'
       own outputs (``doolim_sdone``), so the write phase waits for the latch.
     - column_read on the extracted column at slow_cold (``signoff/doolim_column.toml``),
       column_read_mismatch study.
   * - F9
     - Delay stages of L = 2 um do not track what they time.
     - medium
     - Every window ends on a replica: precharge on RPL and RPLB, wordlines on the replica
       row, sense on RBL, read on a replica output latch, write on a replica cell.
     - macro bench at sf_cold and fs_hot: not reached (NaN). Crossing runs: not run.
   * - F10
     - The macro run cost 2,235 iterations a cycle, and some corners stopped with NaN.
     - high
     - Every device was evaluated at the last accepted point of a failing run and all were
       finite, so the NaN comes from Newton iterates. The first failing step at fast_hot was
       traced to the keeper stack nodes of seven input registers, where the Newton matrix is
       close to singular while the latches pass their metastable point. A charge tolerance of
       1e-16 C carries the runs through at about 3,100 to 3,500 iterations a cycle, which the
       lone bench affords and the macro and power benches do not. The attempts are listed in
       ``doc/design_notes.md``.
     - Rows macro_iterations (pending), lone_read_fast_hot and low_clock_fast_hot.
   * - F11
     - The calibration search writes 00 and FF instead of a checkerboard and its inverse.
     - medium
     - The search writes 55 and AA to word 31, whose adjacent bits sit in adjacent bit pairs.
     - Logic bench (search cases and its bus monitor), ``tests/test_logic.py``, and
       ``benches/macro_measure.py``, which judges a code only from 55 and AA.
   * - F12
     - The read state has almost no static margin, so a stored 0 is held by its charge.
     - medium
     - Every read state is bounded by the self-ending access.
     - Read-state drift study (``doc/studies.md``): a stored 0 rises at most 47.3 mV over a
       2 us read state at fast_hot in 20 samples.

Review of the revisions
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - G1
     - Longer WL access devices would multiply the leakage of a mixed-data column.
     - high
     - Every cell NMOS stays at L = 0.13 um.
     - leakage_fast_hot, on the extracted column.
   * - G2
     - A precharge in the high half leaves the bitlines floating for about 1.95 us before WL.
     - high
     - The precharge starts at the falling edge, ends on the replica pair, and the wordline
       follows at once.
     - lone_read_fast_hot (pending, NaN).
   * - G3
     - A trip at a fixed nominal swing and a three-sigma rule disagree about read yield.
     - high
     - The trip is set from one yield target, at most 0.1 % of macros misreading at
       slow_cold, computed from both distributions.
     - column_read_mismatch study: 0.58 % of macros at slow_cold with the 11 um replica, and
       13 um is the smallest that meets the rule, at 1,087 ns from WL to SAE
       (``read_yield_slow_cold`` pending).
   * - G4
     - 700 iterations a cycle make the macro runs too long for CI.
     - medium
     - At most 400 iterations a cycle (row macro_iterations).
     - macro_iterations (pending, not measured).
   * - D1
     - Code 1, which an sf part locks where code 0 passes, forced at sf_cold: word 31, which
       gets no guard, does not take a 0.
     - high
     - The datasheet asks for CAL_REQ after any supply drop or cooling.
     - ``cross_condition_run`` (pending).
