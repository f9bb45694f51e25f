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

Each worker reports every bench as soon as it ends, and the parent stores the results of a chunk in one transaction when the chunk ends. A worker ignores SIGINT, because Ctrl-C reaches the whole process group and the parent alone decides. A thread in each worker watches the parent's process sentinel and ends the worker the moment the parent dies, however it died. When the parent stops on an exception or on Ctrl-C, it first stores every bench it has received, then ends its workers at once rather than waiting for their chunks. The run report gives the worker time of each cell (model parses and benches, summed over the workers that served its two circuits) with its parse share. A cell is finished when none of its benches is outstanding after a callback has run, and it is then reduced and one progress line is printed on stderr (cell, corner, benches done of those submitted so far in the run, and seconds since the start).

The engine is laid out in four files. ``engine/worker.py`` holds the worker process and ngspice's error-stream rules, ``engine/schedule.py`` the rule above as a pure function, ``engine/timing.py`` the time accounting, and ``engine/pool.py`` submitting, draining, collecting and closing.

The simulator options (``OPTIONS`` in ``lucap/circuit.py``) and the time step settings (``MAX_STEP`` and ``STEPS_PER_EDGE`` in ``lucap/benches.py``) were chosen by the project's convergence study. A circuit setup takes its options line and an edge bench its step settings as arguments that default to these values, so the study builds its tightened sets side by side and changes no module value.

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
   * - at ss and ff every analysis writes BSIM4 parameter-check lines to the error stream
     - only lines of the parameter-check form are accepted, exactly those that the circuit's first operating point wrote (section 2.5)
     - a new line, a recorded line on another circuit and a line of another form in the first analysis each fail

2.5 Corners
-----------

A corner is named by the kit's pattern PROCESS_TEMP_VOLT, with ``n`` for a minus sign and the kit's own spelling (three digits of temperature, two after ``n``, two hundredths of a volt). The name gives the section of the kit's combined model library, the temperature and the supply. The Liberty header and the table grids come from the kit Liberty of the same name. Where the kit ships none, they come from the nearest shipped file, chosen in this order: the same process (tt where the process has no file), the nearest supply, the nearest temperature, and the hotter one on a tie. Two supplies equally far at one temperature, which that order leaves open, take the lower one. The file used is named in each Liberty file's comment, the cell report (``kit_liberty``) and the run report, and a corner without a file of its own has no kit file to compare with (``kit_reference`` is null). The written header names the corner itself, with its own temperature and supply. A name that does not parse, and a model section that the model library lacks, are refused with exit 2, naming the corners that the kit ships. A corner outside -40 to 125 C is run, and its Liberty comment, cell report and run report say that its figures are extrapolated.

The corners of the specification resolve as below.

.. list-table::
   :header-rows: 1
   :widths: 22 12 10 14 42

   * - corner
     - section
     - VDD (V)
     - temperature (C)
     - header and grids from
   * - tt_025C_1v80
     - tt
     - 1.80
     - 25
     - sky130_fd_sc_hd__tt_025C_1v80.lib
   * - ss_125C_1v60
     - ss
     - 1.60
     - 125
     - sky130_fd_sc_hd__ss_100C_1v60.lib (the kit ships no file at 125 C)
   * - ff_n40C_1v95
     - ff
     - 1.95
     - -40
     - sky130_fd_sc_hd__ff_n40C_1v95.lib

At ss and ff the BSIM4 models write parameter-check lines to ngspice's error stream on every analysis, a ``Checking parameters for BSIM 4.5 model NAME`` header and ``Warning: NAME = VALUE is ...`` lines under it. Each worker runs an operating point right after it loads a circuit and records what it writes. Every line must be of that form, or the load fails and every bench of the chunk with it. A bench then accepts exactly the recorded lines of its own circuit, and any other line fails it as before. The set must be the same on every worker that loads the circuit, and a worker whose set differs fails its benches, naming a line that one set holds and the other lacks. The sets are stored in the cache beside the benches, keyed by the circuit's lines, the ngspice version and the model files, and a circuit whose set is not stored is loaded once with no bench, so a run served from the cache reports the same lines. The sorted set of each cell and corner is written into its report (``model_check_lines``).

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

The reference transition is the point of the corner's kit transition grid nearest 0.282311 ns, the value chosen at tt_025C_1v80 (Lucap reference transition study, section 6). The reference load of each output is the point of its load grid nearest 10 fF. Both are read from the delay tables of the cell in the kit file that gives the corner its header and grids (section 2.5), so they can differ between corners. The proof takes the reference transition from the cell's report (Lucap capacitance proof, section 2.1).

The transition of each corner of ``cells/library.toml`` is given below with the grid it is taken from.

.. list-table::
   :header-rows: 1
   :widths: 20 34 16 30

   * - corner
     - kit file of the header and grids
     - transition (ns)
     - transition grid (ns)
   * - tt_025C_1v80
     - ``sky130_fd_sc_hd__tt_025C_1v80.lib``
     - 0.282311
     - 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5
   * - ss_125C_1v60
     - ``sky130_fd_sc_hd__ss_100C_1v60.lib``
     - 0.223607
     - 0.01, 0.0281727, 0.0793701, 0.223607, 0.629961, 1.77477, 5
   * - ff_n40C_1v95
     - ``sky130_fd_sc_hd__ff_n40C_1v95.lib``
     - 0.282311
     - 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743, 1.5

The reference load of each output is given below in fF, with the other end of its load interval (section 5.7) in brackets. Both tables were printed from the kit files by the functions of ``lucap/characterise.py`` that set these values in a run on commit 8443a33, with no simulation. The reports of run 35a0d46 in ``doc/samples`` give the same values for every cell at tt_025C_1v80 and for inv_1 at all three corners.

.. list-table::
   :header-rows: 1
   :widths: 16 10 12 12 12

   * - cell
     - output
     - tt_025C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
   * - a2111oi_2
     - Y
     - 11.72 (5.328)
     - 7.886 (19.78)
     - 6.419 (15.03)
   * - mux2_4
     - X
     - 5.119 (16.38)
     - 6.611 (24.04)
     - 5.607 (18.77)
   * - fa_1
     - COUT
     - 8.848 (23.06)
     - 13.06 (4.401)
     - 10.13 (3.715)
   * - fa_1
     - SUM
     - 8.822 (22.97)
     - 13.03 (4.395)
     - 10.1 (3.709)
   * - xnor3_1
     - X
     - 8.796 (22.88)
     - 12.96 (4.378)
     - 10.08 (3.704)
   * - nor4b_1
     - Y
     - 8.311 (16.78)
     - 13.41 (5.892)
     - 10.96 (5.064)
   * - ebufn_8
     - Z
     - 10.25 (11.26)
     - 9.957 (11.18)
     - 10.28 (11.37)
   * - inv_1
     - Y
     - 9.521 (25.42)
     - 14.31 (4.679)
     - 10.89 (3.899)
   * - buf_1
     - X
     - 8.063 (20.37)
     - 11.72 (4.095)
     - 9.351 (24.82)
   * - nand2_1
     - Y
     - 9.128 (24.03)
     - 12.64 (4.307)
     - 10.53 (3.812)
   * - inv_2
     - Y
     - 12.87 (4.36)
     - 5.607 (18.77)
     - 14.73 (4.769)
   * - buf_2
     - X
     - 12.57 (4.29)
     - 5.512 (18.3)
     - 14.45 (4.708)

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

The fit bench drives the pin from a step through a resistor R, with each output at a fixed load, and takes the pin's effective capacitance from its 50% crossing. An input pin is fitted at both ends of each output's load interval, the two neighbouring kit grid points that hold 10 fF between them (the first two where the grid starts above it, the last two where it ends below it), one of which is the reference load. A switching output's load sets how much of the Miller charge reaches the pin before its 50% crossing. The proof's output load, the geometric mean of the interval's ends, lies inside the interval, and a cell that passes the proof holds the bound at that load over the drive span. At the interval's ends a pin can lie outside the bound by about the fit's predicted worst error, which is taken over both ends: inv_1 A rising at ff_n40C_1v95 has a predicted worst error of 6.04% in run 35a0d46 and a proved error of -4.64% at the proof's load (Lucap results of run 35a0d46 at ff_n40C_1v95, section 4). Every output is at its reference load in one set of benches and at the other end of its interval in the other. A three-state output with its driver off is fitted with no load.

.. code-block:: none

   C_eff = (t50 - 0.5 ps) / (R ln 2)

The step leaves its rail at 20 ps and reaches the other rail 1 ps later, and t50 is the time of the pin's 50% crossing. An input is driven through its series resistor, which every input of every circuit carries (1 mohm unless a fit bench sets it, and set again by every bench, because a worker keeps its circuit). A three-state output with its driver off is driven through its drive pull, whose conductance is set to 1/R. The time step is R C_s / 50, from 20 fs to 2 ps, and the transient runs 6 R C_s past the step, where C_s is the state's stiff-ramp delay capacitance. A linear 2 fF capacitor in place of the cell gives C_eff within 0.07% of its value at every fit R of a 2 fF pin, on an input and on a three-state output (``tests/test_fit.py``).

For each pin and edge the written nominal C_nom sets the drive span, R_0.5 to R_2, with the same R for every side state. T is the corner's reference transition (section 5.2).

.. code-block:: none

   R_k = k T / (C_nom ln 4),   k = 0.5, 1, 2

The fit R values are R = t / (C ln 4) at each kit grid transition t that brackets the span, and at the points one third and two thirds of the way between neighbours, less the reference transition itself. In the first pass C is the stiff-ramp nominal (the greatest stiff-ramp delay capacitance over the states), which gives six R values per pin and edge at tt_025C_1v80. C_nom is then found as the fixed point of the interpolated curves, the nominal whose span gives a greatest mid-range over the states equal to itself, by iteration to 1e-9 of its value. C_eff is interpolated linearly in R between simulated points. Every simulated R that lies within 2% of one of the three R values that the proof takes for that nominal is left out and the nominal is found again, until none is, so that the fit never judges a point the proof will judge. The proof's output load also lies between two grid points. Where the span then leaves the fit R values, a second pass runs at the R values that the solved nominal gives (C = C_nom).

The value written for each state is the mid-range of its C_eff over the span, (C_low + C_high) / 2, because the proof's bound is relative to the written value and the mid-range gives the smallest worst error. C_low and C_high are the least and greatest of C_eff at the span's two ends and at every simulated point inside it, taken over the curves at both loads. The fit reports per state its predicted worst error, (C_high - C_low) / (C_high + C_low), and per pin and edge the greatest over the states. A single value holds a 4:1 span within the proof's delay bound (Lucap capacitance proof, section 5) only where C_eff moves by at most 10.5% across it. The nominal, the ranges and ``capacitance`` then follow section 6.1.

A curve can turn inside the span, so that its greatest or least C_eff lies between two simulated points and is missed by the mid-range taken from the points. A curve is taken as turning when, over the span and its neighbouring points, it has moved more than 0.1% one way from its extreme so far and then moves more than 0.1% the other way. Smaller moves are numerical noise. 0.1% is the accuracy that the fit bench holds on a linear capacitor, and the C_eff of states whose output does not switch moves by up to 0.05% up and down (nor4b_1 B falling in state A&!C&D_N). Where any state of a pin and edge turns, one more pass runs in every state at the middle of the two intervals on either side of each point whose C_eff lies above both neighbours or below both. The middle is the arithmetic mean of the two R values, because the fit R values are evenly spaced in R within each grid interval. An extra R within 2% of a proof R is left out like every other fit R, and is not moved. C_nom is then solved again over every point, and the written value follows from the same mid-range. The extra pass runs at most once per pin and edge, before or after a second pass, and a curve that still turns after it is taken as it stands, because the extra points serve only to find the extreme. The extra R values are reported among the fit R values. A pin and edge whose curves do not turn runs no extra pass.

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
   * - the nominal that does not settle in 100 iterations, or C_eff that falls to zero or below
     - the last nominal or C_eff
   * - a span that still leaves the fit R values after the second pass
     - "the nominal did not settle in the second pass", with the span and the R values
   * - a span that leaves the kit transition grid
     - the span and the grid

The stiff-ramp bench of section 5.1 stays. The edge charge, the static and Miller parts, the per-transistor breakdown and the output delay and slew are taken from it at the reference point, and its delay capacitance is reported beside the fitted value as ``delay_capacitance_fF``. The report gives, per pin and edge, the seed, the solved nominal, the span, the proof's R values, the fit R values and those left out, and per state C_eff at every fit R (``fit_points`` at the reference load, ``fit_points_other_load`` at the other end of the load interval), its least and greatest over the span and both loads, the written value and the predicted worst error. The report's header gives both loads of each output (``reference_load_fF``, ``other_load_fF``).

6. Timing arcs and tables
=========================

6.1 Arcs
--------

Every input pin, output and side state in which the discovered truth table toggles the output with the pin is an arc of the cell. Each becomes a ``timing`` group with ``related_pin``, ``timing_type : combinational``, a ``when`` for its state and the matching ``sdf_cond`` (``B == 1'b0 && C == 1'b1``). Each pin and output also gets one group without ``when``, and it is written first. The ``timing_sense`` of a group is read from the truth table over the states that its ``when`` allows, so a group with a ``when`` is positive or negative unate and the group without one is ``non_unate`` where the pin moves the output both ways (the select of mux2_4, every pin of xnor3_1 and of the sum of fa_1). A state in which the output floats adds nothing to the sense. A test parses the written ``function`` with Liberty's operators (``!`` and postfix ``'``, ``&``, ``*`` or a space, ``|``, ``+``, ``^``, parentheses, 0 and 1) and requires the sense of every written combinational group, with and without ``when``, to be the sense of that function. It does so for the Liberty files of the tests and of the samples, and for cells written through the table path with a stand-in pool.

The group without ``when`` holds, at every grid point, the greatest delay over the states, as the sign-off rule for an arc without ``when`` requires, and the greatest output transition over the states. Each is taken alone, because the state with the greatest delay can change between two grid points, and a transition that followed that state would step there. No interpolation passes such a step, so the arc could never be written.

6.2 Tables in one pass
----------------------

Every table point is one edge bench, started from the DC operating point of its state, with the driver waveform of the header at the point's input transition and the point's load on the arc's output (any other output keeps its reference load). One transient gives the delay (the input at its ``input_threshold_pct`` to the output at its ``output_threshold_pct``) and the output transition (``slew_lower_threshold_pct`` to ``slew_upper_threshold_pct``, divided by ``slew_derate_from_library`` as Liberty defines it, 1.0 in the kit's headers). A missing or unreadable delay or transition, or a transition that is not positive, fails the bench, the cell gets its failure marker and no value is written.

A table bench carries no pin-charge window, so it does not run on until the pin current has died away. The transient stops once the output is halfway from its last slew threshold to the rail it is heading for (90% of VDD on a rising output, 10% on a falling one, with the kit's 20% and 80% thresholds), and the delay and transition are measured there. On a slow input edge the output can get there before the input has crossed its own threshold, so a second stage runs on to two steps past the end of the input ramp and measures again, and a third runs to 32 ns past the ramp. A bench whose figures are still missing after the third stage fails. Stopping early moves no figure, because the transient up to the stop is the same transient. On the 98 grid points of inv_1 A and of nand2_1 A (both edges) the delays and transitions were equal to the last digit with and without the early stop. The 98 points of nand2_1 A, run four times over in one process with one worker and the model parse included, took a median of 21.3 s of wall time against 34.1 s with the full window at the same cap, a ratio of 0.63 over three pairs of runs taken in turn. Stopping at 82% of VDD instead of 90% gave the same figures in the same time. These comparisons were run with a script outside the project and are not repeated in CI. ``tests/test_table_bench.py`` holds three points of nand2_1 A on both edges to the whole transient's figures within 0.001 ps, and a bench whose first stop is moved before the input's crossing to the figures of the same bench unmoved.

The table benches run with a step cap of at least 5 ps, set by the rule of section 6.6, instead of the pin-charge benches' 2 ps or 1% of the ramp. On nor4b_1 A (state !B&!C&D_N, both edges) at ten corner and centre points of its grid, the 5 ps cap moved the delays by at most 0.05 ps and the transitions by at most 0.35% against 2 ps (run on this machine with one worker). The pin capacitance keeps its own benches at the reference point with the 2 ps cap, as section 5 describes.

``cell_rise``, ``rise_transition``, ``cell_fall`` and ``fall_transition`` are named by the output's edge, so a negative unate arc takes ``cell_rise`` from the falling input.

6.3 Grids and refinement
------------------------

The base grid of each table is the kit's own index of the cell's combinational delay tables at the corner (input transition and total output capacitance, seven by seven at tt_025C_1v80). Each output edge of a pin and output has one grid, which every state and the group without ``when`` share. It is refined as follows.

1. Every point of the grid is simulated in every state.
2. On every grid line of each axis, the error of linear interpolation at the middle of each interval is predicted from the line's own points as one eighth of the curvature times the square of the interval's width, where the curvature is the second divided difference of three neighbouring points. An interval with neighbours on both sides takes the mean of its two curvatures, which are centred on its two ends. The prediction is made for every table (every state and the group without ``when``, delay and transition). The greater of the two curvatures over-predicts on the far side of a knee: inv_1, nand2_1 and nor4b_1, characterised afresh from commit 2c2f686 with the greater and with the mean, took 2338, 3917 and 2563 benches with the greater and 1966, 3508 and 2268 with the mean, unseen points of inv_1 and nand2_1 included, and every unseen point lay within its bound in both runs.
3. An interval predicted over the miss level (2% of its middle value and 0.8 ps) is cut before any probe runs there, and the new points are simulated as in step 1. Steps 2 and 3 repeat until no interval is predicted over the level or its axis is full. The prediction only cuts. At the small-load knee of a slow input a one-sided second difference predicts about half the true error, so it never passes an interval.
4. Each interval of the transition axis is probed at its middle on every load of the grid, and each interval of the load axis at its middle on every transition. On a grid line the bilinear value is a linear interpolation, whose error under constant curvature is greatest at the middle. A probe lies on a grid line, so it is never the centre of a grid cell, where signoff judges between points, however the grid is refined later.
5. At each probe the bilinear interpolation of each table is compared with the simulated value. A probe misses when it is off by more than 2% of the simulated value and by more than 0.8 ps. The error at a cell centre is about the mean of the transition-axis errors on the cell's two load lines plus the load-axis error at the centre transition, so a level of 40% of the sign-off bound per axis keeps the centre within 80% of it.
6. Each interval with a miss is cut into n parts of equal ratio, where n is the square root of its worst miss over its level, rounded up and at least 2, because the error of linear interpolation falls with the square of the interval. The worst intervals are cut first, and no axis takes more than 20 points.
7. Steps 1 to 6 repeat until every probe passes. An axis that has 20 points and still misses ends the arc, which is left out of the cell's Liberty file, named in a comment there and in the report with its worst miss. The merge then leaves the whole cell out, as section 7.2 describes.

The probes are run in ngspice like the grid points. They are never written to a table and are not signoff's points. The report gives per arc the grid of each table, the points that refinement added, the probes run and the worst probe that passed in any round, which can lie in an interval that a later round cut.

6.4 Unseen points
-----------------

The tables of the cells that a cell list names under ``unseen`` are judged once they are finished at points that no round of refinement ran: one quarter and three quarters of every interval of both axes, crossed, four points in every grid cell. These lie off every grid line and are never a cell centre. Each point is simulated in every state, and each table (every state and the group without ``when``) is compared there with its bilinear interpolation. A point that is off by more than 5% of the simulated value and by more than 2 ps leaves its arc out, with the error, and nothing found at these points moves a table. The report gives per arc and table type the greatest error and where it lies.

6.5 Three-state arcs
--------------------

A pin that takes an output between high impedance and a driven level (TE_B of ebufn_8) gets one ``three_state_enable`` and one ``three_state_disable`` group without ``when``, on the kit's grid of its three-state tables. The enable bench holds the output at the other rail through its drive pull of 1 S, which lets go over 1 ps at the start of the pin's edge, and the delay runs from the pin's threshold to the output's. The output must start within 0.1% of the swing from that rail, or the bench fails. The disable bench starts with the output driven, a pull of 10 kohm toward the other rail engages over 1 ps at the start of the edge, and the delay ends when the output has moved 10% of the swing. The disable group carries ``cell_rise`` (0 to Z) and ``cell_fall`` (1 to Z) alone. A pull of 1 kohm moved the driven output of ebufn_8 by more than 10% before the driver turned off, so the disable delays came out near minus the ramp time. Enabling on a falling edge makes the enable group ``negative_unate`` and the disable group ``positive_unate``, as in the kit.

6.6 Time step of the table benches
----------------------------------

Every table and three-state bench takes as its time step (the print step and ``tmax`` of its ``tran``) the lesser of its input ramp and the cap below, where t is the point's input transition and C its load.

.. code-block:: none

   cap(t, C) = max(5 ps, t / N, C rho)

N and rho are set per corner by the step study of this section and read from the corner's step table, ``lucap/step_caps/CORNER.toml``, which the study writes. On reading it the characteriser judges the table's points again and chooses N and rho again from them, and it refuses a table whose written values differ. A corner without a step table, and a table that does not parse, is written for another corner or is refused, fail the cell with an error naming the file. The values in use are given below.

.. list-table::
   :header-rows: 1
   :widths: 25 15 30 30

   * - corner
     - N
     - rho
     - run
   * - tt_025C_1v80
     - 320
     - 50 s/F (0.05 ps per fF)
     - 89c3a84
   * - ss_125C_1v60
     - off (no transition branch)
     - 25 s/F (0.025 ps per fF)
     - 3b43a43
   * - ff_n40C_1v95
     - 320
     - 12.5 s/F (0.0125 ps per fF)
     - 5714829

At tt_025C_1v80 the transition branch stays below 5 ps at every grid transition (1.5 ns / 320 is 4.7 ps), so the cap grows with the load alone, from 100 fF up to 26.8 ps at the greatest load of mux2_4 (536.5 fF).

The study (``python -m lucap study steps CELLS``) runs the four corners of the kit grid of every table of every cell in the cell list (least and greatest input transition by least and greatest load) for every arc, output edge and side state, the three-state enable and disable groups included, at caps of 2.5, 5, 10, 20, 40, 80 and 160 ps. It discovers each cell's logic first, as the characteriser does, and then runs the characteriser's own benches with the cap given. A cap passes at a point when the delay and the slew (the delay alone in a disable group) each move from their values at half the cap by no more than 0.2% of the value at half the cap or 0.1 ps, whichever is larger. The largest passing cap of a point is the largest cap that passed together with every smaller cap, so a cap that fails ends the count even where a larger one passes again. A bench that fails fails its cap, and a point whose bench fails at 2.5 or 5 ps stops the study at that corner without a step table.

N is taken from 5, 10, 20, 40, 80, 160 and 320 and rho from 12.5 to 800 s/F in doublings, each as the most generous value for which the rule's cap at every studied point is at most that point's largest passing cap, or at most 5 ps where 5 ps failed. The two branches are bound separately, so the least N and the greatest rho that pass make the most generous pair. The rule is judged at the grid corners alone. Its branches grow in proportion to t and C, so at a point inside the grid they give no more than at the corners beyond it, but no point inside the grid was run.

Run 89c3a84 (``python -m lucap study steps cells/library.toml --jobs 4 --run 89c3a84``) studied 464 points of the nine cells of ``cells/library.toml`` at tt_025C_1v80 on four pinned cores of an 8-core machine shared with other runs. It took 2552 distinct table benches, because a cap above a point's input ramp gives the same bench as the one below it and that bench runs once, and 252 logic points, in 796 s of worker time and 223 s of wall time. Runs c3d6b44 and 44ec36e, whose code differs from 89c3a84 only in the written summary, gave the same table to the last written digit in 149 s and 201 s of wall time.

The study was run at the other two corners with the same code and caps. At ss_125C_1v60 (run 3b43a43, three workers) it took 2,804 benches, logic included, in 1,146 s of worker time and 409 s of wall time, and chose cap = max(5 ps, C x 25 s/F), with no transition branch, because a cap of t/N failed at some point for every N of the ladder. At ff_n40C_1v95 (run 5714829, three workers) it took 2,804 benches in 700 s of worker time and 264 s of wall time, and chose cap = max(5 ps, t/320, C x 12.5 s/F). The floor of 5 ps failed the 0.2% or 0.1 ps test at 98 of 464 points at ss (worst 0.39 ps of ebufn_8's slew) and at 45 at ff (worst 0.25 ps), as at tt (design review T8). Each corner reads its own table, ``lucap/step_caps/CORNER.toml``. The table below is that of tt_025C_1v80.

The table below gives per cell the points studied and those at which 5 ps failed, the worst move of the delay and of the slew at 5 ps against 2.5 ps in ps (and in percent of the value at 2.5 ps), and the least largest passing cap in ps over the points at each grid corner (none where 5 ps failed).

.. list-table::
   :header-rows: 1
   :widths: 12 8 8 16 16 10 10 10 10

   * - cell
     - points
     - 5 ps failed
     - delay move
     - slew move
     - tmin, Cmin
     - tmin, Cmax
     - tmax, Cmin
     - tmax, Cmax
   * - a2111oi_2
     - 88
     - 2
     - 0.1763 (0.411%)
     - 0.0962 (0.082%)
     - 5
     - 5
     - none
     - 20
   * - mux2_4
     - 48
     - 11
     - 0.0919 (0.037%)
     - 0.1747 (0.336%)
     - none
     - 160
     - none
     - 80
   * - fa_1
     - 144
     - 59
     - 0.0376 (0.052%)
     - 0.2907 (1.243%)
     - none
     - 160
     - none
     - 40
   * - xnor3_1
     - 96
     - 19
     - 0.1140 (0.090%)
     - 0.2453 (0.584%)
     - none
     - 160
     - none
     - 40
   * - nor4b_1
     - 32
     - 1
     - 0.0437 (0.230%)
     - 0.1127 (0.234%)
     - 10
     - 10
     - none
     - 5
   * - ebufn_8
     - 24
     - 5
     - 0.1714 (0.110%)
     - 0.2179 (0.830%)
     - none
     - 160
     - none
     - 20
   * - inv_1
     - 8
     - 0
     - 0.0113 (0.066%)
     - 0.0502 (0.442%)
     - 160
     - 160
     - 10
     - 40
   * - buf_1
     - 8
     - 2
     - 0.0244 (0.039%)
     - 0.1990 (0.542%)
     - 160
     - 160
     - none
     - 80
   * - nand2_1
     - 16
     - 0
     - 0.0247 (0.125%)
     - 0.0346 (0.167%)
     - 160
     - 160
     - 10
     - 40

The table below gives per cap the points at which it passed together with every smaller cap, and the worst move of each figure against the halved cap as a share of its limit, with its point.

.. list-table::
   :header-rows: 1
   :widths: 8 12 10 30 10 30

   * - cap ps
     - points passed
     - delay / limit
     - at
     - slew / limit
     - at
   * - 5
     - 365 of 464
     - 1.763
     - a2111oi_2 D1 to Y fall, A1&!A2&!B1&!C1, 1500 ps, 0.5 fF
     - 2.907
     - fa_1 B to SUM rise, !A&CIN, 10 ps, 0.5 fF
   * - 10
     - 351 of 464
     - 1.417
     - ebufn_8 TE_B to Z disable rise, !A, 1500 ps, 10.2496 fF
     - 3.967
     - ebufn_8 A to Z rise, !TE_B, 1500 ps, 10.2496 fF
   * - 20
     - 324 of 464
     - 2.109
     - a2111oi_2 B1 to Y fall, A1&!A2&!C1&!D1, 1500 ps, 0.5 fF
     - 4.156
     - inv_1 A to Y fall, 1, 1500 ps, 0.5 fF
   * - 40
     - 306 of 464
     - 1.866
     - nor4b_1 A to Y fall, !B&!C&D_N, 1500 ps, 0.5 fF
     - 2.481
     - inv_1 A to Y rise, 1, 1500 ps, 0.5 fF
   * - 80
     - 281 of 464
     - 4.848
     - ebufn_8 TE_B to Z disable fall, A, 1500 ps, 390.619 fF
     - 2.379
     - fa_1 B to SUM fall, !A&!CIN, 1500 ps, 155.65 fF
   * - 160
     - 248 of 464
     - 4.544
     - ebufn_8 TE_B to Z disable fall, A, 1500 ps, 390.619 fF
     - 2.401
     - nand2_1 A to Y fall, B, 1500 ps, 166.636 fF

5 ps itself fails at 99 of the 464 points, every one of them at the least load of its table, and at 97 of them on the slew, because a small load lets the output move fastest. The largest moves there are 0.29 ps (1.24%) of the slew of fa_1 B to SUM rising at 10 ps and 0.5 fF, and 0.18 ps (0.41%) of the delay of a2111oi_2 D1 to Y falling at 1.5 ns and 0.5 fF. These points keep the 5 ps floor, because the rule never goes below it, and their moves lie within the refinement's probe bound of 2% or 0.8 ps (section 6.3).

Over the 539 kit grid points of the nine cells' tables (each output and timing type once) the cap is on average 1.195 times 5 ps, and the bench step, which is at most the input ramp, 1.189 times the step at 5 ps. nand2_1 was characterised alone three times with the 5 ps cap of commit c86e352 and three times with the rule, in turn, with ``--jobs 4 --fresh`` on the same four cores. The run times printed by those runs are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 14 14

   * - cap
     - run
     - wall s
     - benches
     - bench s
     - model parses
     - parse s
   * - 5 ps
     - 1
     - 43
     - 1833
     - 32.5
     - 2
     - 18.2
   * - rule
     - 1
     - 51
     - 1833
     - 39.3
     - 2
     - 19.4
   * - 5 ps
     - 2
     - 58
     - 1833
     - 40.5
     - 2
     - 24.3
   * - rule
     - 2
     - 50
     - 1833
     - 36.2
     - 2
     - 18.6
   * - 5 ps
     - 3
     - 60
     - 1833
     - 43.1
     - 2
     - 25.4
   * - rule
     - 3
     - 52
     - 1833
     - 37.1
     - 2
     - 24.0

The rule changes nand2_1's cap only at loads above 100 fF, to at most 8.3 ps at 166.6 fF, and every run took the same 1833 benches (the first pair, compared in full, refined to the same grids and probes). The spread between runs of one kind, in which the model parses alone took 18 to 25 s, is larger than that change, so these runs measure no saving on nand2_1.

7. Liberty output
=================

7.1 Written attributes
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

Each input pin carries ``max_transition`` and each output ``max_capacitance``, the greatest input transition and load that every written table of the pin covers (the last transition and load of the corner's kit grid, 1.5 ns at tt_025C_1v80 and ff_n40C_1v95 and 5 ns at ss_125C_1v60, since refinement only adds points inside the grid). They give the range of the tables, not the kit's own limits. At ss_125C_1v60 the kit file of its grid, sky130_fd_sc_hd__ss_100C_1v60, sets tighter ones: max_transition 1.5 ns and, for inv_1 Y, max_capacitance 0.1154 pF against the 0.4097 pF that run 35a0d46 writes (``doc/samples``). A pin with no written table takes the last point of the kit's grid. The timing groups of section 6 follow in each output pin, and each table carries its own ``index_1`` and ``index_2`` under a template ``del_1_N_M`` of its size, declared in the header with indices 1 to N and 1 to M as the kit declares its own.

7.2 Files and merge
-------------------

Each cell and corner is written as one whole library to ``build/cells/CORNER/CELL.lib``, first under a temporary name and then renamed, so that a failed run leaves no partial file. Reports, failure markers and the merged library are written the same way. The header attributes (delay model, units, thresholds, slew derate and driver waveform) are copied from the kit's Liberty header of the corner. A run holds a lock on its ``--out`` folder (``OUT/lock``) from the opening of the cache to its end, and a second run on the same folder is refused while the first holds it.

Make merges the files of a corner into ``build/lib/CORNER/lucap_CORNER.lib`` with one header, and refuses files whose headers differ. The merge first admits cells and then joins their Liberty text. A cell is admitted at a corner only when its proof verdict judges that cell and corner with the word pass, its ``liberty_sha256`` and ``report_sha256`` equal the SHA-256 of the Liberty file and report as they stand, and its ``pins`` hold every input and three-state pin of the Liberty file. The proof verdict format is given in the Lucap capacitance proof, section 4. A cell that failed at any corner of the cell list, whose verdict there is a miss, or whose report there lists an arc left out, is left out of every corner's merged file. A cell with one arc left out would give STA no path through it, and the paths it breaks would be reported as unconstrained, so no cell enters the library with part of its timing. The merge prints each arc left out with its reason. The merge fails when it would hold a cell that the signoff configuration does not list, and when a cell left out does not stand on ``signoff/pending`` under ``NAME:liberty:CELL/CORNER/present`` at every corner of the cell list, where NAME is the name of the signoff configuration that the merge checks against. A verdict that is missing, garbled, written for another cell or corner, written for other bytes of its Liberty file or report, or short of a pin fails the merge with exit 2 and names the verdict and the file.

The merge then judges each corner's library against the kit Liberty of the same corner, where the kit ships one. The error of an entry is the written ``rise_capacitance`` or ``fall_capacitance`` of an input pin over the kit's value, less 1, and the median of the absolute errors must be at most 25% on the plain netlists. A corner that misses is left out whole. Its library is not written, ``build/lib/CORNER/left-out.txt`` holds the reason, and the corner must stand on ``signoff/pending`` under ``NAME:liberty:CORNER/present``, while its cells need no row of their own there. The gate is judged at every corner in each merge, so that the rows asked for do not depend on the order in which the corners are merged. ``python -m checks map`` and ``python -m checks compare`` name such a corner as left out and go on with the others. The gate's entries are those of the comparison document (``lucap/kitpins.py``).

7.3 Mapping and timing of small designs
---------------------------------------

``python -m checks map`` maps the 4-bit adder and the 4:1 multiplexer of ``tests/cases/`` onto each corner's merged library and times them. The library must first hold an inverter and a buffer (one input, one output that is not three-state, and the function's negation or the input itself), because ABC refuses a library that lacks either, and a library without one is named as such and fails without running Yosys. Yosys reads each design, runs ``synth -flatten``, ``abc -liberty`` and ``opt_clean`` from the script ``checks/yosys/map.ys``, and writes its statistics as JSON. Every cell of the mapped netlist must be a cell of the library, so a ``$_`` cell left by Yosys fails the check, and so does any warning or error line of Yosys. OpenSTA then runs ``checks/sta/longest_path.tcl`` on the library and the mapped netlist, with every input at 0.282311 ns at every corner, the reference transition of tt_025C_1v80 and ff_n40C_1v95, because the library carries no default input transition of its own, and every output loaded by four times the least ``rise_capacitance`` of the library's inverters. Any warning or error of OpenSTA, a non-zero exit or an arrival that does not parse fails the step. The cell counts and the longest path of each design are written to ``build/map/CORNER/summary.json``.

7.4 Comparison with the kit
---------------------------

``python -m checks compare`` writes ``build/results/comparison.rst`` after signoff has run. It gives the pin gate of section 7.2 per corner with every entry, and the errors of six entry types at each compared corner: ``rise_capacitance`` and ``fall_capacitance`` from the comparison above, and ``cell_rise``, ``cell_fall``, ``rise_transition`` and ``fall_transition`` read from signoff's ``models/reference.CORNER.csv`` as own_ps / kit_ps - 1. Each type gets its count, signed and absolute medians, worst entry and a histogram of bins 5 percentage points wide from -50% to +50% with two open outer bins, each bin holding its low edge. A table entry whose kit value is zero or below is set apart and counted, because a relative error has no meaning there. Each histogram is also plotted as ``histogram.CORNER.TYPE.png``. A corner that the kit ships no file of, or that the merge left out, is named and not compared. A pin or value of the kit that is missing or garbled, and a reference table that is missing, lacks a column or holds a line that does not parse, fail with exit 2.

8. Errors and bad input
=======================

Bad input is refused with exit 2 and a message naming the file and, where there is one, the line. The responses are listed below.

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - input
     - response
   * - a cell name not in the kit netlist
     - error naming the cell and the netlist, exit 2, nothing simulated or written
   * - a cell list that does not parse, or lacks a key, or names an unknown kit or library
     - error naming the file and the line or the offending value, exit 2
   * - a corner name that is not of the kit's pattern, or whose model section the model library lacks
     - error naming the corner and the corners that the kit ships, exit 2
   * - a ``characterise --corner`` that the cell list does not hold
     - error naming the corner and the corners of the list, exit 2, before the cache is opened
   * - a cache row whose figure is NaN or Infinity, or a stored set of model-check lines that is garbled
     - the damaged-cache error with its ``--fresh`` advice, exit 2
   * - a per-cell Liberty file whose SHA-256 differs from the ``liberty_sha256`` of its report
     - the merge refuses it, naming the file and the report, exit 2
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
   * - a ``--cell`` that the cell list does not hold
     - error naming the cell and the cell list, exit 2, nothing simulated or written
   * - a ``merge --corner`` that the cell list does not hold
     - error naming the corner and the corners of the list, exit 2, nothing written
   * - an ``--out`` on a read-only or full file system, for ``characterise`` or ``merge``
     - error naming the path and the system's reason, exit 2; no partial or temporary file is left, and the cache keeps what it held
   * - a second ``characterise`` on an ``--out`` that a running one holds
     - error naming the folder and the process that holds it, exit 2, nothing simulated or written
   * - a damaged ``cache.sqlite`` (truncated, or holding other bytes)
     - error naming the file and telling the user to run again with ``--fresh``, exit 2
   * - a damaged ``cache.sqlite`` with ``--fresh``
     - the file is renamed to ``cache.sqlite.damaged-N`` with the first free N, one line names it, and a new cache is started
   * - a cache row whose figures are not a JSON object holding exactly the bench's figures as numbers
     - error naming the file and telling the user to run again with ``--fresh``, which simulates every bench afresh and writes its row anew, exit 2
   * - a cache that cannot be opened, read or written for another reason (for example a folder in its place)
     - error naming the file and the SQLite message, exit 2
   * - a cell list or ``--out`` given as an absolute path
     - the command in each Liberty file shows it relative to the folder the command ran in, a cell list outside that folder by its file name and an ``--out`` outside it not at all, so that no written file holds a path of the machine
   * - a sequential cell or a cell with no output
     - refused with its name, exit 2
   * - a missing kit file, ``PDK_ROOT`` unset, or no libngspice
     - error naming the missing file or library, exit 2
   * - a corner temperature outside -40 to 125 C
     - run and marked extrapolated in the Liberty comment, the cell report and the run report; no corner of the cell lists lies outside, so this path has run in tests alone
   * - a bench that fails to converge, a missing ``meas`` vector, an ngspice error line
     - the bench fails with its deck, the cell gets ``CELL.failed`` and no Liberty, no default value is written, exit 1
   * - a corner without a step table, or a step table that does not parse, is written for another corner, or whose points do not give its written rule
     - the cell fails with an error naming the table, gets ``CELL.failed`` and no Liberty, and no cap is assumed, exit 1
   * - an arc whose refinement ends with 20 points on an axis and a probe still missing, or whose table misses an unseen point
     - the arc is left out of the cell's file with a comment, the report lists it with its worst miss, and the merge leaves the whole cell out and fails unless ``signoff/pending`` holds the cell's ``NAME:liberty:CELL/CORNER/present`` row
   * - an output function that does not parse as Liberty, or that does not depend on a pin of one of its arcs
     - the cell fails with the function and the offending token or pin, exit 1
   * - Ctrl-C during a run
     - every bench received is stored, the workers are ended at once, one line says how many benches of the run are safe in the cache, exit 130
   * - Ctrl-C before the run starts (while modules are imported or options are checked)
     - one line, ``lucap: interrupted``, exit 130, nothing written
   * - the parent killed (SIGKILL included)
     - each worker ends by itself within about a second, so no worker or resource tracker is left
   * - a worker that dies during a chunk
     - the benches of the chunk that it had not reported fail with its exit code, the cell fails by name, and the run goes on
   * - an interrupted run, run again
     - the benches stored in the cache are served from it and the rest are simulated

9. Planted faults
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
   * - timing_sense
     - the Liberty writer, nand2_1's group without ``when`` from A to Y written ``positive_unate``
     - signoff's liberty check (senses fit the function) on the merged library
     - caught

The last three build nor4b_1 of the CI sample at tt_025C_1v80 alone, without proof or merge, and run the proof on its per-cell file, so that the faulted cell is judged before the merge could leave it out. nor4b_1 itself is left out of the merged libraries, because it misses the proof at ss_125C_1v60 and ff_n40C_1v95, so timing_sense is planted on nand2_1, which the merged libraries hold at every corner. Their margins are given in the Lucap capacitance proof, section 7. timing_sense builds the CI sample again from the cache, proves and merges it, because its wrong sense is judged in the merged library.

10. Results of the library run
==============================

Run 35a0d46 characterised the eleven cells of ``cells/library.toml`` at the three corners with ``make JOBS=6`` on commit 35a0d46, took every bench from the cache of run 9294636, proved every cell again, merged, mapped, signed off and compared the libraries with the kit, in 9 min 20 s on the 8-core machine. Run 9294636 (``make lib JOBS=6`` on commit 9294636, over the cache of run a9264b2 and of a run of inv_2 and buf_2 alone on commit 507b8e7, which simulated 4,911 benches of the two cells at three corners) had simulated the benches that the fit's second load adds: 1,952 benches and 514 s of worker time at tt_025C_1v80, 1,952 and 474 s at ss_125C_1v60, and 1,920 and 554 s at ff_n40C_1v95. The nine earlier cells were last characterised afresh by run c95a9cb, given below.

The proof's verdict and the delay comparison of largest size per cell and corner in run 35a0d46 are given below in percent, against the proof's 5%.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - cell
     - tt_025C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
   * - a2111oi_2
     - miss, -5.96
     - miss on settle, +4.00
     - miss, -6.50
   * - mux2_4
     - pass, +3.84
     - pass, +3.82
     - pass, +3.74
   * - fa_1
     - pass, +3.37
     - pass, +2.01
     - pass, -4.46
   * - xnor3_1
     - miss, +5.90
     - pass, +4.51
     - miss, +8.29
   * - nor4b_1
     - pass, +4.72
     - miss on settle, +2.65
     - miss, -10.06
   * - ebufn_8
     - miss, -6.60
     - miss on settle, +4.93
     - miss, +34.09 (Z falling)
   * - inv_1
     - pass, -2.26
     - pass, -1.16
     - pass, -4.64
   * - buf_1
     - pass, +4.58
     - pass, +3.60
     - miss, +6.48
   * - nand2_1
     - pass, -2.53
     - pass, +4.09
     - pass, -3.85
   * - inv_2
     - pass, -4.35
     - pass, -2.10
     - miss, -6.21
   * - buf_2
     - pass, +3.26
     - pass, +1.56
     - pass, +4.08

mux2_4, fa_1, inv_1, nand2_1 and buf_2 pass at every corner. With the fit at both ends of the load interval (section 5.7), inv_1 passes at ff_n40C_1v95 (-4.64% against +5.46% in run a9264b2), and buf_2 passes there, so each merged library holds an inverter and a buffer. inv_2 and buf_1 now miss there on the other side, where the fit predicts 7.98% and 6.33% over the drive span and both loads, beyond what one value holds. The merge's pin gate (section 7.2) leaves tt_025C_1v80 out whole: the median error of its input pin capacitance against the kit is 25.64% over 20 entries, against 25%, while ff_n40C_1v95 holds it at 22.81%, and ss_125C_1v60 has no kit file to compare with. ss_125C_1v60 and ff_n40C_1v95 each hold the five cells. Yosys maps the 4-bit adder onto 48 cells (inv_1 and nand2_1) and the 4:1 multiplexer onto 3 cells (mux2_4) at both, and OpenSTA gives longest paths of 1.0929 ns and 0.7427 ns at ss_125C_1v60 and 0.6597 ns and 0.4372 ns at ff_n40C_1v95. The comparison with the kit, the histograms of every entry type at ff_n40C_1v95 and the longest paths are in ``doc/comparison.rst``. ``signoff run signoff/library.toml`` passed every arc item (676 of 676), its logic check and its reference check at ff_n40C_1v95, and noted tt_025C_1v80 as a corner with no lib (``doc/signoff-library.txt``).

The rest of this section gives the earlier runs. Run c95a9cb characterised the nine cells afresh at the three corners with ``make lib JOBS=8`` on the 8-core machine with nothing else running. Characterisation took 42 min 8 s and 121,447 benches, and nor4b_1 at ff_n40C_1v95 stopped at one loaded bench that did not converge after other benches of its worker, while its batch deck passed. A bench that fails to converge now runs once more on its circuit loaded afresh (section 2.5). Run a9264b2 then took every bench from c95a9cb's cache but the 1,993 of nor4b_1 at ff_n40C_1v95, proved and merged the cells with ``make lib JOBS=6``, in 11 min of which the proof took 7 min 51 s for 75 decks. The cost of each corner in run c95a9cb is given below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 20 20 20

   * - corner
     - benches
     - worker time (s)
     - seconds per bench
     - model parses
   * - tt_025C_1v80
     - 34,905
     - 4,187
     - 0.113
     - 19
   * - ss_125C_1v60
     - 46,895
     - 8,707
     - 0.180
     - 23
   * - ff_n40C_1v95
     - 39,647 (nor4b_1 stopped)
     - 5,899
     - 0.142
     - 22

The proof's verdict and the delay comparison of largest size per cell and corner are given below in percent, against the proof's 5%. At ss_125C_1v60 three cells miss only on the proof's settle check, whose charge through R must move less than 0.1% over the last 5 ns of the transient, and moves 0.11% to 0.14% there.

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - cell
     - tt_025C_1v80
     - ss_125C_1v60
     - ff_n40C_1v95
   * - a2111oi_2
     - miss, +6.05
     - miss on settle, +4.05
     - miss, -7.67
   * - mux2_4
     - pass, +3.84
     - pass, +3.82
     - pass, +3.74
   * - fa_1
     - pass, +3.37
     - pass, +2.01
     - pass, -4.46
   * - xnor3_1
     - miss, +5.90
     - pass, +4.51
     - miss, +8.29
   * - nor4b_1
     - pass, -4.72
     - miss on settle, +2.65
     - miss, -10.06
   * - ebufn_8
     - miss, -6.60
     - miss on settle, +4.93
     - miss, +34.09 (Z falling)
   * - inv_1
     - pass, -2.26
     - pass, -1.10
     - miss, +5.46
   * - buf_1
     - pass, +4.57
     - pass, +3.60
     - miss, +6.53
   * - nand2_1
     - pass, -2.53
     - pass, -3.98
     - pass, +4.37

mux2_4, fa_1 and nand2_1 pass at every corner and form the merged library of each corner. Every other cell is left out of every corner's library and stands on ``signoff/pending`` at each corner. At ff_n40C_1v95 the fit itself predicts 10.09% for nor4b_1 D_N rising and 6.28% for buf_1 A rising, beyond what one value can hold, while inv_1 A rising was predicted at 2.45% and measured at +5.46% at 196 kohm. The proof's load there is 6.5 fF against the fit's 10.9 fF, smaller where at tt it is larger (15.6 against 9.5 fF). ``signoff run signoff/library.toml`` on the merged libraries of run a9264b2 passed every arc item (912 of 912) and its reference check at tt_025C_1v80 and ff_n40C_1v95, with kit medians of 14.0% and 11.7% over the three cells, and printed that ss_125C_1v60 was not compared because the kit ships no file at ss, 1.6 V, 125 C (``doc/signoff-library.txt``). The parameter-check lines that each cell's report lists are BSIM4 headers with one or more ``Eta0 ... is negative`` warnings: none at tt, at ss on fa_1 (12 headers), xnor3_1 (2) and nor4b_1 (1), and at ff on every cell (1 to 19 headers).

The rest of this section gives the earlier run 8e3da5a at tt_025C_1v80 alone, which ran as many benches there as run c95a9cb (34,905). Run 8e3da5a characterised the nine cells of ``cells/library.toml`` afresh at tt_025C_1v80 on commit 8e3da5a, proved every per-cell file that was written and merged the cells that passed, with ``make lib JOBS=6 FRESH=--fresh`` in 14 min 14 s on an 8-core machine, of which 11 min 31 s were characterisation (34905 benches, 26 model parses, parse share 8.3%). Its pin capacitance tables, proof verdicts and the fit's predicted error set against the proved one per pin and edge are given in the Lucap results document (``doc/results.rst``), which ``python -m lucap results`` generated from the run's reports and verdicts. ``signoff run signoff/library.toml`` then judged the merged library, and its summary is kept in ``doc/signoff-library.txt``.

The outcome of each cell is summarised below. The worst predicted error is the greatest over the cell's pins and edges, and the worst proved error is the proof's delay comparison of largest size, both in percent.

.. list-table::
   :header-rows: 1
   :widths: 14 50 18 18

   * - cell
     - outcome
     - worst predicted %
     - worst proved %
   * - a2111oi_2
     - left out, misses the proof on D1 rising
     - 4.58
     - +6.05
   * - mux2_4
     - merged
     - 3.82
     - +3.84
   * - fa_1
     - merged
     - 3.34
     - +3.37
   * - xnor3_1
     - left out, misses the proof on C rising
     - 6.00
     - +5.90
   * - nor4b_1
     - merged
     - 4.72
     - -4.72
   * - ebufn_8
     - left out, misses the proof on Z falling
     - 6.63
     - -6.60
   * - inv_1
     - merged
     - 2.28
     - -2.26
   * - buf_1
     - merged
     - 4.58
     - +4.57
   * - nand2_1
     - merged
     - 2.95
     - -2.53

a2111oi_2 now passes its fit, with one more pass at the middle of the intervals around the turn of D1 falling in state A1&A2&!B1&!C1 (section 5.7), and the proof judges it. D1 falling passes, but D1 rising misses at 103.3 kohm by +6.05%, against the 4.58% that the fit predicted from its own R values. xnor3_1 C rising and ebufn_8 Z falling miss at both ends of the span, because their C_eff moves by more than 10.5% across it. Each cell left out stands on ``signoff/pending`` by name with its pins, states and errors.

The timing arcs of the run are summarised below per cell. Pairs are the pins and outputs with an arc, and groups the ``timing`` groups written for them (one per state and one without ``when``). Points added are those that refinement added over every grid of the cell, and probes are the probe points run. The worst probe is the passing probe nearest its bound in any round of refinement, as a share of that bound. The last column is the worst error of signoff's between-point comparisons of the cell, in percent of ngspice and in ps, read from the ``table_ps`` and ``ngspice_ps`` of the arcs items in signoff's ``report.json`` (for a group without ``when``, against the slowest state). A cell left out of the library is not judged by signoff. No arc of the run was left out.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 12 12 12 30

   * - cell
     - pairs
     - groups
     - points added
     - probes
     - worst probe
     - signoff between points
   * - a2111oi_2
     - 5
     - 16
     - 46
     - 1578
     - 0.9606
     - not judged, cell left out
   * - mux2_4
     - 3
     - 9
     - 20
     - 827
     - 0.9981
     - 1.76% (2.91 ps)
   * - fa_1
     - 6
     - 24
     - 29
     - 1465
     - 0.9950
     - 2.35% (10.71 ps)
   * - xnor3_1
     - 3
     - 15
     - 19
     - 776
     - 0.9289
     - not judged, cell left out
   * - nor4b_1
     - 4
     - 8
     - 26
     - 1050
     - 0.8539
     - 2.72% (0.41 ps)
   * - ebufn_8
     - 3
     - 4
     - 31
     - 1094
     - 0.9971
     - not judged, cell left out
   * - inv_1
     - 1
     - 2
     - 22
     - 574
     - 0.9225
     - 0.87% (0.86 ps)
   * - buf_1
     - 1
     - 2
     - 7
     - 259
     - 0.9198
     - 0.55% (4.98 ps)
   * - nand2_1
     - 2
     - 4
     - 38
     - 1014
     - 0.9504
     - 3.10% (0.39 ps)

inv_1 A to Y is written, with an 11 by 12 grid (transitions by loads) for Y rising and 12 by 15 for Y falling, and ebufn_8's disable arc passes with 16 by 14 points for Z falling. Over the six cells that signoff judged with tables, its reference check gives a kit median of 13.0% of 15504 entries against the 25% of plain netlists (fa_1 furthest, at 19.7%), and its arcs check passes all 406 items, every table within 5% or 2 ps of ngspice at one grid point and one between point.

The tables of nand2_1, mux2_4 and inv_1 were judged at their unseen points (section 6.4) in the same run, 5744 benches in 226 s of worker time. For each table type the point nearest its bound over every arc, state and group without ``when`` of the cell is given below, as its error of its bound in ps (the bound is 5% of ngspice or 2 ps). No point missed, and the largest share of its bound was 0.40 (nand2_1 cell_fall).

.. list-table::
   :header-rows: 1
   :widths: 14 22 22 22 22

   * - cell
     - cell_rise
     - cell_fall
     - rise_transition
     - fall_transition
   * - nand2_1
     - 2.09 of 6.54
     - 0.80 of 2.00
     - 0.80 of 2.00
     - 0.62 of 2.00
   * - mux2_4
     - 2.87 of 8.37
     - 4.81 of 18.93
     - 4.13 of 11.70
     - 1.19 of 3.44
   * - inv_1
     - 0.61 of 2.00
     - 0.76 of 2.00
     - 0.69 of 2.00
     - 0.59 of 2.00

The cost of the run against run 5e0187b is given below. The unseen points are left out of this run's figures, because run 5e0187b had none, and a2111oi_2's arcs are counted in both, because run 5e0187b simulated them before its fit failed.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - figure
     - run 5e0187b
     - run 8e3da5a
     - budget
   * - benches of the nine cells at tt
     - 44383
     - 29161
     - 22000
   * - worker time, model parses included
     - 8169 s
     - 3701 s
     - 3500 s
   * - wall time of the characterisation, 6 workers
     - 23 min 43 s
     - 11 min 31 s
     - none

Both budgets are missed and stand on ``signoff/pending`` as ``lucap-spec:budget-tt``. The final round of probes, one per interval and grid line on both axes and in every side state, holds about twice the grid points, and the many-state cells a2111oi_2, fa_1 and xnor3_1 took 19314 of the 29161 benches.

11. Not built
=============

Release 2 as built covers the three corners of the specification and any corner of the kit's pattern, with the combinational arcs of every cell with their ``when``, ``sdf_cond`` and sense, the group without ``when`` per pin and output, the three-state enable and disable arcs of ebufn_8, the NLDM delay and transition tables from DC-started benches on the kit's grids refined by probes, ``max_transition`` and ``max_capacitance``, and the wrong-sense fault. The comparison with the kit, its histograms and the Yosys and OpenSTA checks of small designs are built (sections 7.2 to 7.4). Leakage and internal power, the receiver capacitance tables and the timed paths against a transistor-level run are not built. Each stands on ``signoff/pending`` with its own key, which is the list of record.
