====================
Lucap design review
====================

1. Cases against the plan
=========================

Before design work, concrete cases were worked through the plan with short ngspice runs on the kit netlists, and only faults shown by a failing case were kept. The plan was then changed as the fix column says. The table below holds each case with the test, run or release that covers it. Rows marked release 2 are not built.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR1
     - nor4b_1 A (B=C=0, D_N=1) draws 2.02 fF over the whole edge, but a step through 2 kohm behaves like 1.72 fF rising and 1.61 fF falling, and through 20 kohm like 1.89 and 1.63 fF. A library written with the whole-edge figure fails the resistor proof on every pin, so no planted fault could turn a pass into a fail.
     - high
     - The capacitance attributes carry the delay capacitance (charge to the pin's 50% crossing over half the swing). The proof compares the pin's 50% time with a linear capacitor of the written value, at R values chosen per pin from a study over 2 to 200 kohm, and proves the edge charge by the charge through R within 1%.
     - The reference transition study (Lucap reference transition study, sections 5 and 6) chose 0.282311 ns. The proof (Lucap capacitance proof) judges every written pin. On the CI sample characterised and proved on commit 3ac490b, nor4b_1 A passes every comparison at 0.5, 1 and 2 times the reference transition, at worst +1.65% against 5%.
   * - DR2
     - The whole-edge charge runs between the same two DC states both ways, so rise equals fall on every pin (nor4b_1 A 2.02053 against 2.02036 fF). The rise/fall swap fault has no pin, and the user gets two equal numbers.
     - high
     - Rise and fall carry the delay capacitance, which differs by edge. The swap fault's pin is chosen from measured values at least twice the tolerance apart, or the fault stands on the pending list with the measured spread.
     - The ``rise_fall_swap`` entry of ``signoff/lucap.toml``. Fitted under a resistive drive (run 6835ef8), nor4b_1 A is written with 1.9570 fF rising and 1.6800 fF falling, 14.2% apart. Swapped, the proof of pin A misses by +16.1% rising and -14.0% falling against 5% (Lucap capacitance proof, section 7). ``tests/test_method.py`` holds the two at least 10% apart.
   * - DR3
     - mux2_4 S (A0=0, A1=1): holding X leaves the charge unchanged (7.29365 against 7.29364 fC), a Miller part of 0.00 fF, while holding the first-stage net a_27_47# gives 0.31 fF. On 12 of the 20 input pins of the six cells no pin transistor touches the output.
     - high
     - The held run holds every net on the drains and sources of the pin's transistors, through releasing pulls on a copy of the subcircuit with those nets as ports.
     - ``tests/test_method.py``: mux2_4 S Miller part at least 0.3 fF, on its own benches and in the report of the characterised cell. In the report it is 0.568 fF rising and 0.638 fF falling at the 0.282311 ns reference transition.
   * - DR4
     - ebufn_8 A with TE_B high: Z floats (0.44 V at tt, 0.18 V at ss_125C, 0.50 V at ff_n40C) and drifts for tens of ns, so a window that waits for the outputs to come within 0.1% of a rail never closes and the cell is dropped. A 1 uA probe moved Z by only 0.89 V, under a half-supply rule.
     - high
     - The full window closes on the pin current and the charge, not on the outputs. High impedance is tested first, with a test current of each sign and a 100 mV bound (0.1 uA since B1).
     - ``tests/test_method.py``: ebufn_8 floating Z, and the A and Z benches, at tt_025C_1v80 only. The other corners come with release 2.
   * - DR5
     - ebufn_8 enable arc, TE_B falling with A=0: held behind 1e12 ohm, Z starts at 0.49 V (tt), below its 50% threshold, so the falling crossing is missing and ``meas`` fails. Behind 1 ohm the cell cannot move Z.
     - high
     - Releasing pulls hold Z at the opposite rail until the TE_B edge.
     - ``tests/test_arcs.py``: a start level just inside and just past 0.1% of the swing, from both rails. ``tests/test_three_state.py``: the enable and disable benches of ebufn_8 at tt_025C_1v80 in ngspice start within 0.1% of their rail. tt_025C_1v80 is the only corner built, so the other corners are not run (``lucap-spec:corner/*`` on ``signoff/pending``).
   * - DR6
     - nor4b_1 leakage at the default gmin of 1e-12 is 9.28 pW (A&B&C&!D_N, tt) against 2.80 pW at 1e-15, and 1.8 to 4.5 times high across corners.
     - medium
     - Operating points run at gmin 1e-15, and a run at 1e-16 must agree within 10%.
     - The convergence study's gmin comparison of DC levels. Leakage itself is release 2.
   * - DR7
     - nor4b_1 A falling after a rise in the same transient: the PMOS stack nodes sit at 0.89 to 0.95 V instead of their DC 0.51 to 0.54 V, and the delay is 146.5 ps against 162.1 ps from DC, 9.6% off.
     - high
     - Each edge is its own transient from the DC operating point of its starting state.
     - ``tests/test_method.py``: a DC-started edge against a freshly loaded circuit, within 0.1 ps. Every table point and probe of release 2 is its own DC-started transient (Lucap method, section 6.2).
   * - DR8
     - ss_125C takes the ss_100C_1v60 grid (up to 5 ns, about 2.2 times the tt loads), where one edge takes 0.8 s (a2111oi_2) to 2.0 s (ebufn_8). Refinement adds about 275 runs per arc (a2111oi_2 D1: 65 of 480 probes missed 2% or 0.8 ps). At the old 0.5 s cap the probes alone would take 48.6 min of CI on 2 cores.
     - medium
     - Budgets set per edge and per arc, ``tmax`` scaled with the edge, and the CI sample sized by one timed CI run on 2 cores.
     - The CI sample of release 2 at tt (nor4b_1, ebufn_8, inv_1, buf_1 and nand2_1, 10464 benches) is sized by the timed CI run recorded in ``cells/ci.toml``. Run 5e0187b characterised the nine cells at tt_025C_1v80 alone in 23 min 43 s on 6 workers (44383 benches, 7909 s of bench time, 0.18 s per bench), with 416 to 1292 probes per arc over both edges beyond the kit grid's 98 points, against the plan's 275 probes and points, so the plan's 30 minutes for three corners on 8 cores is not met by this method. The ss_125C grid is not built.
   * - DR9
     - signoff places its between-point check at the arithmetic centre of a grid cell (202.4 ps = (122.5 + 282.3) / 2). Refinement that probes the same centres would have the unseen-points gate judge points that the fit had seen.
     - high
     - Refinement probes at one third and two thirds of each interval, never at a centre.
     - Every probe lies on a grid line of the other axis (Lucap method, section 6.3), so it cannot be a centre however the grid is refined. ``tests/test_tables.py``: after three rounds of refinement on both axes, no probe of any round lies at the centre of a final grid cell.
   * - DR10
     - A CI sample of seven cells at tt and two at ss and ff is not one signoff configuration, because signoff judges every listed cell at every corner, so ten cell-corners would read as absent.
     - medium
     - ``signoff/lucap.toml`` lists a CI sample present at every corner, and ``signoff/library.toml`` lists every cell. Both include the locked limits.
     - Met now: ``signoff/lucap.toml`` and ``signoff/library.toml`` both list the nine cells of release 1, all built at every built corner (tt_025C_1v80). The other corners come with release 2.
   * - DR11
     - ``abc -liberty`` on the six cells and inv_1 maps neither the 4-bit adder nor the 4:1 multiplexer ("needs AND2 or NAND2").
     - high
     - buf_1 and nand2_1 are added as helper cells. The adder then maps to inv_1, nand2_1, nor4b_1 and xnor3_1, the multiplexer to mux2_4.
     - All three helper cells are characterised and proved in run 106b676. inv_1 and nand2_1 pass and are written, while buf_1, nor4b_1, xnor3_1 and mux2_4 miss the proof and are left out (C2), so the mapping of release 2 will fail on this library until they pass. The Yosys mapping check comes with release 2.
   * - DR12
     - The specification loads the models once per corner, and Lucap once per worker, cell and corner. One circuit per corner holding all nine cells made each nor4b_1 run about 20 times slower (measured), because idle devices are still evaluated at every step.
     - low
     - The models are never parsed per point, and the parse share of run time is reported and held below 10%. The literal requirement is not met, so it stands on the pending list with this measurement.
     - Parse-share figure in each run report (``build/reports/CORNER/run.txt``). Run 8735bde measured 48.7%, and run 6835ef8, whose fit benches give each circuit more to do, 20.4%, so the 10% bound is not met yet. Pending row ``lucap-spec:model-load-per-corner``.

2. Cases of the second review and of release 1
==============================================

The table below holds the cases of the second review, filed as issue 4 (R2), and the cases found while building release 1 (B).

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R2.1
     - The electromigration load never reaches the user. Every Liberty attribute carries the delay capacitance, which stops at the 50% crossing, while nor4b_1 A draws 2.02 fF over the whole edge, more than the resistor-driven values of 1.61 to 1.89 fF.
     - high
     - The greatest edge charge over swing of each pin and edge is written as ``lucap_rise_edge_capacitance`` and ``lucap_fall_edge_capacitance``, declared with ``define`` and documented as the electromigration load.
     - ``tests/test_liberty.py``.
   * - R2.2
     - A cell that misses at one corner ships unjudged at the other two.
     - high
     - The merge leaves a cell that failed at any corner of the list out of every corner's library, and fails when the library holds a cell that the signoff configuration does not list.
     - ``tests/test_merge.py``.
   * - R2.3
     - The library has no slew or load limits, so slew sign-off passes with nothing checked.
     - high
     - Not built yet. Release 1 writes no timing tables, so there is no characterised range to bound. The rule is ``max_transition`` on pins and ``max_capacitance`` on outputs, no higher than the characterised range, with a test that OpenSTA reports a violation just past each limit.
     - Pending row ``lucap-spec:slew-load-limits``.
   * - B1
     - nor4b_1 Y driven high through four series PMOS moved 16.8 mV under the plan's 1 uA test current at tt, past the 10 mV driven bound, so the cell failed logic discovery.
     - high
     - The test current is 0.1 uA, with the 100 mV and 10 mV bounds kept.
     - ``tests/test_method.py`` and ``tests/test_logic_rules.py``.
   * - B2
     - ebufn_8 Z driven with the driver off: the charge still moved 0.102% per ns after an 8 ns tail, because an internal stack node creeps up through subthreshold conduction.
     - medium
     - The full window tries tails up to 32 ns, by count. Two of the four Z edges closed at 16 ns in run 8735bde.
     - The tail of each edge in the run report (``build/reports/CORNER/CELL.json``).
   * - B3
     - ebufn_8 TE_B falling: the delay capacitance, 6.675 fF, lies a factor 1.41 below the charge over swing of 9.43 to 9.76 fF that signoff's capacitance comparison measures, which allows a factor of 1.35.
     - medium
     - Closed. The resistor proof judges the delay capacitance and passes TE_B, at worst -2.99% rising and +3.74% falling against 5%, at 0.282311 ns, where the written fall capacitance is 6.69 fF. ebufn_8 is now left out of the library for a miss on Z (P1), so signoff no longer judges TE_B, and the row was removed because nothing fails under it.
     - The proof run of commit 3ac490b (Lucap capacitance proof, section 6).
   * - B4
     - ngspice reports dynamic gmin stepping on its error stream as ``Note:`` lines during operating points at gmin 1e-15, which failed logic benches that had converged.
     - medium
     - ``Note:`` lines are recorded apart from errors and do not fail a bench. Every other error-stream line does.
     - ``tests/test_error_lines.py``.
   * - B5
     - ``alter`` keeps the number of points that a PWL source was loaded with, so a longer PWL never reached the circuit and the pin did not move.
     - high
     - Every PWL source is loaded and altered with exactly eight points.
     - ``tests/test_engine.py``.
   * - B6
     - Each circuit loaded into one libngspice instance parsed slower than the last: inv_1 loaded five times in turn, with ``remcirc`` between, took 5.2, 12.2, 23.8, 38.1 and 60.9 s. A worker that moved from cell to cell would not stay near the 7 s parse of the budgets.
     - high
     - A worker process holds one circuit for its life. A worker that must change circuit is replaced by a new process.
     - ``tests/test_pool.py``: a worker that changes circuit is replaced, and a third run on the same circuit parses nothing.
   * - B7
     - A worker changed into its run folder and then wrote a failed bench's deck under the relative folder name again, so with the default relative ``--out`` every failing bench killed its worker and left no deck.
     - high
     - The run folder is made absolute before the worker changes into it.
     - ``tests/test_pool.py``: a failed bench leaves its deck under a relative run folder.
   * - B8
     - A pool whose workers died while starting restarted them without end, so the run never returned.
     - medium
     - After three workers in a row die or fail to start, every chunk left fails with that reason.
     - ``tests/test_pool.py``: a run whose workers cannot load libngspice ends with every bench failed.
   * - B9
     - ngspice keeps a record of every command sent through ``ngSpice_Command`` (about 0.3 kB each, whatever the command), so a worker grew by about 15 kB per staged bench, 7 MB over 500.
     - medium
     - A NULL command, which frees that record, is sent after every bench.
     - ``tests/test_pool.py``: a worker's resident size grows by less than 1 MB over 500 benches.
   * - B10
     - ``meas ... integ`` with ``to=`` past the end of the data so far returns the integral up to the data's end with no error (paused at 0.505 ns, ``to=2e-9`` gave the charge to 0.505 ns).
     - medium
     - Every window's charge is measured beside ``find i_abs at=`` its close, which fails when the data does not reach it, and each pause falls two steps past its window.
     - ``tests/test_pool.py``: a window that closes at the 8 ns tail equals one straight run to 8 ns.
   * - B11
     - Nine cells on eight jobs: a2111oi_2's main circuit ran on one worker from 3 s to 118 s while new workers were started for circuits of 2 to 24 benches, and buf_1's logic waited 54 s for a worker, so its edges started last.
     - medium
     - Logic points are urgent and go first, and among the rest the circuit that would take longest as it stands is served first. The same run then ended in 88 s.
     - ``tests/test_pool.py``: the circuit with more work per worker is wanted first, in both orders; the pool benchmark.

3. Cases against the engine change
==================================

The engine was changed so that one pool serves a whole run through callbacks and a full window that has not closed resumes its own transient instead of running again from the start (sections 2.1, 2.2 and 5.1 of the method). A note of the change was given, with the specification and the plan, to a reviewer who had no part in it. The reviewer worked cases through it, some with short ngspice runs on the kit netlists, and reported nine faults. The table below holds each with its fix.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR19
     - The bench ended as soon as the pin's window closed, while the output could still be moving. buf_1 at ss_125C_1v60 on the 98 points of the ss_100C_1v60 grid: every window closed at 2 ns, but in 17 benches the output had not reached its slew threshold and in 6 not its 50% point (0.01 ns and 0.2747 pF: the bench ends at 2.13 ns with X at 0.479 V, X crosses 50% at 3.58 ns), so the delay and slew ``meas`` fail.
     - high
     - A stage before the last that leaves a ``meas`` unfound (``out of interval``) goes on to its next stage, and the window is judged only once every figure is found. The last stage must find them all.
     - ``tests/test_error_lines.py``: an unfound point goes on to the next stage and fails in the last. The ss grid benches come with release 2.
   * - DR20
     - At ff_n40C_1v95 every ``op`` and ``tran`` writes BSIM4 parameter-check lines to ngspice's error stream (``Checking parameters for BSIM 4.5 model ...nshort_model.40`` and ``Warning: Eta0 = -0.0328129 is negative.``), on all nine cells, and at ss_125C_1v60 on fa_1, xnor3_1 and nor4b_1. Every bench of those cells at those corners fails. nor4b_1's first logic point at ff_n40C_1v95 failed so, with ten such lines.
     - high
     - Each worker runs an operating point right after it loads a circuit and records the lines it writes, which must all be of the parameter-check form. A bench accepts exactly the recorded lines of its own circuit, and the set is written into the cell's report once per corner (DR37).
     - ``tests/test_model_checks.py``: inv_1 at ff_n40C_1v95 in ngspice, run fresh, from the cache and from the cache with its recorded sets deleted.
   * - DR21
     - A worker dies in the middle of a chunk (a2111oi_2's second logic chunk, at its ninth bench). Queued again, a bench that always kills its worker loops at one parse per try. Dropped, the cell's last logic result never arrives, its edges are never submitted, and the drain ends with the cell missing and no failure recorded.
     - high
     - Every bench of the chunk that the worker had not reported fails with its exit code and is not retried, so the cell fails by name. After three deaths in a row the run is abandoned.
     - ``tests/test_pool.py``: a worker killed during its chunk fails the chunk and the drain ends.
   * - DR22
     - Ctrl-C 20 s into a chunk of 16 benches at 2 s each: ten benches have finished, but the chunk's transaction never commits, so up to 120 benches are lost across eight workers.
     - medium
     - Each worker reports every bench as it ends. On an exception or Ctrl-C the parent stores every result it has received before it ends the workers.
     - ``tests/test_cli.py``: Ctrl-C ends a run with one line, exit 130 and no process left, and the count it gives matches the cache.
   * - DR23
     - A one-job run replaces its worker before the callbacks of the chunk that finished a cell's logic have run, so the cell's edges find no worker holding their circuit and every main circuit is parsed twice (27 parses for 18 circuits).
     - medium
     - The drain calls back every result before any worker is given new work.
     - ``tests/test_pool.py``: benches that a callback submits go to the worker that holds their circuit, with one parse per circuit on one job.
   * - DR24
     - The note claimed no parse share, and none below the plan's 10% can be reached. From the 2-job figures, 18 circuits parsed once each still leave at least 30.5% for capacitance benches alone.
     - medium
     - Not changed. The parse share is measured per cell and per run, and stands on the pending list with its figure until the timing benches of release 2 are added to the same circuits.
     - Pending row ``lucap-spec:parse-share``, and the pool benchmark in ``doc/bench-pool.txt``.
   * - DR25
     - A resumed stage writes ``simulation interrupted``, not ``tran simulation interrupted`` (measured), so a filter written from the note would fail every edge that pauses twice, such as ebufn_8 Z rising, which closes at 16 ns.
     - low
     - Both forms are accepted, and only in a stage that also shows the condition line.
     - ``tests/test_error_lines.py``, both forms, with and without a condition line.
   * - DR26
     - The rule for a second worker counted benches (64 waiting per worker). At ss, 64 benches at 2 s are 128 s of work, so a free worker could sit idle beside it rather than spend 7 s on a parse.
     - low
     - Waiting work is counted in seconds, from the measured mean time of each kind of bench (a logic point or an edge), and another worker is added when the work exceeds P h (h + 1).
     - ``tests/test_pool.py``: another worker is wanted only past P h (h + 1), just below and just past the limit for one and two holders.
   * - DR27
     - The note did not say whether a free slot obeys the rule for a second worker, so a one-cell rebuild of nor4b_1 on eight jobs could start three workers for 48 logic points. It also left the plan's Dask path unstated.
     - low
     - A free slot obeys the same rule as a replacement. The Dask path of the plan is not built, because no run yet needs more than one machine.
     - ``tests/test_pool.py``, as for DR26.

4. Cases of the changes after release 1's foundation
=====================================================

Four parts of the plan changed after the first landing: named kit corners, the 'tool:' route for a pin whose delay capacitance lies beyond signoff's factor of its charge over swing, the proof between characterisation and merge, and the kit gate against plain and extracted netlists. A reviewer who had no part in them was given the specification and the whole plan and worked cases through them. The table below holds the six faults reported.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR13
     - rise_fall_swap planted in a copy: the proof marks nor4b_1 A as missed, the merge leaves nor4b_1 out, and the copy's pending list has no row for it, so the fault's build fails, and a crash is no catch. Proving the merged library instead would not find nor4b_1 at all.
     - high
     - A fault's build characterises only. Its command runs the proof on the faulted cell's per-cell files and prints the miss line, and it passes on a clean copy. charge_x1000 is caught by the proof too. A clean nor4b_1 misses on D_N (P2), so each of the three faults is planted on pin A and its command proves pin A alone.
     - The ``rise_fall_swap``, ``charge_x1000`` and ``nmos_length`` entries of ``signoff/lucap.toml``. Their margins are in the Lucap capacitance proof, section 7.
   * - DR14
     - nand2_1 misses one proof point at ss_125C_1v60 only. It is left out at tt and ff too, but only the ss row was demanded, so signoff later finds it absent at tt and ff with no row. A 'tool:' row of a cell that is left out has nothing failing under it.
     - high
     - The merge demands a present row for every corner of the cell list from which a cell is left out. A 'tool:' row under which nothing fails is removed, as the ebufn_8 TE_B rows were.
     - ``tests/test_merge.py``: a cell that misses at one of two corners, with a row at each corner, at both and at none.
   * - DR15
     - The kit gate for pin capacitance at 25% fails on plain netlists by the plan's own figures, a pooled median of 25.3% over nine cells, because the plain netlists carry no wiring.
     - high
     - The written library is to be characterised from Magic-extracted netlists, on which the same nine cells gave a pooled median of 7.7%, and the gate holds it to 10%.
     - Not built. Pending rows ``lucap-spec:magic-extraction`` and ``lucap-spec:kit-median-histograms``.
   * - DR16
     - ebufn_8 TE_B: a 'tool:' row that claims signoff is wrong, where signoff measures another quantity.
     - medium
     - Not changed, because ``[models] differs`` would switch the capacitance comparison off for every pin. The row gives both figures and the proof's error. ebufn_8 is now left out for Z, so the row was removed until the cell returns.
     - The proof's TE_B results (Lucap capacitance proof, section 6) and B3.
   * - DR17
     - Named corners: tt_025C_1v60, ss_125C_1v80, every sf and fs corner and ss_030C_1v60 have no kit Liberty of their own process and supply, or no tie-break.
     - low
     - Any corner of the kit's pattern PROCESS_TEMP_VOLT is served. Its header and grids come from the kit Liberty of the same name, else from the nearest shipped file by a fixed order (the same process, else tt; the nearest supply; the nearest temperature; the hotter on a tie), named in the Liberty comment and the reports. Two supplies equally far at one temperature, which the order leaves open (ss_n40C_1v50 with 1v40 and 1v60 alone), take the lower one. A name that does not parse, and a model section that the model library lacks, are refused with exit 2, naming the corners that the kit ships.
     - ``tests/test_corners.py``: tt_025C_1v60, an sf corner, the tie at ss_030C_1v60, ss_125C_1v60, unequal distances in both orders, the supply tie, refused names, the made-up process ``nokit``, and a model library that lacks a section.
   * - DR18
     - A batch deck parses the models for about 7 s, so one deck per point would cost about 22 minutes of CPU on nor4b_1 alone.
     - medium
     - One deck per cell, corner and pin, whose control block steps through the states, edges and R values with ``alter``.
     - The seconds of every deck in each verdict: 19 to 22 s per pin of nor4b_1 (96 transients and 608 AC analyses each) on commit 3ac490b.

5. Cases found while building the proof
=======================================

The table below holds the cases that the proof, its study and its test cases found.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - P1
     - ebufn_8 Z with the driver off, driven through R: its effective capacitance moves with the drive, from 4.146 fF at 0.5 times the reference transition to 4.685 fF at 2 times (falling, state !A&TE_B), against 4.792 fF written. The proof misses by up to -13.48%. Z reaches the inner nets of the output stage through transistor channels, whose resistance holds their charge back on a fast edge.
     - high
     - None within one value per edge, which Liberty's capacitance attributes hold. ebufn_8 is left out of the library and listed with its error. Receiver capacitance tables per slew (a later release) are the model that can carry it.
     - Pending rows ``lucap:liberty:sky130_fd_sc_hd__ebufn_8/tt_025C_1v80/present`` and its ``library:`` twin.
   * - P2
     - nor4b_1 D_N rising, driven through R: 0.980, 1.026 and 1.078 fF at 0.5, 1 and 2 times the reference transition against 0.995 fF written, a miss of +8.41% at 2 times. D_N drives an inverter, which switches before the pin's 50% crossing on a slow edge. At 0.122474 ns the miss was +6.57%. The study's pins, which the issue fixed, do not include D_N.
     - high
     - None within one value per edge. nor4b_1 is left out of the library and listed with its error. The three planted faults moved to pin A, whose proof passes.
     - Pending rows ``lucap:liberty:sky130_fd_sc_hd__nor4b_1/tt_025C_1v80/present`` and its ``library:`` twin.
   * - P3
     - The first AC comparison took the quiescent AC with the channel nets free. On nor4b_1 B rising in state A&C&!D_N it gave 1.334 fF against the held run's 1.895 fF (-29.6%), because a floating stack net follows the gate in small signal.
     - medium
     - The quiescent AC is taken with the channel nets held, as in the held run it is compared with.
     - The proof run of commit 3ac490b: every ``ac_start`` comparison within +1.39%.
   * - P4
     - ngspice writes its notes on gmin stepping to the error stream unbuffered, and in one log file they cut a printed figure in two (``a_s_3_rise_b``, three note lines, ``ias20 = ...``), so the figure was missing and the proof stopped.
     - medium
     - Standard output and error go to two files, and an ``Error`` line on either stops the proof.
     - ``tests/test_proof_rules.py``: an error line in the log fails, a figure missing from the log fails.
   * - P5
     - Integrating the source current with ``meas integ`` lost 0.1% on a linear capacitor at a step of RC/20, and 1% to 3% at a step of 10 to 50 ps. On a 10 ns transient, the charge of nor4b_1 B and C falling still moved by 0.13% to 0.23% over the last 2 ns.
     - medium
     - Each source current feeds a current-controlled current source into a 1 fF capacitor, which conserves charge at any step, over a 40 ns transient at a 100 ps step. The 50% times come from a separate short transient at RC/50.
     - The calibration of every transient against R C ln 2 and C V within 0.1%, and ``tests/test_proof_ngspice.py``.
   * - P6
     - The held run's start charge lost half of ngspice's first step (0.2 ps) where the current jumps, -1.0% on a linear capacitor falling.
     - medium
     - The held run's source rests at one more point 1% of a step before the edge.
     - ``tests/test_method.py``: the start charge of a linear capacitor, on both edges, within 0.1%.
   * - P7
     - ebufn_8 Z's kit load grid starts at 10.25 fF, so there are no two grid points around 10 fF.
     - low
     - The proof and the study take the first two points of such a grid (10.74 fF).
     - ``tests/test_proof_rules.py``: loads between two grid points, with grids below, around and above 10 fF.
   * - P8
     - mux2_4 S rising, driven through R: its effective capacitance at 2 times the transition is 5.4% to 10.1% above that at 0.5 times, at every kit grid point, so no reference transition lets it pass.
     - medium
     - None. mux2_4 is not written yet, and when it is, its proof decides.
     - Lucap reference transition study, section 5.
   * - P9
     - The study's step bench of ebufn_8 TE_B rising through 344 ohm (k = 0.5 at 0.01 ns) took a time step of R times 0.02 fF, 6.88 fs, and ngspice stopped at the first time point with ``Timestep too small``, as it did at 8 and 10 fs, while every step from 12 fs up ran.
     - low
     - The step bench's time step is held at 20 fs or more. The first run, which made no choice, is recorded.
     - ``tests/test_fit.py``: the fit's step bench keeps the 20 fs floor, and its step lies between 20 fs and the cap; Lucap reference transition study, section 7.2.

6. Cases found while bringing in the nine cells
===============================================

The table below holds the cases found while the other seven cells of release 1 were characterised and proved.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - C1
     - The per-transistor table of the first nine-cell run gave a drain charge and peak of exactly 0 on every transistor of every cell. ``delete all``, which the pool issues before each bench and each stage, also clears the save lines that savecurrents sets, so ngspice read ``@m...[id]`` as the device's present value, a scalar, near zero after the edge. The probe charges, the written capacitance and the sum check were unaffected.
     - medium
     - Each breakdown bench repeats ``save all`` and the drain vector of each probed transistor after every ``delete all`` (efbe8ff).
     - ``tests/test_method.py``: nor4b_1 A rising's drain charge and peak on X9 equal a plain ``ngspice -b`` transient of the same bench within 0.1% (23.40 fC, 158.1 uA), and the charge lies between the load's C V (14.96 fC) and twice it.
   * - C2
     - Seven of the nine cells miss the resistor proof in run 106b676. Six miss on a rising edge at 2 times the reference transition, each with a positive error (a2111oi_2 D1 +8.43%, buf_1 A +8.12%, xnor3_1 C +9.36%, mux2_4 S +6.10%, nor4b_1 D_N +8.41%, fa_1 CIN +5.01%). ebufn_8 misses on Z with its driver off at 0.5 times (-13.48%). On a slow rising edge the pin's first stage switches before the pin's 50% crossing, so its Miller charge falls inside the delay window, and one value per edge cannot hold within 5% from 0.5 to 2 times the transition.
     - high
     - The written value is now fitted under a resistive drive over the proof's span (Lucap method, section 5.7, and section 7 below). The 5% bound, the drive range and the proof are unchanged. In run 6835ef8 six cells pass. xnor3_1 C rising and ebufn_8 Z falling, whose C_eff moves by more than 10.5% over the span, still miss, and a2111oi_2 fails its fit (W1). Receiver capacitance per slew is the model that could carry those pins, and it is a later release.
     - The proof verdicts of run 6835ef8 and the present rows of ``signoff/pending``. The verdict tables of the latest library run are in the Lucap results document, section 2.

7. Cases against the fit under a resistive drive
================================================

The written capacitance changed from a stiff ramp at one transition to a fit under a resistive drive over the proof's span, and the receiver model was planned. A reviewer who had no part in the change was given the specification and the whole plan and worked cases through it by reading. The table below holds the six faults reported. DR19 to DR27 stand in section 3.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR28
     - nor4b_1 D_N rising, about 1.0 fF at T = 0.282311 ns: a fit that ran every grid point in the span, T included, had a 203.6 kohm bench that was the proof's R_1 with another load, so the proof's unseen conditions shrank to the load alone.
     - high
     - The fit leaves out the reference transition, and every simulated R within 2% of one of the proof's R values for the solved nominal, and then solves the nominal again. The value of a state comes from interpolation between simulated fit points only.
     - ``tests/test_fit.py``: a fit R exactly 2% and just under 2% from a proof R is left out and one just over is kept; no first-pass R lies within 2% of a proof R; a point that the solved nominal's R_2 comes within 0.4% of is dropped. In run 6835ef8 no simulated R came within 2% of a proof R.
   * - DR29
     - A new reference-transition study that picks the grid point with the smallest predicted proof error would choose the proof's drive band by the error it will show. At 1.5 ns the span has no grid point above 3 ns, at 0.01 ns ebufn_8 Z's minimum state has t50 = 0.69 ps, and the ss grid does not hold 0.282311 ns.
     - high
     - No new study. Every corner takes the point of its own grid nearest 0.282311 ns (0.223607 ns at ss_125C_1v60), and the study's code was removed (Lucap reference transition study, section 7.4).
     - ``reference_transition_ns`` of every report and proof verdict of run 6835ef8 (tt_025C_1v80 alone) is 0.282311. ``tests/test_kit.py``: inv_1 at ss_125C_1v60 takes 0.223607 ns.
   * - DR30
     - The receiver tables' proof at one third and two thirds of each interval would judge the very points that refinement probes and the fit runs, so a bump at an interval centre stays unseen.
     - high
     - The receiver tables are proved at one quarter and three quarters of every interval, the last included.
     - Not built. The receiver model release will carry the test that no proof transition equals a probe or fit transition (``lucap-spec:receiver-capacitance`` on ``signoff/pending``).
   * - DR31
     - Iterating C_nom to 0.1% takes three passes, about 21 transients per pin, state and edge, over 10 more minutes of CI on 2 cores.
     - medium
     - One fit pass, C_nom solved as the fixed point of the interpolated curves, a second pass only where the span leaves the bracket.
     - Run 6835ef8: every pin and edge of the eight cells with a report settled in one pass with six fit benches per state. The timed two-core CI run of commit 7cc6ec1 took 1359 s in all.
   * - DR32
     - charge_x1000 no longer reaches any written capacitance, because the written value comes from the 50% time, so a catch by the resistor drive cannot happen.
     - medium
     - The edge charge stays written per pin and edge (``lucap_rise_edge_capacitance``, ``lucap_fall_edge_capacitance``), and the proof's 1% charge check catches the fault. Its ``says`` is the charge miss line.
     - The charge_x1000 entry of ``signoff/lucap.toml``, which says ``proof: miss sky130_fd_sc_hd__nor4b_1/tt_025C_1v80 A rise charge``.
   * - DR33
     - ``receiver_capacitance2_fall`` from 50% to the upper slew threshold: a falling pin crosses 80% before 50%, so the window is negative or the bench fails on every pin.
     - medium
     - The second window runs from the 50% threshold to the far slew threshold, the upper one on a rising edge and the lower one on a falling edge.
     - Not built. The receiver model release will carry the test of the four windows on a linear capacitor against R C ln 2 and R C ln 2.5.

8. Cases found while fitting under a resistive drive
====================================================

The table below holds the cases found while the fit was built and the nine cells were characterised with it.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - W1
     - a2111oi_2 D1 falling in state A1&A2&!B1&!C1: C_eff rises 0.17% from 27.2 to 50.9 kohm and turns back 0.24% by 144.7 kohm (3.2428, 3.2468, 3.2483, 3.2466, 3.2437 and 3.2404 fF). The fit refuses a curve that is not monotonic over the span, so the cell fails and no Liberty file is written, although a single value would hold this state within 0.2%.
     - medium
     - A curve that turns over the span is no longer refused. One more pass runs at the middle in R of the two intervals around each point where C_eff turns, an extra R within 2% of a proof R being left out like every fit R, and the state is written at the mid-range of its least and greatest C_eff over the simulated points and the span's ends (Lucap method, section 5.7). The pass runs once per pin and edge, and a curve that still turns after it is taken as it stands. Characterised alone at tt_025C_1v80 on commit 129fb48, D1 falling got 45.00 and 70.51 kohm, where the state reads 3.24778 and 3.24815 fF, so its greatest stays 3.24831 fF at 50.93 kohm and it is written at 3.24557 fF. D1's ``fall_capacitance`` is 3.26909 fF (state !A1&!A2&!B1&!C1), and the proof passes D1 falling at worst +0.57%. The proof now misses a2111oi_2 on D1 rising (+6.05% against 5% at 103.3 kohm, state A1&!A2&!B1&!C1), which the failed fit had hidden, so the cell stays left out under that miss.
     - ``tests/test_fit.py``: this curve, setting its own span, is written at the mid-range of a hand calculation (3.24551 fF), its extra R values lie at the middle of the two intervals and clear of the proof's R values, a turn at the greatest and at the least passes with either end the other extreme, a garbled value at an extra R fails with no value written, and a monotonic curve keeps its R values and benches. The proof of a2111oi_2 at tt_025C_1v80 on commit 129fb48 (five decks, 920 comparisons).
   * - W2
     - ``make`` stopped at the characterisation when one cell failed (exit 1), so neither the proof nor the merge ran and no library was written, although the merge is the step that leaves a failed cell out and demands its pending row. Run a64634d, the first with a cell that failed, showed it.
     - high
     - The ``lib`` target goes on to the proof and merge on exit 1 of the characterisation and stops on any other code.
     - Run 6835ef8 (``make JOBS=8 FRESH=--fresh``), which merged six cells with a2111oi_2 failed, and CI's ``make ci-lib``.
   * - W3
     - charge_x1000 as first written scaled the charge of both windows. The delay window's charge gives the stiff-ramp nominal that sets the fit's first R values, so they came out 1000 times too small, tens of ohms with R C under the step's 1 ps ramp, and the fit of nor4b_1 A rising failed ("C_eff falls to -3.119e-13 F over the span"). No Liberty file was written, and a crash is no catch.
     - medium
     - The patch scales the charge of the full window, which gives the written edge charge that the proof checks. The fault is the specification's (the integrated charge scaled by 1000), and the written delay capacitance does not come from charge any more.
     - The charge_x1000 entry of ``signoff/lucap.toml``. The failure was seen by characterising nor4b_1 with the earlier patch on a copy of commit 6835ef8.
   * - W4
     - The faults' build, ``make characterise`` on the CI sample, fails when any cell of the sample fails, as a2111oi_2 now does, so every proof fault would read as a crash.
     - high
     - Each proof fault's build characterises nor4b_1 alone, the cell it is planted in.
     - The three proof entries of ``signoff/lucap.toml``, run whole by CI.


9. Cases of the review of the proof and the nine cells
=======================================================

A probe at review ran Lucap at commit 20aacb7 on inv_1 and nand2_1 at tt as a user who relies on it would, in 40 cases. The table below holds its 13 failures and the cases found while they were mended. Each covering test fails on the code before its mend, except where the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - F1
     - A cache row whose figures are not the expected JSON object ended ``characterise`` with a traceback and exit 1. A row holding ``null`` was taken as a miss and simulated again without a word.
     - medium
     - A served row must be a JSON object holding exactly the bench's figure names with numbers, or the damaged-cache message with its ``--fresh`` advice is given, exit 2.
     - ``tests/test_cache.py``: ``test_characterise_on_a_damaged_row_exits_2_with_the_fresh_advice`` (five rows) and the unit tests of ``Cache.get``.
   * - F2
     - Ctrl-C in the first second of ``characterise``, while sympy is imported, printed a traceback of 21 to 52 lines.
     - low
     - ``lucap/__main__.py`` catches the interrupt around every import and the run, prints one line and exits 130. SIGINT stays blocked until the exit, because CPython kills itself by SIGINT at exit once a KeyboardInterrupt has passed through an exec of a string, and the exit code would then be -2. Worker and version-probe children start with SIGINT blocked.
     - ``tests/test_interrupt.py``: Ctrl-C while a module is imported, swept over the start, and as the workers start.
   * - F3
     - Ctrl-C during the proof let every queued deck run to its end, then printed a traceback and exit 130 about 20 s later.
     - medium
     - The proof ends every running ngspice at once, starts no queued deck, prints one line naming the verdicts kept, and exits 130.
     - ``tests/test_proof_runs.py``: ``test_ctrl_c_ends_the_decks_at_once_with_one_line_and_exit_130``, ``test_no_queued_deck_starts_after_ctrl_c``.
   * - F4
     - Ctrl-C after one cell's decks finished kept no verdict for any cell.
     - medium
     - Each cell's verdict is written as soon as its own decks finish. A rerun keeps a verdict whose Liberty file, report, kit netlist and models, ngspice version and proof code all hash as they did, and skips its cell; ``--again`` proves every cell.
     - ``tests/test_proof_runs.py``: ``test_a_cell_whose_decks_finished_keeps_its_verdict_after_ctrl_c``, ``test_a_rerun_proves_only_the_cells_left``; ``tests/test_proof_verdict.py``: the keep rule.
   * - F5
     - After SIGKILL of the proof its ngspice children ran on for 8 to 9 s under PID 1.
     - medium
     - Each ngspice runs in its own process group with the parent-death signal set to SIGKILL, and is started and waited for by one pool thread, which outlives it.
     - ``tests/test_proof_runs.py``: ``test_ngspice_dies_with_a_killed_proof``.
   * - F6
     - A per-cell Liberty file replaced by one with capacitance times 10 and an older file time (as ``cp -p`` gives) was merged under the old pass.
     - high
     - The verdict records the SHA-256 of the Liberty file and of the report as the proof read and parsed them. The merge refuses a verdict whose hash differs from the file as it stands, naming both, exit 2. The file-time check is gone.
     - ``tests/test_merge.py``: ``test_a_liberty_file_replaced_under_an_old_pass_is_refused``; ``tests/test_proof_runs.py``: ``test_each_verdict_holds_the_hashes_of_the_files_it_judged``.
   * - F7
     - ``python -m proof CELL.lib --pin A`` after pin B's capacitance was cut by 10, then ``lucap merge``: the proof passed, the merge exited 0, and B stood at a tenth of its value in the merged library.
     - high
     - The verdict names the pins it proved, and the merge admits a cell only when they hold every input and three-state pin of its Liberty file.
     - ``tests/test_merge.py``: ``test_a_proof_of_one_pin_does_not_admit_a_cell_whose_other_pin_was_cut``; ``tests/test_proof_runs.py``: ``test_each_verdict_names_the_pins_it_proved``.
   * - F8
     - ``lucap merge --corner ss_125C_1v60`` with a cell list that has only tt ended with a traceback and exit 1.
     - low
     - Exit 2 naming the corner and the corners of the list.
     - ``tests/test_merge.py``: ``test_a_corner_that_the_cell_list_lacks_fails_naming_both``.
   * - F9
     - Two ``characterise`` runs at once on one ``--out`` left ``reports/CORNER/run.txt`` of the last run only.
     - medium
     - A run takes a lock on ``OUT/lock`` once its cache is open, and a second run is refused naming the folder and the holder's process, exit 2.
     - ``tests/test_output.py``: ``test_a_second_run_on_one_out_is_refused_while_the_first_holds_it``.
   * - F10, F11, F12
     - ``--out`` on a read-only or full file system, for ``characterise`` and ``merge``: a traceback and exit 1, with 0-byte reports or ``.lib.NNNN.tmp`` files left behind.
     - medium
     - Every file is written through one helper that writes a temporary file, renames it and removes it on failure, and every failure to write or to make a folder exits 2 naming the path and the system's reason. The cache keeps what it held.
     - ``tests/test_output.py`` and ``tests/test_merge.py``: characterise and merge onto a read-only and onto a full tmpfs mounted by the test, which fails when the mount cannot be made.
   * - F13
     - ``characterise LIST --cell nand2_1``, where the list has only inv_1, characterised nand2_1.
     - low
     - Exit 2 naming the cell and the list.
     - ``tests/test_cli.py``: ``test_cell_option_not_in_the_cell_list_exits_2_naming_both``.
   * - F14
     - ``.ci/run`` with a PATH that lacks the system administration folders printed ``ldconfig: command not found`` and installed libngspice0 again.
     - low
     - The missing packages are found by ``.ci/packages``, which looks libngspice up through the loader cache as the engine does (``ctypes.util.find_library``), whatever PATH holds.
     - ``tests/test_ci.py``. The old check, run under the same PATH, printed ``ldconfig: command not found``. The test cannot run the old check itself, because it lived inside ``.ci/run``.
   * - R1
     - The first form of the proof's rerun rule kept a verdict whose Liberty file and report were unchanged, although the proof's own code, the kit netlist, the models or ngspice could have changed since.
     - high
     - The verdict also records ``proof_sha256``, ``kit_sha256`` and ``ngspice_version``, and a verdict is kept only when all match.
     - ``tests/test_proof_verdict.py``: each field changed or missing.
   * - R2
     - The rerun rule does not hash the files that the model library includes, nor the kit Liberty whose load grid sets the proof's loads, so a change to those alone leaves a verdict kept.
     - low
     - None yet. The kit is installed read-only on this machine and ``--again`` proves every cell. CI starts from a clean clone, where no verdict is kept.
     - Stated in the Lucap capacitance proof, section 4.
   * - R3
     - Ctrl-C in the first tens of milliseconds of ``python -m lucap``, during Python's own start-up before any line of the package runs, still prints Python's own output.
     - low
     - None. No code of the package runs yet.
     - Not tested.
   * - R4
     - The progress line of ``characterise`` comes when a cell is finished, and the pool interleaves every cell of a run, so the first line comes late. The CI run of d482549 on two cores printed its first line at 542 s of 612 s, and run 06da6c9 on five workers at 191 s of 219 s.
     - low
     - None at the time. Later a count line was added after every 500 finished benches, with the benches finished and queued and the cells finished, beside the line of each finished cell.
     - ``tests/test_progress.py``: 1,001 benches give exactly two count lines and one cell line, 499 give none. Run 8e3da5a printed its first count line at 46 s of 691 s.
   * - R5
     - A relative ``--kit-root`` of the proof was written into each deck's ``.lib`` line as it stood, and ngspice, which runs in the deck's own folder, would look for the models from there.
     - low
     - The kit root is made absolute before any deck is written.
     - ``tests/test_proof_rules.py``: ``test_a_relative_kit_root_is_made_absolute``.
   * - R6
     - A Ctrl-C that lands inside a weakref callback or a finaliser, such as the module lock's callback of an import, is printed by Python as "Exception ignored" and dropped. ``characterise`` then went on with SIGINT ignored, and the proof went on to prove every cell. The CI run of ae6b1f6 on two cores met it once in the sweep of ``tests/test_interrupt.py``, where the run did not end within 30 s.
     - medium
     - Both entry points set ``sys.unraisablehook``. A dropped KeyboardInterrupt arms the handler again and interrupts the main thread once more from a short-lived thread, because an interrupt raised inside the hook would be dropped in turn.
     - ``tests/test_interrupt.py``: a KeyboardInterrupt raised in a weakref callback while ``lucap.cli``, sympy or ``proof.cli`` is imported, for both commands.

10. Cases of release 2 at tt
============================

The arcs and tables of release 2 met the cases below while they were built and run. Each was found by a run or a test here, and no separate reviewer worked through this change, so the table holds what the runs showed rather than a review. The library run is run 5e0187b, characterised afresh with ``make lib JOBS=6 FRESH=--fresh`` on an 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - T1
     - Probes at one third and two thirds of both axes at once, inside each grid cell, cannot tell which axis misses. On inv_1 A, Y falling, the axis guessed from second differences grew both axes to 13 points and a probe still missed by 1.23 ps against 1.21 ps.
     - high
     - Probes lie on the grid lines, each at one third or two thirds of one axis's interval, so a miss names its axis. A missed interval is cut into parts by the square root of its miss over the bound.
     - ``tests/test_arcs.py``: curvature in load alone adds load points alone; a response that never passes ends at the axis limit, 20 points since section 11. ``tests/test_tables.py``: the cut counts just past 4 and the axis limit. The probes moved to the middle of each interval in section 11 and stay on grid lines.
   * - T2
     - A group without ``when`` whose transition follows the state of the greatest delay steps where two states' delays cross. A step of 36 ps between two states never passed refinement and ended at 13 points (a fake-pool case of ``tests/test_arcs.py``).
     - medium
     - The greatest delay and the greatest transition over the states are taken alone.
     - ``tests/test_tables.py`` and ``tests/test_arcs.py``: unequal states in both orders.
   * - T3
     - Table points at the pin-charge benches' step cap (2 ps, or 1% of a short ramp) took 2334 s of worker time for nor4b_1's 3051 benches, 0.77 s each, in a run that shared the machine with another library run, too slow for the CI sample.
     - medium
     - Table points run at a 5 ps cap. On nor4b_1 A at ten corner and centre points of its grid the delays moved by at most 0.05 ps and the transitions by at most 0.35% against 2 ps. Its 98 grid points took a median of 27.0 s against 45.8 s in one process, a ratio of 0.58 over three pairs of runs with the model parse included. The pin-charge benches keep 2 ps.
     - The timing runs named here were made on this machine and are not repeated in CI. The arcs check of signoff compares every written table against its own ngspice runs.
   * - T4
     - ebufn_8 disable with a 1 kohm pull toward the other rail: the driven Z moved 10% of the swing before the driver turned off, so the delays came out near minus the ramp time (-228 ps at a 282 ps ramp).
     - medium
     - The pull is 10 kohm and engages at the start of TE_B's edge.
     - ``tests/test_three_state.py``: each enable and disable bench starts within 0.1% of its rail and gives a delay above minus the ramp time.
   * - T5
     - The first library run stopped with a KeyError: each sheet's bench was a closure over the loop's pin and states, bound late, so a sheet of mux2_4 asked for another pin's state.
     - high
     - Each sheet's bench is a ``partial`` of its own pin, output and states.
     - ``tests/test_arcs.py``: every arc of a mux with a fake pool asks only for its own pin and states.
   * - T6
     - Each cell declares only the table templates of its own sizes, so the merge refused the library run's per-cell headers as different.
     - high
     - The merge compares headers without their ``del_1_N_M`` templates and declares every size of its cells once, refusing two templates of one name that differ.
     - ``tests/test_merge.py``: templates of two cells declared once; two that differ fail.
   * - T7
     - inv_1 A, Y falling needs more than 13 load points. Refinement cut the load intervals from 1.335 fF up, with six points in all, and at 13 points the probe at 1500 ps and 1.057 fF, in the first interval, still misses by 1.23 ps against 0.8 ps, where the bound is its 0.8 ps floor.
     - medium
     - None at the time. The bound and the 13 points stood, so the arc was left out of inv_1 and stood on ``signoff/pending`` with this error. Section 11 (DR38) raised the axis limit to 20 points.
     - Run 5e0187b. In run 8e3da5a inv_1 A to Y is written with an 11 by 12 rising and a 12 by 15 falling grid (transitions by loads), and its row is gone.
   * - T8
     - The step study of run 89c3a84 halved the 5 ps cap at the four grid corners of every table of the nine cells at tt. At 99 of the 464 points 5 ps moved a figure by more than 0.2% or 0.1 ps, every one at the least load of its table and 97 on the slew, at most 0.29 ps (1.24%) on fa_1 B to SUM rising at 10 ps and 0.5 fF.
     - low
     - None. The cap never goes below 5 ps, and these moves lie within the refinement's level of 2% or 0.8 ps and signoff's 5% or 2 ps. A lower floor at the least loads would be a change of the plan's 5 ps and has not been studied for its cost.
     - ``lucap/step_caps/tt_025C_1v80.toml`` and the Lucap method, section 6.6.
   * - T9
     - A library run's workers are started while the run goes on, and each imports Lucap from the working tree. The tree was changed under a running library run, so later workers could not read the benches that the parent had built, three workers in a row died, and every cell failed.
     - low
     - None in the code. Library runs are started from a clone of the commit that they name, as run 8e3da5a was.
     - The failed run is not kept. Run 8e3da5a was made from a clone.

11. Cases against the cheaper refinement
========================================

Refinement moved to a prediction from the grid and one probe per interval and line, the corners gained a rule for ngspice's model-check lines, and the own checks and budgets were restated. One reviewer who had no part in the change was given the specification and the whole plan, worked cases through it by reading, and reported the five faults below. DR35 belongs to a part that is not built yet and stands here with its key on ``signoff/pending``; DR34 and DR37 were built later.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - DR34
     - The library can lose its only inverter and buffer: inv_1 is left out at tt when its arc misses, and buf_1 A rising holds only 5.7% on the extracted netlists, outside the proof's 5%. ABC then stops ("Cannot find inverter gate in the library", or buffer), and the Yosys gate fails at every corner.
     - high
     - inv_2 and buf_2 join the helper cells, so each function has two candidates, and the mapping check names a missing inverter or buffer.
     - ``tests/test_mapping.py``: libraries without an inverter, without a buffer and without either are named, and ABC is not run on them. Run 9294636: inv_2 and buf_1 miss the proof at ff_n40C_1v95 (K6), and inv_1 and buf_2 pass at every corner, so every merged library holds an inverter and a buffer and both designs map at ss_125C_1v60 and ff_n40C_1v95 (tt_025C_1v80 is left out whole by the pin gate, K7).
   * - DR35
     - Timed paths compared the library, characterised from one netlist, with a transistor run of another (the kit's plain subcircuits against an extracted library), so a path would miss the 10% gate by the netlist alone.
     - high
     - The transistor-level run uses the very subcircuits that the library was characterised from.
     - Not built: ``lucap-spec:timed-paths`` on ``signoff/pending``.
   * - DR36
     - Budgets did not add up: 22,000 benches at the tt cost of 0.18 s take 28.4 minutes for three corners on 8 workers even before ss, whose mean grid transition is 1.11 ns against 0.38 ns and whose loads are 2.2 times larger.
     - medium
     - A worker-time budget at tt of 3,500 s for the nine cells is added, so that the cost of a bench must fall as well as their number. Table benches stop once the output is past its last slew threshold (Lucap method, section 6.2), refinement predicts from the grid and probes once per interval and line (section 6.3), and the step cap grows with the load where the step study allows (section 6.6).
     - Run 8e3da5a: 29,161 benches and 3,701 s of worker time for the nine cells at tt, unseen points left out, against 44,383 and 8,169 s in run 5e0187b. Both still exceed the budget and stand on ``signoff/pending`` as ``lucap-spec:budget-tt``. Run c95a9cb characterised the nine cells at three corners afresh with ``make lib JOBS=8`` on the 8-core machine with nothing else running, in 42 min 8 s of wall time (121,447 benches, 18,792 s of worker time): tt_025C_1v80 34,905 benches and 4,187 s, ss_125C_1v60 46,895 benches and 8,707 s, ff_n40C_1v95 39,647 benches and 5,899 s, where nor4b_1 stopped at one bench that did not converge. At ss a bench costs 1.59 times as much as at tt, and the corner costs 1.34 times the benches and 2.08 times the worker time of tt. The characterisation alone misses the plan's 30 minutes for the whole library, which stands on ``signoff/pending`` as ``lucap-spec:budget-library``.
   * - DR37
     - Accepting whatever a circuit's first analysis writes makes a verdict depend on how chunks were dealt: a worker whose first bench needed gmin stepping would accept that line on every later bench, while the same bench fails on another worker.
     - medium
     - Only lines of the parameter-check form are accepted, taken from an operating point run right after loading, and the set must be the same on every worker. The set is stored in the cache beside the benches, keyed by the circuit, the ngspice version and the model files, and a circuit whose set is not stored is loaded once with no bench, so a run served from the cache reports the same lines.
     - ``tests/test_model_checks.py``: a recorded line accepted on its own circuit and refused on another, a new line, a line of another form in the first analysis, sets that differ between two workers in both orders, and the set served from the cache; ``tests/test_cache.py``: a garbled stored set is a damaged cache.
   * - DR38
     - The middle probe still leaves inv_1 out: the 1.23 ps miss at one third becomes about 1.38 ps at the middle, with 13 load points, and at the small-load knee a one-sided second difference predicts about half the true error, so the prediction does not cut there.
     - medium
     - The prediction only cuts early and never passes an interval, the per-axis level of 40% of the sign-off bound is kept because the centre error sums both axes, and the axis limit rises from 13 to 20 points. An interval with neighbours on both sides takes the mean of its two curvatures.
     - ``tests/test_tables.py``: the prediction is exact on a quadratic, low on a square root, just under and past each level, and the mean in both orders; the 19-point axis still cuts and the 20-point axis is full. ``tests/test_arcs.py``: a knee that the prediction misses is cut by its probe, and a miss on 20 points leaves the arc out. Run 8e3da5a: inv_1 A to Y is written (11 by 12 and 12 by 15), and its unseen points are within 0.76 ps of ngspice against 2 ps.

12. Cases of the review of release 2
====================================

A probe of the repairs of release 1 and of the timing arcs was run at review on copies of the project, as a new user would run it. Every earlier failure (F1 to F14) behaved as its row says, and so did a Ctrl-C during the arcs. The table below holds the seven cases that did not, with their mends, and one case (R14) found while they were mended. Each covering test fails on the code before its mend, except where the column says otherwise.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - R7
     - One cache row of inv_1 set to ``{"dc_y": NaN}``, or to ``1e999``, then a rerun: exit 1, the cell failed for a wrong reason ("an output level is missing from the DC runs") with a ``.failed`` file, and ``make lib``, which accepts exit 1, left the cell out without a word.
     - medium
     - A served figure must be a finite number, so NaN and Infinity (which ``1e999`` becomes) give the damaged-row message with its ``--fresh`` advice, exit 2. A bench whose figure comes back from ngspice as NaN or Infinity now fails as a bench and is never stored, and the cache refuses to store one.
     - ``tests/test_cache.py``: four rows of the damaged-row test and two of ``test_characterise_on_a_damaged_row_exits_2_with_the_fresh_advice``, and ``test_a_figure_that_is_not_finite_is_never_stored``; ``tests/test_error_lines.py``: ``test_a_figure_that_is_not_finite_fails_the_bench``. The earlier test that served NaN and Infinity from a row is replaced by one that serves the largest and least finite numbers.
   * - R8
     - ``python -m proof`` with ``--out`` on a read-only folder, and on a full disk: "the proof crashed: OSError", with no path named on the full disk, and a 4096-byte ``CELL.json.PID.tmp``, a partial ``deck.sp`` and empty ``deck.sp`` and ``deck.err`` files left. Once "the log lacks the figures" was printed instead, because ngspice's own writes to its log failed without a word.
     - medium
     - Every write of the proof goes through one module that names the path and the system's reason and removes what it left. ``--out`` is made and one block is written to it before any deck runs. ngspice's output and error streams come back through two pipes and the proof writes ``deck.log`` and ``deck.err`` itself, so a full disk is reported as such. A deck whose files cannot all be written is removed whole, and a verdict is written through a temporary file that a failed write removes. Empty run folders of such a deck stay.
     - ``tests/test_proof_disk.py``: a read-only ``--out`` that exists and one that must be made, a full ``--out`` that keeps an earlier verdict, a disk that fills under the first deck, a log or error log that does not fit, a verdict on a full and on a read-only disk, and an ``--out`` that is a file.
   * - R9
     - buf_1's timing group without ``when`` deleted by hand from its per-cell Liberty file, the proof run again (pass), then the merge: exit 0, and buf_1 entered the library with one of its two timing groups.
     - high
     - ``characterise`` records the SHA-256 of the Liberty text in the report written with it (``liberty_sha256``), and the merge admits a cell only when its Liberty file has that digest, so an edited file is refused naming it and the report, exit 2. A report without a sound digest is refused too.
     - ``tests/test_merge.py``: ``test_a_liberty_file_edited_after_characterisation_is_refused_though_proved_again`` (one space, one digit, one pin), ``test_a_three_state_file_that_lost_its_three_state_line_is_refused``, ``test_a_report_without_a_sound_digest_of_the_liberty_file_is_refused``; ``tests/test_output.py``: the digest of a real inv_1 run equals that of its file.
   * - R10
     - SIGINT to the proof about 0.7 s after its start, in about 100 tries: once "ngspice -v exited with -2 and printed no version", exit 2, and once a 15-line traceback, exit 130.
     - low
     - A SIGINT sent to the process group reaches an ngspice child before it leaves the group, so an ngspice killed by SIGINT, and any failure once the run was stopped, counts as an interruption. The entry point takes SIGINT before its imports and only notes a Ctrl-C there, because a KeyboardInterrupt raised inside numpy or after an exec of a string ends in an import error or in exit -2, and the proof ends with exit 130 once the imports are done. The handler is never restored before the exit. A SIGINT that arrives after the outcome is decided changes nothing, so a failed run still exits 2 with its own line.
     - ``tests/test_proof_interrupt.py``: ``ngspice -v`` and a deck killed by SIGINT, a Ctrl-C at the first line of ``main`` and one dropped by Python there, a failure after a stop, SIGTERM as the contrast, and a sweep of SIGINT to the process group over the first 1.6 s in 0.1 s steps. The sweep also passes on the code before the mend, because the races are narrower than its steps. 320 further tries at 10 ms and 2 ms steps on the mended code all ended with exit 130 and one line.
   * - R11
     - ``characterise --corner ss_125C_1v60`` on a cell list that holds tt only was accepted, ran for 409 s and wrote files that ``merge --corner`` then refused.
     - low
     - Exit 2 at once, naming the corner and the list's corners, before the cache is opened.
     - ``tests/test_cli.py``: ``test_corner_option_outside_the_cell_list_exits_2_at_once`` (three lists).
   * - R12
     - ``cells = []`` gave "'cells' must be a list of cell names", and a kit Liberty cut short gave "cell sky130_fd_sc_hd__a2111oi_4 is not closed in the Liberty text" with no file named.
     - low
     - The message says that the list is empty. Every error met while the kit Liberty's header or grids are read is given with the file's path.
     - ``tests/test_cli.py``: the "no cell" row of ``test_cell_list_with_repeated_or_empty_entries_exits_2``; ``tests/test_kit.py``: ``test_a_kit_liberty_cut_inside_a_cell_is_named``, ``test_a_kit_liberty_cut_inside_its_header_is_named``.
   * - R13
     - ``.ci/packages`` under a PATH without the folder of the installed tools listed ngspice, yosys and opensta as missing, so ``.ci/run`` would install Debian's ngspice 44.2, Yosys 0.52 and an older OpenSTA while the README needs ngspice 45.
     - medium
     - After the apt step ``.ci/run`` runs ``.ci/versions``, which reads the version of Python, ngspice, libngspice (through its own ``version -s`` command), Icarus Verilog, Yosys and OpenSTA, compares each field as a whole number with the least version that the README's Tools table names, and fails with one line for each tool that is missing, older or prints no version that can be read.
     - ``tests/test_ci.py``: stand-in tools and a stand-in libngspice just below, at and above each least version, versions that a text comparison would order wrongly in both directions, garbled and empty output, a failing exit, a crashing library and a missing tool, the figures of the README against the script, and the order of the steps in a copy of ``.ci/run``.
   * - R14
     - Found while R10 was mended, by reasoning and not by a probe of ``characterise``: ``lucap/__main__.py`` raises KeyboardInterrupt during its imports and blocks SIGINT only in the main thread, so a Ctrl-C that reaches a thread started by numpy's BLAS during the imports could still end in exit -2 or an import error, and a KeyboardInterrupt that a library catches leaves the run going with SIGINT ignored.
     - low
     - The handler of ``lucap/__main__.py`` still raises, so that a Ctrl-C during an import that hangs ends the run at once, and it also keeps each SIGINT in ``lucap.interrupts``. A Ctrl-C whose KeyboardInterrupt a library swallows, which leaves SIGINT ignored, ends the run with exit 130 and one line once the imports of the entry point, and then those of ``characterise``, are done. In the CI run of 0ab69a6, one of three CI runs sharing the machine, the sweep below saw characterise go on for 30 s with no line after a SIGINT 0.1 s into the imports. A swallowed KeyboardInterrupt fits what was seen (no line, the run going on); the hang was not reproduced on its own, so its cause is not proved.
     - ``tests/test_interrupt.py``: ``test_ctrl_c_that_a_library_swallows_in_the_imports_still_stops_the_run`` for a swallow in the entry point's imports (lucap.cli) and in those of ``characterise`` (sympy), both timed out at 60 s before the mend; the sweep of Ctrl-C over the start of ``characterise``.

13. Cases of the three corners
==============================

The corners of release 2 met the cases below while they were built and run. Each was found by a run or a test here, K5 by the project's CI. No separate reviewer worked through this change.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K1
     - In run c95a9cb a loaded bench of nor4b_1 at ff_n40C_1v95 (pin A rising, state !B&!C&!D_N) failed with "Too many iterations without convergence" after other benches of its worker, and the cell failed at that corner. Its batch deck, which loads the circuit afresh, passed in 11.7 s.
     - high
     - A bench whose ngspice error is a convergence failure runs once more on its circuit loaded afresh, whose parameter-check lines must be those of the first load, and the run report lists every such bench. A second failure fails the bench. The circuit is removed (``remcirc``) before it is loaded again, because the failed bench's transient, paused at its stop condition, leaves the circuit in progress, and a circuit loaded over it made the next operating point write "Warning: losing old state", which failed the fresh load in the first CI run of this change on two cores, where the same bench failed to converge again.
     - ``tests/test_error_lines.py``: a bench that passes on the fresh load, one that fails on it too, another error that is not run again, and a fresh load with more or fewer check lines in both orders; ``tests/test_report.py``: the listed benches of one corner; ``tests/test_reload.py``: inv_1 at ff_n40C_1v95 loaded afresh over a paused transient gives the check lines of its first load. The worker sequence that failed was not reproduced in a test. Run a9264b2 simulated nor4b_1 at ff again and listed no bench run again.
   * - K2
     - At ss_125C_1v60 the proof's settle check misses on a2111oi_2, nor4b_1 and ebufn_8: the charge through R still moves 0.11% to 0.14% over the last 5 ns of the transient, against 0.1%, at R from 24 to 200 kohm, where the pins pass every delay comparison.
     - medium
     - None. The check stays as it is, and the three cells are left out of every corner's library, each on ``signoff/pending`` with its figure. No measurement was made of the current that keeps the charge moving.
     - Run a9264b2, ``doc/results-ss_125C_1v60.rst``.
   * - K3
     - At ff_n40C_1v95 six cells miss the proof, from +5.46% (inv_1 A rising at 196 kohm) to +34.09% (ebufn_8 Z falling, minimum state), so the merged library of every corner holds mux2_4, fa_1 and nand2_1 alone and has no inverter or buffer.
     - high
     - None in this change. Each cell stands on ``signoff/pending`` at each corner with its measured error. The fit predicts 10.09% for nor4b_1 D_N rising and 6.28% for buf_1 A rising at ff, beyond what one value holds. The proof's load there (6.5 fF) is smaller than the fit's reference load (10.9 fF), while at tt it is larger (15.6 against 9.5 fF).
     - Run a9264b2, ``doc/results-ff_n40C_1v95.rst``.
   * - K4
     - ``pytest.approx`` allows an absolute error of 1e-12 beside its relative one, so 74 checks of capacitances in farads and of times in seconds in the non-proof tests, and those of the proof's tests, passed for values a factor of 2 apart.
     - medium
     - Each such check compares relatively only. One expected value proved wrong by a hand calculation (``fit.extent`` of a curve with a dip inside the span, 1.1 fF expected as 1.15 fF), and its test stays in as a strict expected failure, with a new test of the hand value beside it.
     - ``tests/test_fit.py``: ``test_extent_takes_the_span_ends_and_the_points_inside`` (listed miss) and ``test_extent_of_a_bump_holds_the_dip_inside_the_span``.
   * - K5
     - The project's CI run of 5fbecda failed two tests of ``tests/test_proof_runs.py``: the proof took 6.4 s to end after a SIGINT sent while nand2_1's deck ran, against 3 s, and inv_2's deck had started after it. The main thread slept in ``concurrent.futures.wait`` until the running deck ended, because the kernel may give a process's SIGINT to a pool thread, and Python runs the handler in the main thread alone, which nothing woke. On this machine 2 of 30 and 1 of 60 SIGINTs to a stand-in of the same shape, on a core shared with a busy loop, waited for the child to end, also with SIGINT blocked in the pool thread; 100 with a timed wait did not.
     - medium
     - The wait in ``run_all`` wakes every 0.1 s, so the handler runs within 0.1 s of the signal wherever the kernel gave it.
     - ``tests/test_proof_runs.py``: ``test_a_ctrl_c_that_does_not_wake_the_waiting_thread_still_ends_the_run_at_once`` schedules the handler with ``_thread.interrupt_main``, which wakes no wait; on the code before the mend it took 30 s, the life of its child.

14. Cases of the kit comparison and the mapping
===============================================

The cases below were met while the helper cells inv_2 and buf_2, the comparison with the kit and the Yosys and OpenSTA checks were built and run. Each was found by a run or a test here. No separate reviewer worked through this change.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - K6
     - inv_2, run with the fit of release 2 at ff_n40C_1v95, missed the proof by +7.83% at 96.5 kohm (A rising), like inv_1 (+5.46%) and buf_1 (+6.53%) in run a9264b2, so no merged library held an inverter or a buffer (K3). The fit ran at the grid load nearest 10 fF (14.73 fF for inv_2) and the proof at a load between the grid points around 10 fF (8.37 fF), and a switching output's load sets how much Miller charge reaches the pin before its 50% crossing.
     - high
     - An input pin is fitted at both ends of each output's grid interval around 10 fF, of which the reference load is one, and the written value is the mid-range over both loads and the drive span (Lucap method, section 5.7). The proof's load lies inside the interval, as its R values lie inside the span, and the fit never runs at it. The fit benches of an input pin double.
     - ``tests/test_fit.py``: every R at both loads, the mid-range over both loads with the greater C_eff at either load, a state measured at one load only, a curve of no state, and the interval rule on six grids. Run 9294636: inv_1 passes at ff (-4.64%), buf_2 at every corner; inv_2 (-6.21%) and buf_1 (-6.3% and +6.5%) still miss at ff, where their predicted worst error over the box is 7.98% and 6.33%, beyond what one value holds.
   * - K7
     - In run 9294636 the median error of the input pin capacitance of the merged tt_025C_1v80 library against the kit is 25.64% over 20 entries, over the bound of 25% (ff_n40C_1v95: 22.81%). Every written value lies below the kit's, by 14.8% (nand2_1 B rising) to 43.1% (fa_1 A falling). The written value is the delay capacitance at the pin's 50% crossing on the plain netlist, which the proof holds within 5%, and the kit's tables track extracted netlists.
     - high
     - The merge judges the gate at every corner that the kit ships and leaves a corner that misses it out of the library, with a note in place of the file and its pending row ``NAME:liberty:CORNER/present``; its cells then need no row of their own there. The mapping and the comparison name the corner as left out. ``signoff/library.toml`` holds tt_025C_1v80 with no lib. No change to the written value was made, because its definition is the one the proof judges. The CI sample (nand2_1, inv_1 and buf_2) stays within the bound at both compared corners.
     - ``tests/test_merge_gate.py`` (the gate on the committed samples, halved capacitances, a corner the kit ships none of, a garbled value, inv_1's rise error against a hand calculation); ``tests/test_merge.py``: a corner left out with and without its row, at either corner, and a corner that passes again; ``tests/test_mapping.py`` and ``tests/test_compare.py``: a corner left out is named. Run 9294636, ``doc/comparison.rst``.
   * - K8
     - OpenSTA printed "Warning 1210 ... missing rise_transition" when it timed through ebufn_8's ``three_state_disable`` groups, which Lucap writes with delay tables only, so the timing step fails on any library that holds ebufn_8. The kit gives those groups scalar transitions.
     - medium
     - None yet. ebufn_8 misses the proof at every corner and stands in no merged library, so no run meets the warning today.
     - ``tests/test_mapping.py``: ``test_a_library_with_ebufn_8_is_timed_with_no_warning``, a listed miss (strict expected failure).
   * - K9
     - signoff's reference table at ff_n40C_1v95 holds 122 cell_fall entries of nand2_1 whose kit value is zero or below (an output that starts to move before the input reaches its threshold), where own / kit - 1 has no meaning, and near zero the relative error runs to +11,031%.
     - low
     - Entries with a kit value at or below zero are set apart from the bins and medians, counted per entry type with the greatest difference in ps in the comparison document. A type whose every kit value is at or below zero fails. Errors near zero still land in the open outer bins.
     - ``tests/test_compare.py``: a kit value of 0 and of -3.2 is set apart, and a type with no positive kit value fails. Run 9294636, ``doc/comparison.rst`` section 3.

15. Cases of the documents
==========================

The case below was filed as an issue against the method and proof documents, which it found to differ from the code and the run's samples. Documents, one code comment, the comment line of every per-cell Liberty file and one test changed.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 28 22

   * - id
     - failing case
     - severity
     - fix or reason for none
     - covered by
   * - D1
     - Documents gave 0.282311 ns and 1.5 ns at every corner, not ss_125C_1v60's 0.223607 and 5 ns, and a load interval held whole, whose ends inv_1 A rising misses at ff.
     - low
     - Per-corner values and rules stated.
     - ``tests/test_kit.py``.
