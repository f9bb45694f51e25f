==========================
Lucap capacitance proof
==========================

1. Design
=========

The proof judges every written pin capacitance by simulations that Lucap never ran. It lives in the package ``proof/``, which imports nothing from ``lucap/``. It reads the per-cell Liberty file through the liberty-parser package, the cell's Lucap report for the reference transition and the static parts, the cell's subcircuit from the kit netlist, and the load index of the cell's delay tables from the kit Liberty that the report names, the corner's own file or, where the kit ships none, the one that gave the corner its grids. It writes its own batch decks from the template ``proof/decks/pin.sp`` and runs ``ngspice -b``, one process and one thread per deck, several decks at once, each in its own folder under ``build/proof/run/CORNER/CELL/PIN/``. A fault planted in Lucap's netlist handling, deck writing or reduction therefore cannot move the proof with it.

A batch deck parses the device models again (6 to 8 s here), so there is one deck per cell, corner and pin. Its ``.control`` block steps through the side states, the edges and the R values with ``alter`` and prints every figure. A figure missing from the log, an ``Error`` line on either output stream or a non-zero exit of ngspice stops the proof with exit 2, and no verdict is written for that deck's cell.

The proved pins are every input and every three-state output. An input is run in every side state (every assignment of the other inputs, sensitising or not). A three-state output is run in every input vector that its ``three_state`` condition turns off, with the output itself as the driven pin.

2. Resistor drive
=================

2.1 Bench
---------

The pin is driven from a voltage step through a resistor R. Beside it, three linear capacitors of the written nominal, range minimum and range maximum are each driven through their own R by an identical step. The step leaves its rail at 20 ps and reaches the other rail 1 ps later. Each output of the cell is loaded by the geometric mean of the two load grid points around 10 fF (the first two points where the grid starts above 10 fF), read from the delay tables of the kit file that the report names, a load that no grid holds. It therefore differs between corners, as the grid does. Each point runs two transients, each from the DC operating point of its state. The delay transient ends 30 time constants of the greatest written value after the step, with a time step (also ``tmax``) of R times the lesser of the nominal and the range minimum over 50, between 0.2 and 10 ps. The charge transient runs for 40 ns after the step, or 100 time constants if that is longer, at a ``tmax`` of 100 ps. Its charges are integrated by the simulator itself, each source current feeding a current-controlled current source into a 1 fF capacitor, so that they conserve charge at any step.

The R values are set per pin and edge from the reference transition T of the Lucap report and the written nominal C, so that the 20% to 80% time of the linear capacitor, R C ln 4, is 0.5, 1 and 2 times T. T is the point of the corner's kit transition grid nearest 0.282311 ns, the value chosen at tt_025C_1v80 by the Lucap reference transition study: 0.282311 ns at tt_025C_1v80 and ff_n40C_1v95 and 0.223607 ns at ss_125C_1v60, whose grid comes from sky130_fd_sc_hd__ss_100C_1v60 (Lucap method, section 5.2).

2.2 Comparisons
---------------

Times are taken from the middle of the step's ramp to the 50% crossing. A state's measured capacitance against a written value C is C times the pin's time over the time of C's capacitor. The comparisons of each pin, edge and R are listed below, and their bounds are given in section 5.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - check
     - compared
   * - nominal
     - the state with the greatest pin time against ``rise_capacitance`` or ``fall_capacitance``
   * - maximum
     - the same state against the range maximum
   * - minimum
     - the state with the least pin time against the range minimum
   * - inside
     - every state against the range, zero inside it
   * - charge
     - the greatest charge over swing through R over the whole edge, among the states, against ``lucap_rise_edge_capacitance`` or ``lucap_fall_edge_capacitance``
   * - settle
     - the pin's charge at the end against the charge 5 ns earlier

The greatest and least state are the proof's own picks from its own times, the first state on a tie. A written value that sits on a state other than the one that gives the greatest time is therefore judged against the state that does.

2.3 Calibration
---------------

Every transient also measures the three reference capacitors. Each must cross 50% at R C ln 2 and take C times the swing through R, and the nominal capacitor's AC capacitance must come back to its value, each within the calibration bound of section 5. A deck whose reference misses this cannot judge, and the proof stops with exit 2. On the 2 fF test case of ``tests/test_proof_ngspice.py`` the pin itself is a linear capacitor and every comparison lies within 0.1%.

3. AC admittance
================

Each input pin is also judged at its quiescent states, with the pin's R set to 1 mohm and the step source held at a level. A 1 V AC source on the pin at 10 MHz gives the small-signal capacitance Im(Y) / (2 pi f). The comparisons are listed below, and their bounds are given in section 5.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - check
     - compared
   * - ac_start
     - the AC capacitance with the pin at the edge's starting rail against ``static_start_fF`` of the Lucap report (the held run's charge over the first 5% of the swing, over 5% of the swing)
   * - ac_static
     - the AC capacitance at 37 pin levels from 0 to VDD, with the drain and source nets of the pin's transistors held at their levels at the edge's starting state, integrated by Simpson's rule and divided by VDD, against ``static_edge_fF`` of the Lucap report

A net is held by a 1 mohm resistor to a source set to the net's operating-point level, and let go by setting the resistor to 1e18 ohm. Lucap has no held run of a three-state output, so a three-state output has no AC comparison.

4. Verdicts and place in the flow
=================================

``make`` characterises, proves and then merges. The proof queues the decks cell after cell and writes the verdict of a cell, ``build/proof/CORNER/CELL.json``, as soon as that cell's own decks have finished, through a temporary file and a rename. Each input file is read once, and the same bytes are hashed and parsed, so a file that changes during the run cannot be judged under one hash and parsed from another. The fields of a verdict are listed below.

.. list-table::
   :header-rows: 1
   :widths: 26 18 56

   * - field
     - type
     - content
   * - ``cell``, ``corner``
     - string
     - the cell and corner judged
   * - ``liberty``, ``report``
     - string
     - paths of the per-cell Liberty file and the Lucap report that were read
   * - ``verdict``
     - string
     - ``pass``, or ``miss`` when any comparison missed
   * - ``pins``
     - list of strings
     - the pins this run proved, in the Liberty file's order (every proved pin, or the ``--pin`` selection)
   * - ``liberty_sha256``
     - string, 64 hex digits
     - SHA-256 of the Liberty file's bytes as the proof read them
   * - ``report_sha256``
     - string, 64 hex digits
     - SHA-256 of the Lucap report's bytes as the proof read them
   * - ``proof_sha256``
     - string, 64 hex digits
     - SHA-256 of the proof's own source, every ``proof/*.py`` and ``proof/decks/*`` file in order of its path (``proof/cli.py``), each as its path and its bytes
   * - ``kit_sha256``
     - string, 64 hex digits
     - SHA-256 of the kit netlist's bytes, then the model library's path as the deck's ``.lib`` line names it, then the model library's bytes
   * - ``ngspice_version``
     - string
     - the version word that ``ngspice -v`` prints (``ngspice-45``), read once per run in under 20 ms here
   * - ``reference_transition_ns``
     - number
     - reference transition of the report, in ns
   * - ``loads_fF``
     - object
     - load on each output, in fF
   * - ``misses``
     - list of objects
     - every missed comparison, with its printed line
   * - ``decks``
     - list of objects
     - pin, seconds and number of figures of each deck
   * - ``points``
     - list of objects
     - every comparison (pin, edge, check, state, R, measured and written value, error and bound)

Every part hashed into ``proof_sha256`` and ``kit_sha256`` is preceded by its length in bytes as an 8-byte big-endian integer, so that two different lists of parts never hash alike. The kit netlist and the model library are read once for every cell of the run.

The proof prints one summary line per cell and one line per missed comparison on standard output, for example::

    proof: miss sky130_fd_sc_hd__nor4b_1/tt_025C_1v80 D_N rise nominal state !A&B&C R 409.5 kohm: measured 1.0782 fF against 0.9947 fF, error +8.40% outside 5.03%

On standard error it prints one line per finished cell, with the decks finished out of all decks of the run and the seconds since the start::

    proof: sky130_fd_sc_hd__inv_1/tt_025C_1v80 done, 1 of 8 decks, 11.4 s

A verdict left by an earlier run is kept, and its cell is not proved again, when it judged the same cell and corner, its four hashes and its ngspice version equal those of this run's files, proof source and ngspice, and its pins include every pin asked for. Its summary line then says that the verdict of an earlier run is kept, and its miss lines are printed again. Any other verdict of a cell on the command line is removed before the first deck starts, so a run that stops early never leaves an old verdict standing for a cell it did not finish. A verdict that lacks any of these fields is never kept. The kit Liberty of the corner, which sets the output loads, and the files that the model library includes are not hashed, so a change in them alone is not seen by this rule, and ``--again`` proves every cell whatever its verdict.

Ctrl-C ends every running ngspice at once, and no queued deck starts after it. The verdicts already written stay, and one line on standard error names them. Every ngspice runs in its own process group with the Linux parent-death signal set to SIGKILL, so it also dies when the proof is killed outright. The exit codes are listed below.

.. list-table::
   :header-rows: 1
   :widths: 12 88

   * - exit
     - meaning
   * - 0
     - every cell passed, kept verdicts included
   * - 1
     - a comparison missed
   * - 2
     - the proof could not run (a bad input, or a deck that failed, which ends the other decks as Ctrl-C does)
   * - 130
     - interrupted by Ctrl-C

The merge admits a cell at a corner only when its verdict is ``pass`` with no misses, both hashes equal the SHA-256 of ``OUT/cells/CORNER/CELL.lib`` and ``OUT/reports/CORNER/CELL.json`` at the time of the merge, and ``pins`` holds every input pin and every three-state output of the Liberty file. Otherwise the cell is refused, naming the verdict and the file whose hash differs, or the pins left unproved. The merge leaves a cell with a missed comparison at any corner out of every corner's library, and fails unless the cell stands on ``signoff/pending`` as ``NAME:liberty:CELL/CORNER/present`` for every corner of the cell list.

5. Bounds
=========

The bounds are those of the specification and the plan, and none was changed by a result. Each check of sections 2 and 3 is held to the bound below, and a comparison outside it is a miss.

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - check
     - figure
     - bound
   * - nominal, maximum, minimum
     - 50% time of the pin against a capacitor of the written value
     - 5% of the capacitor's time, or the time that 0.05 fF adds, whichever is larger
   * - inside
     - 50% time of the pin against the capacitors of the range ends
     - as nominal, beyond the nearer end
   * - charge
     - charge through R over the whole edge against the written edge charge
     - 1%
   * - settle
     - the pin's charge at the end against the charge 5 ns earlier
     - 0.1%
   * - ac_start
     - AC capacitance at the quiescent state against the held run's first 5%
     - 5%, or 0.05 fF, whichever is larger
   * - ac_static
     - integrated AC capacitance against the static part of the edge charge
     - 2%, or 0.05 fF, whichever is larger
   * - calibration
     - reference capacitors against their hand values (50% time, charge and AC capacitance)
     - 0.1%, else the deck cannot judge

6. Results of the library run
=============================

The proof verdicts of the library run are given in the Lucap results document (``doc/results.rst``), which ``python -m lucap results`` generates from the run's reports and verdicts and which names the run. Its section 2 gives the verdict of each cell with its delay comparison of largest error, section 3 the comparison of largest error of each check over every cell, and section 4 the delay comparison of largest error of every pin and edge set against the fit's predicted error. The outcome of each cell is summarised in the Lucap method, section 10.

ebufn_8 TE_B passes at worst +1.69% rising and +0.57% falling in run c3db214. Its written fall capacitance, 6.90 fF, lies below the charge over swing of 9.43 to 9.76 fF that signoff's capacitance comparison measures (design review DR16). ebufn_8 is left out for Z, so signoff judges no TE_B item, and the pin has no 'tool:' row.

7. Planted faults
=================

Three planted faults are caught by the proof. Each is a ``[[fault]]`` entry of ``signoff/lucap.toml`` whose build characterises nor4b_1 alone, without proof or merge, and whose command proves pin A of nor4b_1's per-cell file. The command proves pin A alone, one deck of the cell's four. On a clean copy the same command passes, with A's worst comparison at -1.11%. The margin of each fault is the least error among the comparisons of its pin, over both edges and the three R values, given below with the bound it leaves. The figures come from the three faults built and proved on copies of commit 6835ef8, from the cache of run 6835ef8.

.. list-table::
   :header-rows: 1
   :widths: 16 38 46

   * - fault
     - patch changes
     - least error against the bound
   * - rise_fall_swap
     - the Liberty writer, rise and fall of nor4b_1 A swapped (1.9570 and 1.6800 fF, 14.2% apart)
     - nominal, rising +16.11% and falling -14.02% against 5%
   * - charge_x1000
     - the charge reduction, the charge of every full window times 1000
     - charge, -99.90% on both edges against 1%; the nominal moves by at most 0.12%, because the written value comes from the 50% time
   * - nmos_length
     - the netlist reader, X9 on nor4b_1 A (the pull-down NMOS) at twice its length
     - nominal, rising -19.27% and falling -30.66% against 5%, and the charge -22.47% against 1%

signoff's faults check passed all four entries, the three above and ``range_swap``, in the timed CI run of commit 7cc6ec1 (``.ci/run`` on two cores, 174 s for the faults).

8. Not proved
=============

The items below are not proved, and each stands on ``signoff/pending`` where it is a part of the specification.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - item
     - reason
   * - AC admittance of a three-state output
     - Lucap has no held run of an output pin, so there is no static part to compare with (``lucap-spec:proof-ac-three-state``)
   * - corners other than tt_025C_1v80
     - no other corner is written yet; the proof takes its load grid from the kit Liberty of the corner's own name, so a corner that the kit does not ship needs that rule first
