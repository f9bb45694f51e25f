=============================
Lucap method, release 1
=============================

1. Design
=========

Lucap characterises the combinational cells of sky130_fd_sc_hd from the kit netlist and the device models of ``libs.tech/combined/sky130.lib.spice``. For every input pin, every edge and every side-input state, the pin is driven with the kit's normalised driver waveform, the output is loaded, and the charge drawn from the pin's source is integrated. The charge is split into a static and a Miller part and broken down per transistor. Every number in a written library comes from Lucap's own ngspice runs. The kit's shipped Liberty is read only for its header and index grids, and cell areas come from the kit LEF.

2. Simulation engine
====================

2.1 Binding and workers
-----------------------

libngspice is loaded with ctypes. Circuits are loaded with ``ngSpice_Circ`` and commands sent with ``ngSpice_Command``. Results are control-mode ``meas`` vectors read through ``ngGet_Vec_Info``, and no figure is parsed from printed output. libngspice is not re-entrant, so each worker is a separate process with its own library instance, its own run folder (``build/run/wN/``) and ``num_threads=1``. The worker count is ``--jobs``, else ``LUCAP_JOBS``, else one per core that the process may run on (its CPU affinity, which ``taskset`` and container limits narrow).

Each cell and corner has two circuits, the main circuit and the breakdown circuit of section 5.4. A worker process holds one circuit for its whole life, because each further circuit loaded into one libngspice instance parses slower than the last (inv_1 loaded five times in turn took 5.2, 12.2, 23.8, 38.1 and 60.9 s).

One pool serves a whole run, every corner included. A bench is submitted with a callback, and the pool calls it back as soon as the bench's result arrives, before any worker is given new work. The characterisation is a data flow on this pool. Every cell's logic points are submitted at once, and the moment the last of a cell's points arrives its truth table is found and all of its edge benches are submitted. No stage of the run waits for another cell's last chunk, and the worker that ran a cell's logic goes straight on to its edges on the same circuit.

Benches wait in one queue per circuit. An idle worker takes up to 16 benches of the circuit it holds, fewer when the queue would otherwise not be shared out evenly among the workers that hold it. A circuit that no worker holds is given a worker, in a free slot or in place of an idle worker whose circuit has nothing waiting. A circuit that h workers hold gets another only when its waiting work W exceeds P h (h + 1), where P is a parse, because only then does W / h exceed P + W / (h + 1). W is the waiting benches times their measured mean time for their kind (a logic point or an edge bench), and P is the run's mean parse time. Logic points gate everything after them, so a circuit with one waiting goes first. Among the rest, the circuit that would take longest as it stands goes first (P + W unheld, W / h held). When three workers in a row die or fail to start, every bench left fails with that reason, so a run ends rather than restarting workers without end.

Each worker reports every bench as soon as it ends, and the parent stores the results of a chunk in one transaction when the chunk ends. A worker ignores SIGINT, because Ctrl-C reaches the whole process group and the parent alone decides. A thread in each worker watches the parent's process sentinel and ends the worker the moment the parent dies, however it died. When the parent stops on an exception or on Ctrl-C, it first stores every bench it has received, then ends its workers at once rather than waiting for their chunks. The run report gives the worker time of each cell (model parses and benches, summed over the workers that served its two circuits) with its parse share.

The simulator options (``OPTIONS`` in ``lucap/circuit.py``) and the time step settings (``MAX_STEP`` and ``STEPS_PER_EDGE`` in ``lucap/capacitance.py``) were chosen by the project's convergence study. A circuit setup takes its options line and an edge bench its step settings as arguments that default to these values, so the study builds its tightened sets side by side and changes no module value.

2.2 Benches
-----------

Before each bench every source of the circuit is set with ``alter``: each input's PWL, each load capacitor, each logic test current, and the control and level of every releasing pull. No state therefore carries over from an earlier bench. Every PWL source is loaded and altered with exactly eight points, because ``alter`` keeps the point count a source was loaded with. Lucap uses no ``alterparam``, which the reference manual (section 3, ``alterparam``) says takes effect only after ``reset``, so no ``reset`` is sent.

Each edge is its own transient, started with ``tran`` from the DC operating point of its starting state. The edge starts at 20 ps, and the time step (also ``tmax``) is the ramp time over 100, at most 2 ps (Lucap simulator options convergence, section 8). A bench may run in stages. An edge bench's transient runs to its last tail (section 5.1) but is paused two steps past each earlier tail by ``stop when v(tck) > T``, where ``tck`` is a node driven by ``PWL(0 0 1 1)``, so that its voltage equals the time in seconds. At each pause the figures are measured. The bench ends when its rule (here, the full window has closed) holds, and otherwise the breakpoint is deleted, the next one set and ``resume`` continues the same transient. A stop condition on ``time`` itself is not used, because it sets a breakpoint that moves the time grid and is refused with a warning once the circuit's time, left by the previous paused transient, lies past it. The staged figures of ebufn_8's twelve loaded edges at tt_025C_1v80 equal those of one transient per tail to the last bit, and Z rising with A low, which closes at 16 ns, ran in 3.5 s against 7.6 s for the four separate transients.

Every bench starts with ``delete all``, so that no stop condition of the bench before can pause it. After its ``meas`` vectors are read, the plots are destroyed, its printed lines dropped and a NULL command sent to ``ngSpice_Command``. ngspice otherwise keeps a record of every command it has run (about 0.3 kB each, measured), which grew a worker by about 15 kB per staged bench. With it, a worker's resident size grew by less than 0.1 MB over 400 staged benches of the resistor and capacitor test case, and a test holds the growth under 1 MB over 500.

A bench fails on a missing or empty ``meas`` vector, an exit of ngspice, or any line on ngspice's error stream other than a ``Note:`` line (ngspice reports gmin and source stepping that way). A pause writes three lines there (``N : condition met: stop ...``, ``doAnalyses: pause requested`` and ``simulation interrupted``, the last with ``tran`` in front on the first pause), which are accepted only in a stage that also shows the condition line. A stage before the last may leave a ``meas`` unfound (``out of interval``), because the output can still be moving when the pin's window is judged, and the bench then goes on to its next stage. The last stage must find every figure. The failed bench is written as a batch deck to the worker's run folder, under the bench's label, holding the stages it ran, so that it can be run again by hand.

2.3 Cache
---------

Each finished bench is stored in ``build/cache.sqlite``, keyed by the SHA-256 of the bench text (the circuit lines, the commands and the figure names, and for a staged bench every stage and the name of its rule) with the ngspice version and the size and modification time of every model file that the corner's section reads. Only the parent process writes the cache, in one transaction per chunk and once more when a run stops early, so an interrupted run loses only the benches that were running and a rerun resumes from the rest.

2.4 Deck rules
--------------

The rules below guard against the traps that the *Reference manual for ngspice-jit* names.

.. list-table::
   :header-rows: 1
   :widths: 28 40 32

   * - trap (manual section)
     - rule
     - check
   * - a card on the title line is ignored (section 1, Syntax)
     - every deck starts with a ``*`` title line
     - a circuit whose first line is not a ``*`` line is refused when built
   * - a batch deck with no output runs nothing (section 2, Concepts)
     - every batch deck (written beside a failed bench, and run by the benchmark) carries a ``.control`` block that prints each figure
     - each batch deck is checked when written, and a deck that does not print every figure is refused; the benchmark fails a figure missing from the log
   * - ``m`` is milli and ``meg`` is mega (section 1, Syntax)
     - numbers are written in plain exponent form (``5e-15``)
     - every circuit is scanned for suffixed numbers when built, and every bench's commands when the bench is made

3. Logic discovery
==================

The function of each output is found from DC operating points over every input vector, with every releasing pull off. Each vector is run three times, with no test current and with a test current of 0.1 uA of each sign into each output. The output is classified by the rules below, in this order.

.. list-table::
   :header-rows: 1
   :widths: 55 45

   * - output under the test current
     - reading
   * - moves by more than 100 mV
     - high impedance
   * - moves by 10 mV to 100 mV
     - the cell fails
   * - moves by less than 10 mV, and rests within 10% of a rail
     - that rail's level
   * - moves by less than 10 mV, and rests elsewhere
     - the cell fails

The test current is 0.1 uA and not the plan's 1 uA, because nor4b_1 Y driven high through its four-PMOS stack moved 16.8 mV under 1 uA at tt (measured by Lucap's first characterisation run, which used 1 uA; the test of this case measures 1.668 mV under 0.1 uA), past the 10 mV driven bound. The truth table gives a sum-of-products function in Liberty syntax, minimised with sympy with the floating vectors as don't-cares, and a ``three_state`` condition where the output floats. A side state is sensitising when toggling the pin toggles the output.

The report names, for every edge, each output that the edge switches in its side state and the direction of that output, both taken from the truth table (``outputs`` in the JSON report, for example ``{"COUT": "rise", "SUM": "fall"}`` for fa_1 A rising with B high and CIN low). An output that floats before or after the edge is not switched, and an edge of a three-state output, which is driven with its driver off, switches no output. The loaded run measures the output delay and slew of the first switched output in the cell's pin order. A truth table that lacks a vector or an output of an edge, or holds a level other than 0, 1 or z, fails the report.

4. Releasing pulls
==================

A releasing pull is a behavioural current source of 1 S whose control is a PWL source, so it can hold a net and then let go. A hold pull samples its net's DC level onto a 1 uF capacitor behind 1 Tohm and, while its control is 1, holds the net at that level. Its control rises over the first picosecond, after the operating point and before the edge. A drive pull forces an output to the level of a second PWL source through a zero-volt ammeter, which gives the output's current.

5. Pin capacitance
==================

5.1 Windows
-----------

At the reference point (section 5.2) the pin source current is integrated with ``meas ... integ`` over the two windows below. The charge into the pin is the negative of the source current's integral.

.. list-table::
   :header-rows: 1
   :widths: 16 22 40 22

   * - window
     - opens
     - closes
     - figure
   * - delay
     - the start of the edge
     - the pin's crossing of its input threshold (section 5.6)
     - delay capacitance, charge over half the swing
   * - full
     - the start of the edge
     - when the pin current is under 0.1% of its peak and the charge 1 ns before the close agrees within 0.1%
     - edge capacitance, charge over the swing

The full window may close 2, 4, 8, 16 or 32 ns after the ramp. One transient runs to the last of these and is judged at each in turn (section 2.2), so a window that closes late costs no transient run again from the start. The figure ``window_tail`` of each edge names the tail at which it closed. A bench whose window has not closed after 32 ns fails. The window closes on the pin current and charge, not on the outputs, because a floating output drifts on leakage.

5.2 Reference point
-------------------

The reference transition is the kit grid point 0.282311 ns, chosen by the Lucap reference transition study (section 6), and the reference load is the kit grid point nearest 10 fF on each output. Both are read from the kit's tt_025C_1v80 delay tables of the cell. The values used are given below.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - cell
     - transition (ns)
     - load (fF)
   * - nor4b_1
     - 0.282311
     - 8.311 (Y)
   * - ebufn_8
     - 0.282311
     - 10.25 (Z)

5.3 Static and Miller parts
---------------------------

Each edge is run a second time with hold pulls on every net on the drains and sources of the transistors that the pin touches, supplies and the pin aside. The held run's charge is the static part, and the loaded run's charge less the static part is the Miller part, in both windows.

The held run also integrates the pin current over a start window, from the start of the edge until the driver waveform has covered 5% of the swing, which is the same time on both edges. The held run's figures are listed below. Each is the charge into the pin over the window's share of the swing, signed as in section 5.1.

.. list-table::
   :header-rows: 1
   :widths: 24 16 20 40

   * - figure
     - meas vector
     - window
     - report field
   * - static start capacitance
     - ``q_start``
     - start
     - ``static_start_fF``
   * - static delay capacitance
     - ``q_half``
     - delay
     - ``static_delay_fF``
   * - static edge capacitance
     - ``q_full``
     - full
     - ``static_edge_fF``

The start capacitance covers the starting state alone, so it can be set against the small-signal capacitance of that state. A held bench that lacks ``q_start``, or whose ``q_start`` is not a finite number, fails its cell like any missing figure.

In the held run the pin's source rests at one more point, 1% of a time step before the edge. ngspice's first step past a breakpoint is a tenth of the step before it, and ``meas ... integ``, a trapezoid, loses half of that first step's charge where the pin current jumps at the edge start. Without the point, 2 fF alone on the pin lost 1.0% of its start charge on the falling edge, and with it 0.008% on both edges, against the 0.1% that its test allows. The loaded and breakdown runs have no such point, because their windows span ten times as many steps or more and lose a tenth as much.

5.4 Per-transistor breakdown
----------------------------

The breakdown circuit is a second circuit with ``.options savecurrents`` and a zero-volt probe in series with each transistor terminal on the pin's net. Each input-pin edge is run on it, and each probe current is integrated over both windows. The probe charges over the full window must add up to the pin charge within 0.1%, or the bench fails. The drain current from savecurrents is reported beside them as its charge and peak over the edge. savecurrents asks for these currents by save lines, and ``delete all``, which clears the stop conditions before each bench and each stage of a bench, clears the save lines too. Each breakdown bench therefore repeats them (``save all`` and the ``@m...[id]`` vector of each probed transistor) after every ``delete all``. Without them ngspice reads ``@m...[id]`` as the device's present value, a scalar, and every drain figure reads zero, as it did from commit e0454e1, which brought in ``delete all``, until efbe8ff. The test of this case compares nor4b_1 A rising's drain charge and peak on X9 with the same bench run as one plain transient by ``ngspice -b`` (equal within 0.1%, 23.40 fC and 158.1 uA), and the charge with the load's C V of 14.96 fC, which it must exceed by less than a factor of 2.

5.5 Three-state pins
--------------------

ebufn_8 A is measured in both TE_B states, which are part of its range. Z is measured with the driver off (TE_B high) in both A states. It is driven with the driver waveform through its drive pull, its load capacitor removed, and the charge is taken from the pull's ammeter. These edges have no held or breakdown run.

5.6 Thresholds
--------------

Every threshold is read from the Liberty header of the corner's kit. On a sensitising side state the loaded run also measures the output delay and slew, with the thresholds below. The input thresholds are picked by the pin's edge and the others by the output's edge.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - figure
     - starts
     - ends
   * - delay window
     - the start of the edge
     - the pin crosses ``input_threshold_pct_rise`` or ``_fall``
   * - output delay
     - the pin crosses ``input_threshold_pct_rise`` or ``_fall``
     - the output crosses ``output_threshold_pct_rise`` or ``_fall``
   * - rising output slew
     - the output crosses ``slew_lower_threshold_pct_rise``
     - the output crosses ``slew_upper_threshold_pct_rise``
   * - falling output slew
     - the output crosses ``slew_upper_threshold_pct_fall``
     - the output crosses ``slew_lower_threshold_pct_fall``

Each threshold is a percentage of VDD on falling edges too, so a falling output's slew runs from its upper to its lower threshold. The kit headers of all three corners set 50% for the input and output thresholds and 20% and 80% for the slew thresholds. The delay capacitance divides the charge by half the swing, which holds only for a 50% input threshold. A header with another input threshold would need the charge divided by that share of the swing, which is not built. A threshold that is missing, not a number or not strictly between 0 and 100%, and a lower slew threshold that is not below its upper one, stop the run with an error naming the attribute.

5.7 Fit under a resistive drive
-------------------------------

The written capacitance of each pin, edge and side state is its effective capacitance under a resistive drive, fitted over the drive span that the resistor proof holds it to (Lucap capacitance proof, section 2.1). A stiff ramp fixes the pin's waveform, so the Miller current that a switching output sends back cannot slow the pin, whereas a driver with a finite output resistance is slowed by it. The stiff-ramp value of section 5.1 therefore read low against a resistor drive at twice the reference transition, by 5.0% to 9.4% on the pins that missed the proof in run 106b676.

The fit bench drives the pin from a step through a resistor R, with each output at its reference load, and takes the pin's effective capacitance from its 50% crossing.

.. code-block:: none

   C_eff = (t50 - 0.5 ps) / (R ln 2)

The step leaves its rail at 20 ps and reaches the other rail 1 ps later, and t50 is the time of the pin's 50% crossing. An input is driven through its series resistor, which every input of every circuit carries (1 mohm unless a fit bench sets it, and set again by every bench, because a worker keeps its circuit). A three-state output with its driver off is driven through its drive pull, whose conductance is set to 1/R. The time step is R C_s / 50, from 20 fs to 2 ps, and the transient runs 6 R C_s past the step, where C_s is the state's stiff-ramp delay capacitance. A linear 2 fF capacitor in place of the cell gives C_eff within 0.07% of its value at every fit R of a 2 fF pin, on an input and on a three-state output (``tests/test_fit.py``).

For each pin and edge the written nominal C_nom sets the drive span, R_0.5 to R_2, with the same R for every side state.

.. code-block:: none

   R_k = k T / (C_nom ln 4),   k = 0.5, 1, 2,   T = 0.282311 ns

The fit R values are R = t / (C ln 4) at each kit grid transition t that brackets the span, and at the points one third and two thirds of the way between neighbours, less the reference transition itself. In the first pass C is the stiff-ramp nominal (the greatest stiff-ramp delay capacitance over the states), which gives six R values per pin and edge at tt_025C_1v80. C_nom is then found as the fixed point of the interpolated curves, the nominal whose span gives a greatest mid-range over the states equal to itself, by iteration to 1e-9 of its value. C_eff is interpolated linearly in R between simulated points. Every simulated R that lies within 2% of one of the three R values that the proof takes for that nominal is left out and the nominal is found again, until none is, so that the fit never judges a point the proof will judge. The proof's output load also lies between two grid points. Where the span then leaves the fit R values, a second pass runs at the R values that the solved nominal gives (C = C_nom).

The value written for each state is the mid-range of its C_eff over the span, (C_low + C_high) / 2, because the proof's bound is relative to the written value and the mid-range gives the smallest worst error. The fit reports per state its predicted worst error, (C_high - C_low) / (C_high + C_low), and per pin and edge the greatest over the states. A single value holds a 4:1 span within 5% only where C_eff moves by at most 10.5% across it. The nominal, the ranges and ``capacitance`` then follow section 6.1.

The cases below fail the fit. The cell then gets ``CELL.failed`` with the reason, and no Liberty file is written.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - case
     - reason given
   * - a fit bench that fails, or a 50% time that is missing, not a number or before the step
     - the bench's label with its error, or "the 50% time t50 is missing or garbled"
   * - states measured at different R values, or at fewer than two
     - the state and what is missing
   * - C_eff that turns back over the span and its neighbouring points
     - "C_eff is not monotonic over the span", with every point
   * - the nominal that does not settle in 100 iterations, or C_eff that falls to zero or below
     - the last nominal or C_eff
   * - a span that still leaves the fit R values after the second pass
     - "the nominal did not settle in the second pass", with the span and the R values
   * - a span that leaves the kit transition grid
     - the span and the grid

A curve is taken as turned back when, having moved more than 0.1% one way from its extreme so far, it moves more than 0.1% the other way. Smaller moves are numerical noise. 0.1% is the accuracy that the fit bench holds on a linear capacitor, and the C_eff of states whose output does not switch moves by up to 0.05% up and down (nor4b_1 B falling in state A&!C&D_N).

The stiff-ramp bench of section 5.1 stays. The edge charge, the static and Miller parts, the per-transistor breakdown and the output delay and slew are taken from it at the reference point, and its delay capacitance is reported beside the fitted value as ``delay_capacitance_fF``. The report gives, per pin and edge, the seed, the solved nominal, the span, the proof's R values, the fit R values and those left out, and per state C_eff at every fit R, its least and greatest over the span, the written value and the predicted worst error.

6. Liberty output
=================

6.1 Written attributes
----------------------

Each input pin and each three-state output carries the attributes below, written in the same order for both, each in the kit's capacitance unit. The capacitance of each side state is the value fitted under a resistive drive (section 5.7). Ranges span every side state, sensitising or not. The states that gave each range's extremes are named in a comment in the pin group and in the report.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - attribute
     - value
   * - ``rise_capacitance``
     - greatest fitted rise capacitance over the side states
   * - ``fall_capacitance``
     - greatest fitted fall capacitance over the side states
   * - ``capacitance``
     - the greater of the two
   * - ``rise_capacitance_range``
     - least and greatest fitted rise capacitance
   * - ``fall_capacitance_range``
     - least and greatest fitted fall capacitance
   * - ``lucap_rise_edge_capacitance``
     - greatest rise edge capacitance (charge over swing of the whole edge, stiff ramp at the reference point)
   * - ``lucap_fall_edge_capacitance``
     - greatest fall edge capacitance

The two ``lucap_`` attributes are declared with ``define`` and carry the load for electromigration sign-off. A three-state output's values are measured with the driver off (section 5.5), and its ranges span the states that float it. OpenSTA 3.1 reads all seven attributes on a three-state output without a warning. Output pins also carry ``function`` and ``three_state``.

6.2 Files and merge
-------------------

Each cell and corner is written as one whole library to ``build/cells/CORNER/CELL.lib``, first under a temporary name and then renamed, so that a failed run leaves no partial file. The header attributes (delay model, units, thresholds, slew derate and driver waveform) are copied from the kit's Liberty header of the corner. Make merges the files of a corner into ``build/lib/CORNER/lucap_CORNER.lib`` with one header, and refuses files whose headers differ. A cell that failed at any corner of the cell list, or whose proof verdict there is a miss, is left out of every corner's merged file. The merge fails when it would hold a cell that the signoff configuration does not list, and when a cell left out does not stand on ``signoff/pending`` under ``NAME:liberty:CELL/CORNER/present`` at every corner of the cell list, where NAME is the name of the signoff configuration that the merge checks against. A proof verdict that is missing, garbled, older than its Liberty file or written for another cell or corner fails the merge with exit 2.

7. Errors and bad input
=======================

Bad input is refused with exit 2 and a message naming the file and, where there is one, the line. The responses are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - input
     - response
   * - a cell name not in the kit netlist
     - error naming the cell and the netlist, exit 2, nothing simulated or written
   * - a cell list that does not parse, or lacks a key, or names an unknown kit, library or corner
     - error naming the file and the line or the offending value, exit 2
   * - a cell list, pending list or signoff configuration that is not UTF-8 text
     - error naming the file and the line, exit 2
   * - an empty ``cells`` or ``corners`` list, or a cell or corner listed twice in a cell list
     - error naming the file and the repeated entry, exit 2
   * - a ``--cell`` or ``--corner`` option given twice
     - error naming the repeated entry, exit 2
   * - a cell given once with and once without the ``sky130_fd_sc_hd__`` prefix
     - counted as listed twice, because cells are compared by their full names
   * - ``--jobs`` or ``LUCAP_JOBS`` outside 1 to 256, or not a whole number
     - error naming the option or variable and the allowed range, exit 2, nothing simulated or written
   * - neither ``--jobs`` nor ``LUCAP_JOBS`` given
     - one worker per core that the process may run on, at most 256
   * - an ``--out`` of ``characterise``, ``merge`` or ``study`` that is a file or lies under one
     - error naming the path, exit 2, nothing simulated or written
   * - a damaged ``cache.sqlite`` (truncated, or holding other bytes)
     - error naming the file and telling the user to run again with ``--fresh``, exit 2
   * - a damaged ``cache.sqlite`` with ``--fresh``
     - the file is renamed to ``cache.sqlite.damaged-N`` with the first free N, one line names it, and a new cache is started
   * - a cache that cannot be opened, read or written for another reason (for example a folder in its place)
     - error naming the file and the SQLite message, exit 2
   * - a cell list or ``--out`` given as an absolute path
     - the command in each Liberty file shows it relative to the folder the command ran in, a cell list outside that folder by its file name and an ``--out`` outside it not at all, so that no written file holds a path of the machine
   * - a sequential cell or a cell with no output
     - refused with its name, exit 2
   * - a missing kit file, ``PDK_ROOT`` unset, or no libngspice
     - error naming the missing file or library, exit 2
   * - a corner temperature outside -40 to 125 C
     - run and marked extrapolated in a Liberty comment; no corner of release 1 lies outside, so this path has not run
   * - a bench that fails to converge, a missing ``meas`` vector, an ngspice error line
     - the bench fails with its deck, the cell gets ``CELL.failed`` and no Liberty, no default value is written, exit 1
   * - Ctrl-C during a run
     - every bench received is stored, the workers are ended at once, one line says how many benches of the run are safe in the cache, exit 130
   * - the parent killed (SIGKILL included)
     - each worker ends by itself within about a second, so no worker or resource tracker is left
   * - a worker that dies during a chunk
     - the benches of the chunk that it had not reported fail with its exit code, the cell fails by name, and the run goes on
   * - an interrupted run, run again
     - the benches stored in the cache are served from it and the rest are simulated

8. Planted faults
=================

Each planted fault is a patch in ``tests/faults/`` whose first lines say that it is a deliberate test bug. ``signoff run signoff/lucap.toml`` applies each to a copy of the project, rebuilds there from the cache, and requires its check to go from pass to fail. The faults are listed below.

.. list-table::
   :header-rows: 1
   :widths: 18 34 24 24

   * - fault
     - patch changes
     - must fail
     - outcome
   * - range_swap
     - the Liberty writer, every range written as (greatest, least)
     - the range tests of an input and of a three-state output, each on two unequal states in both orders
     - caught
   * - charge_x1000
     - the charge reduction, the charge of every full window times 1000
     - the proof's charge check of nor4b_1 A
     - caught
   * - rise_fall_swap
     - the Liberty writer, rise and fall of nor4b_1 A swapped
     - the proof of nor4b_1 A
     - caught
   * - nmos_length
     - the netlist reader, X9 on nor4b_1 A at twice its length
     - the proof of nor4b_1 A
     - caught

The last three build the CI sample without proof or merge and run the proof on nor4b_1's per-cell files, so that the faulted cell is judged before the merge could leave it out. Their margins are given in the Lucap capacitance proof, section 7. The wrong timing sense needs timing arcs and is not planted yet.

9. Results of the library run
=============================

The figures below are from run 6835ef8, made on 2026-12-21 by ``make JOBS=8 FRESH=--fresh`` on commit 6835ef8 on an 8-core machine. It ran ``python -m lucap characterise cells/library.toml --out build --jobs 8 --run 6835ef8 --fresh``, proved every per-cell file, merged the cells that passed and ran ``signoff run signoff/library.toml``. All 3124 benches were simulated afresh. The reference transition is 0.282311 ns and the time step cap 2 ps. The per-cell Liberty files, text reports, the merged library, the failure marker of a2111oi_2 and the run report are committed in ``doc/samples/``, and the summary of the signoff run in ``doc/signoff-library.txt``. Each state names the levels of the other inputs (``!B`` is B low). All values are at tt_025C_1v80.

The discovered functions are given below. Each was compared with the kit's Verilog model under Icarus Verilog by the tests. a2111oi_2 has no report in this run, because its fit failed, and its row is that of run 106b676, whose logic benches are the same.

.. list-table::
   :header-rows: 1
   :widths: 14 10 56 20

   * - cell
     - output
     - function
     - three_state
   * - a2111oi_2
     - Y
     - (!A1&!B1&!C1&!D1) | (!A2&!B1&!C1&!D1)
     - none
   * - mux2_4
     - X
     - (A0&!S) | (A1&S)
     - none
   * - fa_1
     - COUT
     - (A&B) | (A&CIN) | (B&CIN)
     - none
   * - fa_1
     - SUM
     - (A&B&CIN) | (A&!B&!CIN) | (!A&B&!CIN) | (!A&!B&CIN)
     - none
   * - xnor3_1
     - X
     - (A&B&!C) | (A&!B&C) | (!A&B&C) | (!A&!B&!C)
     - none
   * - nor4b_1
     - Y
     - (!A&!B&!C&D_N)
     - none
   * - ebufn_8
     - Z
     - (A)
     - (TE_B)
   * - inv_1
     - Y
     - (!A)
     - none
   * - buf_1
     - X
     - (A)
     - none
   * - nand2_1
     - Y
     - (!A) | (!B)
     - none

The benches and the time of each cell are listed below. Worker time is the sum of model parses and benches over the workers that ran the cell, from the run report. Proof time is the sum of the cell's proof decks, one per pin, each run by its own ngspice process.

.. list-table::
   :header-rows: 1
   :widths: 16 12 16 16 12 28

   * - cell
     - benches
     - worker time s
     - parse share
     - proof s
     - written
   * - a2111oi_2
     - 1536
     - 528.9
     - 10.8%
     - none
     - no, its fit fails on D1 falling
   * - mux2_4
     - 240
     - 76.2
     - 25.3%
     - 65.2
     - yes
   * - fa_1
     - 240
     - 153.2
     - 12.7%
     - 81.3
     - yes
   * - xnor3_1
     - 240
     - 67.9
     - 29.0%
     - 66.6
     - no, misses C rising
   * - nor4b_1
     - 624
     - 112.0
     - 19.0%
     - 82.2
     - yes
   * - ebufn_8
     - 112
     - 58.4
     - 33.9%
     - 62.4
     - no, misses Z falling
   * - inv_1
     - 24
     - 20.4
     - 97.0%
     - 7.2
     - yes
   * - buf_1
     - 24
     - 21.2
     - 94.0%
     - 10.1
     - yes
   * - nand2_1
     - 84
     - 25.9
     - 81.5%
     - 16.8
     - yes

The whole run took 3 min 35 s on eight workers, signoff included. The 22 model parses took 217.4 s against 846.6 s of benches, a parse share of 20.4%, still above the 10% that the plan sets (DR12). Every pin and edge of the eight cells with a report settled in the first pass of the fit, with six fit R values, and no simulated R came within 2% of a proof R, so none was left out.

Six cells pass the proof and are written to the merged library: mux2_4, fa_1, nor4b_1, inv_1, buf_1 and nand2_1. xnor3_1 misses on C rising (+5.90% at 2 times the reference transition and -5.64% at 0.5 times, against a predicted 6.00%), and ebufn_8 on Z falling with its driver off (-6.60% at 0.5 times and +6.40% at 2 times in state !A&TE_B, against a predicted 6.63%). On both pins C_eff moves by more than 10.5% over the span, so no single value can hold it within 5%. a2111oi_2 fails its fit, because the C_eff of D1 falling in state A1&A2&!B1&!C1 rises 0.17% and turns back 0.24% over the span (3.2428 to 3.2483 fF and back to 3.2404 fF), which the fit refuses as not monotonic (section 5.7). The closest passes are nor4b_1 D_N rising (4.72%), buf_1 A rising (4.57%) and xnor3_1 B rising (4.78%, on a cell that misses elsewhere). Each cell that misses stands on ``signoff/pending`` by name with its pins, states and errors, and the signoff run ended SIGNOFF OPEN with only those rows and the two corners not built.

The fit's predicted worst error and the proof's worst delay error agree within 1 point on every pin and edge of the eight cells (section 9.2), at most 0.55 points apart (fa_1 CIN falling). The proof runs at an output load between two grid points and at R values that no fit bench ran, so this is the second simulation for the predicted figure.

The series resistor that every input of every circuit now carries moved no figure of the stiff-ramp tables by more than 0.0003 fF against run 106b676. Of the 160 stiff-ramp delay capacitances of the eight cells, 155 agree to the four decimals of the reports, and the largest change is 0.008%.

fa_1 has two outputs, and both are loaded with their own reference load (COUT 8.848 fF, SUM 8.822 fF) and left free in the loaded run. A pin of fa_1 switches SUM in every state and COUT only where the other two inputs differ, so A in state !B&!CIN switches SUM alone. xnor3_1's arcs are all non-unate, and every side state switches X, rising in half of the states of a pin edge and falling in the other half. The report names the switched outputs and their directions on every edge (section 3).

The full-window Miller part of mux2_4 S in state !A0&A1, the case of DR3, is +0.638 fF falling and +0.568 fF rising, with every channel-connected net of S held. ebufn_8 TE_B falling keeps the largest full-window Miller part, +1.181 fF in state A.

.. Generated by Lucap 0.1.0 from the reports of run 6835ef8 at tt_025C_1v80. Edits are lost when it is generated again.
.. Command: python -m lucap results build/reports/tt_025C_1v80/sky130_fd_sc_hd__mux2_4.json build/reports/tt_025C_1v80/sky130_fd_sc_hd__fa_1.json build/reports/tt_025C_1v80/sky130_fd_sc_hd__xnor3_1.json build/reports/tt_025C_1v80/sky130_fd_sc_hd__nor4b_1.json build/reports/tt_025C_1v80/sky130_fd_sc_hd__ebufn_8.json build/reports/tt_025C_1v80/sky130_fd_sc_hd__inv_1.json build/reports/tt_025C_1v80/sky130_fd_sc_hd__buf_1.json build/reports/tt_025C_1v80/sky130_fd_sc_hd__nand2_1.json --proof build/proof --out build/results.rst --section 9

The tables below are generated from the reports of run 6835ef8 at tt_025C_1v80. Capacitances are in fF. The written value of a pin and edge is the greatest over the side states of the capacitance fitted under a resistive drive, which is the mid-range of the effective capacitance over the drive span of each state. The stiff-ramp greatest is the greatest delay capacitance of the stiff-ramp run over the same states, kept for reference, and the static and Miller parts are stiff-ramp figures at the state of the written value. A three-state output is measured with its driver off and has no held run, so its parts read none.

9.1 Proof verdicts
------------------

The proof verdicts are summarised below, with the delay comparison of largest error in each cell and its bound, both in percent.

.. list-table::
   :header-rows: 1
   :widths: 10 8 10 8 8 6 6 16 8

   * - cell
     - verdict
     - comparisons
     - misses
     - worst %
     - pin
     - edge
     - state
     - bound %
   * - mux2_4
     - pass
     - 192
     - 0
     - +3.84
     - A1
     - rise
     - A0&!S
     - 5.00
   * - fa_1
     - pass
     - 192
     - 0
     - +3.37
     - CIN
     - rise
     - A&B
     - 5.00
   * - xnor3_1
     - miss
     - 192
     - 6
     - +5.90
     - C
     - rise
     - A&!B
     - 5.00
   * - nor4b_1
     - pass
     - 416
     - 0
     - -4.72
     - D_N
     - rise
     - !A&B&C
     - 5.00
   * - ebufn_8
     - miss
     - 124
     - 3
     - -6.60
     - Z
     - fall
     - !A&TE_B
     - 5.00
   * - inv_1
     - pass
     - 34
     - 0
     - -2.26
     - A
     - rise
     - 1
     - 5.00
   * - buf_1
     - pass
     - 34
     - 0
     - +4.57
     - A
     - rise
     - 1
     - 5.00
   * - nand2_1
     - pass
     - 88
     - 0
     - -2.53
     - B
     - rise
     - A
     - 5.00

9.2 Predicted and proved worst error per pin and edge
-----------------------------------------------------

The worst error that the fit predicts for each pin and edge is set below against the proof's delay comparison of largest error on the same pin and edge, both in percent. The difference is the size of the proved error less the predicted one, in points, and a pin and edge is marked where the two differ by more than 1 point. The mark is set from the unrounded figures.

.. list-table::
   :header-rows: 1
   :widths: 10 6 6 8 8 8 16 8 8 8

   * - cell
     - pin
     - edge
     - predicted %
     - proved %
     - check
     - state
     - R kohm
     - difference
     - over 1 point
   * - mux2_4
     - A0
     - rise
     - 3.81
     - +3.83
     - minimum
     - A1&S
     - 209.72
     - +0.02
     - no
   * - mux2_4
     - A0
     - fall
     - 0.80
     - +0.75
     - minimum
     - !A1&S
     - 248.01
     - -0.05
     - no
   * - mux2_4
     - A1
     - rise
     - 3.82
     - +3.84
     - minimum
     - A0&!S
     - 209.72
     - +0.02
     - no
   * - mux2_4
     - A1
     - fall
     - 0.80
     - +0.75
     - minimum
     - !A0&!S
     - 248.01
     - -0.05
     - no
   * - mux2_4
     - S
     - rise
     - 3.52
     - +3.52
     - nominal
     - !A0&A1
     - 98.29
     - +0.00
     - no
   * - mux2_4
     - S
     - fall
     - 0.62
     - +0.49
     - nominal
     - !A0&!A1
     - 121.43
     - -0.13
     - no
   * - fa_1
     - A
     - rise
     - 2.81
     - -2.77
     - minimum
     - !B&!CIN
     - 25.64
     - -0.05
     - no
   * - fa_1
     - A
     - fall
     - 0.46
     - +0.47
     - nominal
     - !B&!CIN
     - 109.18
     - +0.01
     - no
   * - fa_1
     - B
     - rise
     - 2.95
     - +2.86
     - nominal
     - !A&CIN
     - 106.80
     - -0.10
     - no
   * - fa_1
     - B
     - fall
     - 0.96
     - +0.64
     - minimum
     - !A&!CIN
     - 112.58
     - -0.32
     - no
   * - fa_1
     - CIN
     - rise
     - 3.34
     - +3.37
     - minimum
     - A&B
     - 148.53
     - +0.03
     - no
   * - fa_1
     - CIN
     - fall
     - 1.33
     - +0.78
     - minimum
     - !A&B
     - 153.90
     - -0.55
     - no
   * - xnor3_1
     - A
     - rise
     - 2.82
     - +2.84
     - nominal
     - B&C
     - 204.32
     - +0.02
     - no
   * - xnor3_1
     - A
     - fall
     - 0.40
     - +0.41
     - inside
     - !B&!C
     - 246.99
     - +0.00
     - no
   * - xnor3_1
     - B
     - rise
     - 4.80
     - +4.78
     - nominal
     - !A&!C
     - 83.75
     - -0.02
     - no
   * - xnor3_1
     - B
     - fall
     - 0.84
     - +0.84
     - minimum
     - A&!C
     - 99.19
     - +0.00
     - no
   * - xnor3_1
     - C
     - rise
     - 6.00
     - +5.90
     - nominal
     - A&!B
     - 130.58
     - -0.10
     - no
   * - xnor3_1
     - C
     - fall
     - 0.99
     - +1.00
     - minimum
     - A&B
     - 156.48
     - +0.02
     - no
   * - nor4b_1
     - A
     - rise
     - 1.26
     - -1.11
     - minimum
     - !B&!C&D_N
     - 52.03
     - -0.14
     - no
   * - nor4b_1
     - A
     - fall
     - 0.74
     - +0.24
     - minimum
     - B&!C&D_N
     - 242.43
     - -0.50
     - no
   * - nor4b_1
     - B
     - rise
     - 1.88
     - -1.61
     - nominal
     - !A&!C&!D_N
     - 52.25
     - -0.26
     - no
   * - nor4b_1
     - B
     - fall
     - 0.87
     - +0.35
     - nominal
     - !A&!C&!D_N
     - 244.89
     - -0.52
     - no
   * - nor4b_1
     - C
     - rise
     - 2.85
     - -2.58
     - nominal
     - !A&!B&D_N
     - 52.11
     - -0.27
     - no
   * - nor4b_1
     - C
     - fall
     - 0.89
     - +0.90
     - nominal
     - !A&!B&D_N
     - 250.48
     - +0.01
     - no
   * - nor4b_1
     - D_N
     - rise
     - 4.72
     - -4.72
     - nominal
     - !A&B&C
     - 99.20
     - -0.01
     - no
   * - nor4b_1
     - D_N
     - fall
     - 0.43
     - +0.44
     - inside
     - !A&!B&C
     - 441.03
     - +0.01
     - no
   * - ebufn_8
     - A
     - rise
     - 3.06
     - +3.07
     - nominal
     - TE_B
     - 101.93
     - +0.01
     - no
   * - ebufn_8
     - A
     - fall
     - 0.40
     - +0.40
     - nominal
     - TE_B
     - 122.42
     - +0.01
     - no
   * - ebufn_8
     - TE_B
     - rise
     - 1.67
     - +1.69
     - minimum
     - !A
     - 35.48
     - +0.02
     - no
   * - ebufn_8
     - TE_B
     - fall
     - 0.55
     - +0.57
     - minimum
     - !A
     - 59.04
     - +0.02
     - no
   * - ebufn_8
     - Z
     - rise
     - 3.41
     - +3.43
     - nominal
     - !A&TE_B
     - 30.40
     - +0.02
     - no
   * - ebufn_8
     - Z
     - fall
     - 6.63
     - -6.60
     - minimum
     - !A&TE_B
     - 6.15
     - -0.03
     - no
   * - inv_1
     - A
     - rise
     - 2.28
     - -2.26
     - nominal
     - 1
     - 51.56
     - -0.01
     - no
   * - inv_1
     - A
     - fall
     - 0.32
     - +0.25
     - nominal
     - 1
     - 244.94
     - -0.07
     - no
   * - buf_1
     - A
     - rise
     - 4.58
     - +4.57
     - nominal
     - 1
     - 246.60
     - -0.01
     - no
   * - buf_1
     - A
     - fall
     - 0.52
     - +0.54
     - nominal
     - 1
     - 305.28
     - +0.01
     - no
   * - nand2_1
     - A
     - rise
     - 2.03
     - -1.89
     - nominal
     - B
     - 52.51
     - -0.14
     - no
   * - nand2_1
     - A
     - fall
     - 0.55
     - +0.50
     - minimum
     - !B
     - 245.45
     - -0.05
     - no
   * - nand2_1
     - B
     - rise
     - 2.95
     - -2.53
     - nominal
     - A
     - 49.20
     - -0.41
     - no
   * - nand2_1
     - B
     - fall
     - 0.31
     - +0.32
     - nominal
     - !A
     - 240.24
     - +0.01
     - no

9.3 mux2_4
----------

The pin capacitance of mux2_4 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A0
     - rise
     - 1.9420
     - 1.0749
     - A1&S
     - 1.9420
     - A1&!S
     - 1.9199
     - 3.81
     - 2.0566
     - A1&!S
     - 1.9306
     - -0.0107
     - +0.3129
   * - A0
     - fall
     - 1.6422
     - 1.0895
     - !A1&S
     - 1.6422
     - !A1&!S
     - 1.6254
     - 0.80
     - 2.0563
     - !A1&!S
     - 1.6450
     - -0.0196
     - +0.3554
   * - A1
     - rise
     - 1.9421
     - 1.0749
     - A0&!S
     - 1.9421
     - A0&S
     - 1.9198
     - 3.82
     - 2.0566
     - !A0&S
     - 1.9306
     - -0.0108
     - +0.3130
   * - A1
     - fall
     - 1.6422
     - 1.0895
     - !A0&!S
     - 1.6422
     - !A0&S
     - 1.6254
     - 0.80
     - 2.0564
     - !A0&S
     - 1.6450
     - -0.0197
     - +0.3556
   * - S
     - rise
     - 4.1436
     - 3.9936
     - A0&!A1
     - 4.1436
     - !A0&A1
     - 4.0487
     - 3.52
     - 4.0561
     - !A0&A1
     - 3.8613
     - +0.1874
     - +0.5683
   * - S
     - fall
     - 3.3541
     - 3.3035
     - A0&!A1
     - 3.3541
     - !A0&!A1
     - 3.3073
     - 0.62
     - 4.0402
     - !A0&A1
     - 3.3222
     - -0.0149
     - +0.3321

9.4 fa_1
--------

The pin capacitance of fa_1 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A
     - rise
     - 3.9707
     - 3.9578
     - B&CIN
     - 3.9707
     - B&!CIN
     - 3.9144
     - 2.81
     - 3.9250
     - !B&!CIN
     - 3.8887
     - +0.0257
     - +0.1384
   * - A
     - fall
     - 3.7303
     - 3.6694
     - B&CIN
     - 3.7303
     - !B&!CIN
     - 3.6862
     - 0.46
     - 3.9072
     - B&CIN
     - 3.7125
     - -0.0263
     - +0.1024
   * - B
     - rise
     - 3.8136
     - 3.3642
     - A&CIN
     - 3.8136
     - !A&CIN
     - 3.7547
     - 2.95
     - 3.7113
     - A&!CIN
     - 3.8606
     - -0.1059
     - -0.0065
   * - B
     - fall
     - 3.6177
     - 3.1279
     - !A&!CIN
     - 3.6177
     - A&!CIN
     - 3.5901
     - 0.96
     - 3.7137
     - A&!CIN
     - 3.6953
     - -0.1052
     - +0.0032
   * - CIN
     - rise
     - 2.7421
     - 2.5259
     - A&B
     - 2.7421
     - !A&!B
     - 2.7165
     - 3.34
     - 2.8262
     - !A&!B
     - 2.8566
     - -0.1400
     - +0.1200
   * - CIN
     - fall
     - 2.6465
     - 2.4084
     - !A&B
     - 2.6465
     - A&B
     - 2.6377
     - 1.33
     - 2.8269
     - !A&!B
     - 2.7460
     - -0.1082
     - +0.0860

9.5 xnor3_1
-----------

The pin capacitance of xnor3_1 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A
     - rise
     - 1.9933
     - 1.9882
     - !B&C
     - 1.9933
     - B&C
     - 1.9693
     - 2.82
     - 2.0416
     - B&C
     - 1.9208
     - +0.0485
     - +0.3093
   * - A
     - fall
     - 1.6490
     - 1.6488
     - B&!C
     - 1.6490
     - !B&!C
     - 1.6275
     - 0.40
     - 2.0412
     - !B&C
     - 1.6301
     - -0.0027
     - +0.3528
   * - B
     - rise
     - 4.8634
     - 4.5553
     - A&!C
     - 4.8634
     - !A&!C
     - 4.6968
     - 4.80
     - 4.5296
     - !A&!C
     - 4.5522
     - +0.1447
     - +0.1742
   * - B
     - fall
     - 4.1062
     - 4.0834
     - A&!C
     - 4.1062
     - !A&!C
     - 4.0534
     - 0.84
     - 4.5285
     - !A&C
     - 4.0937
     - -0.0402
     - +0.2074
   * - C
     - rise
     - 3.1191
     - 2.2800
     - !A&!B
     - 3.1191
     - !A&B
     - 3.0292
     - 6.00
     - 3.2056
     - !A&B
     - 2.9599
     - +0.0692
     - +0.4995
   * - C
     - fall
     - 2.6029
     - 2.1097
     - A&B
     - 2.6029
     - !A&B
     - 2.5714
     - 0.99
     - 3.2051
     - !A&B
     - 2.5969
     - -0.0255
     - +0.5565

9.6 nor4b_1
-----------

The pin capacitance of nor4b_1 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A
     - rise
     - 1.9570
     - 1.9409
     - B&!C&D_N
     - 1.9570
     - !B&!C&!D_N
     - 1.9473
     - 1.26
     - 2.0202
     - !B&!C&D_N
     - 1.9648
     - -0.0175
     - -0.0036
   * - A
     - fall
     - 1.6800
     - 1.6425
     - B&!C&D_N
     - 1.6800
     - !B&!C&!D_N
     - 1.6560
     - 0.74
     - 2.0386
     - !B&!C&D_N
     - 1.6760
     - -0.0200
     - +0.0006
   * - B
     - rise
     - 1.9488
     - 1.1128
     - A&!C&D_N
     - 1.9488
     - !A&!C&D_N
     - 1.9282
     - 1.88
     - 2.0222
     - !A&!C&D_N
     - 1.9306
     - -0.0091
     - +0.2784
   * - B
     - fall
     - 1.6632
     - 1.5144
     - A&!C&D_N
     - 1.6632
     - !A&!C&!D_N
     - 1.6426
     - 0.87
     - 2.0391
     - !A&!C&D_N
     - 1.6754
     - -0.0328
     - +0.0010
   * - C
     - rise
     - 1.9539
     - 1.1123
     - !A&B&D_N
     - 1.9539
     - !A&!B&D_N
     - 1.9175
     - 2.85
     - 2.0260
     - !A&!B&D_N
     - 1.9306
     - -0.0131
     - +0.2823
   * - C
     - fall
     - 1.6260
     - 1.5144
     - !A&B&D_N
     - 1.6260
     - !A&!B&!D_N
     - 1.6117
     - 0.89
     - 2.0405
     - !A&!B&D_N
     - 1.6740
     - -0.0623
     - +0.0021
   * - D_N
     - rise
     - 1.0264
     - 1.0258
     - A&B&!C
     - 1.0264
     - !A&!B&C
     - 0.9947
     - 4.72
     - 1.0904
     - !A&B&!C
     - 0.9560
     - +0.0387
     - +0.1859
   * - D_N
     - fall
     - 0.9235
     - 0.9233
     - !A&!B&!C
     - 0.9235
     - A&B&C
     - 0.9142
     - 0.43
     - 1.0900
     - !A&!B&C
     - 0.9163
     - -0.0021
     - +0.1899

9.7 ebufn_8
-----------

The pin capacitance of ebufn_8 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A
     - rise
     - 3.9957
     - 3.9797
     - !TE_B
     - 3.9957
     - TE_B
     - 3.9509
     - 3.06
     - 4.1132
     - !TE_B
     - 3.8613
     - +0.0896
     - +0.6254
   * - A
     - fall
     - 3.3270
     - 3.3267
     - !TE_B
     - 3.3270
     - TE_B
     - 3.2843
     - 0.40
     - 4.1125
     - TE_B
     - 3.2901
     - -0.0058
     - +0.7107
   * - TE_B
     - rise
     - 11.4786
     - 11.3479
     - !A
     - 11.4786
     - A
     - 11.5865
     - 1.67
     - 9.5924
     - A
     - 11.6822
     - -0.0956
     - +0.2868
   * - TE_B
     - fall
     - 6.8982
     - 6.8086
     - !A
     - 6.8982
     - A
     - 6.6948
     - 0.55
     - 9.7330
     - A
     - 6.7157
     - -0.0209
     - +1.1814
   * - Z
     - rise
     - 13.3964
     - 4.4197
     - A&TE_B
     - 13.3964
     - !A&TE_B
     - 13.6611
     - 3.41
     - 12.8819
     - A&TE_B
     - none
     - none
     - none
   * - Z
     - fall
     - 16.5603
     - 4.4486
     - !A&TE_B
     - 16.5603
     - A&TE_B
     - 17.4192
     - 6.63
     - 12.3034
     - A&TE_B
     - none
     - none
     - none

9.8 inv_1
---------

The pin capacitance of inv_1 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A
     - rise
     - 1.9749
     - 1.9749
     - 1
     - 1.9749
     - 1
     - 1.9542
     - 2.28
     - 2.0565
     - 1
     - 1.9306
     - +0.0236
     - +0.3127
   * - A
     - fall
     - 1.6628
     - 1.6628
     - 1
     - 1.6628
     - 1
     - 1.6421
     - 0.32
     - 2.0563
     - 1
     - 1.6450
     - -0.0030
     - +0.3554

9.9 buf_1
---------

The pin capacitance of buf_1 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A
     - rise
     - 1.6516
     - 1.6516
     - 1
     - 1.6516
     - 1
     - 1.6023
     - 4.58
     - 1.6408
     - 1
     - 1.5347
     - +0.0676
     - +0.2498
   * - A
     - fall
     - 1.3341
     - 1.3341
     - 1
     - 1.3341
     - 1
     - 1.3151
     - 0.52
     - 1.6404
     - 1
     - 1.3163
     - -0.0013
     - +0.2850

9.10 nand2_1
------------

The pin capacitance of nand2_1 is given below per pin and edge. The stiff-ramp greatest and the fit's predicted worst error in percent stand beside the written value, and the parts are those at the state of the written value.

.. list-table::
   :header-rows: 1
   :widths: 6 6 8 8 14 8 14 8 8 8 14 8 8 8

   * - pin
     - edge
     - written
     - least
     - state
     - greatest
     - state
     - stiff-ramp greatest
     - predicted %
     - greatest edge
     - state
     - static delay
     - Miller delay
     - Miller edge
   * - A
     - rise
     - 1.9392
     - 1.7733
     - !B
     - 1.9392
     - B
     - 1.9273
     - 2.03
     - 2.0565
     - B
     - 1.9306
     - -0.0033
     - +0.3127
   * - A
     - fall
     - 1.6594
     - 1.1623
     - !B
     - 1.6594
     - B
     - 1.6379
     - 0.55
     - 2.0564
     - B
     - 1.6450
     - -0.0072
     - +0.3555
   * - B
     - rise
     - 2.0694
     - 1.9623
     - !A
     - 2.0694
     - A
     - 2.0326
     - 2.95
     - 2.0299
     - A
     - 1.9307
     - +0.1019
     - +0.2858
   * - B
     - fall
     - 1.6954
     - 1.6622
     - A
     - 1.6954
     - !A
     - 1.6690
     - 0.31
     - 2.0022
     - A
     - 1.6772
     - -0.0082
     - -0.0233

10. Not built
=============

Release 1 as built covers the engine, logic discovery, the pin capacitance of the nine cells at tt_025C_1v80 fitted under a resistive drive, with the stiff-ramp edge charge, static and Miller parts, per-transistor breakdown and the driver-off measurement of the three-state pins, the reference transition study, the resistor and AC proofs, and three planted faults caught by the proof. Six of the nine cells pass the proof and are written to the merged library. xnor3_1 and ebufn_8 miss it, and a2111oi_2 fails its fit. The receiver capacitance tables, timing tables, the corners ss_125C_1v60 and ff_n40C_1v95, and the project's own checks are not built. Each stands on ``signoff/pending`` with its own key, which is the list of record.
