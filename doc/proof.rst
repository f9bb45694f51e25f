==========================
Lucap capacitance proof
==========================

1. Design
=========

The proof judges every written pin capacitance by simulations that Lucap never ran. It lives in the package ``proof/``, which imports nothing from ``lucap/``. It reads the per-cell Liberty file through the liberty-parser package, the cell's Lucap report for the reference transition and the static parts, the cell's subcircuit from the kit netlist, and the load index of the cell's delay tables from the kit Liberty of the corner. It writes its own batch decks from the template ``proof/decks/pin.sp`` and runs ``ngspice -b``, one process and one thread per deck, several decks at once, each in its own folder under ``build/proof/run/CORNER/CELL/PIN/``. A fault planted in Lucap's netlist handling, deck writing or reduction therefore cannot move the proof with it.

A batch deck parses the device models again (6 to 8 s here), so there is one deck per cell, corner and pin. Its ``.control`` block steps through the side states, the edges and the R values with ``alter`` and prints every figure. A figure missing from the log, an ``Error`` line on either output stream or a non-zero exit of ngspice stops the proof with exit 2, and no verdict is written for that run.

The proved pins are every input and every three-state output. An input is run in every side state (every assignment of the other inputs, sensitising or not). A three-state output is run in every input vector that its ``three_state`` condition turns off, with the output itself as the driven pin.

2. Resistor drive
=================

2.1 Bench
---------

The pin is driven from a voltage step through a resistor R. Beside it, three linear capacitors of the written nominal, range minimum and range maximum are each driven through their own R by an identical step. The step leaves its rail at 20 ps and reaches the other rail 1 ps later. Each output of the cell is loaded by the geometric mean of the two kit load grid points around 10 fF (the first two points where the grid starts above 10 fF), a load that no grid holds. Each point runs two transients, each from the DC operating point of its state. The delay transient ends 30 time constants of the greatest written value after the step, with a time step (also ``tmax``) of R times the lesser of the nominal and the range minimum over 50, between 0.2 and 10 ps. The charge transient runs for 40 ns after the step, or 100 time constants if that is longer, at a ``tmax`` of 100 ps. Its charges are integrated by the simulator itself, each source current feeding a current-controlled current source into a 1 fF capacitor, so that they conserve charge at any step.

The R values are set per pin and edge from the reference transition T of the Lucap report and the written nominal C, so that the 20% to 80% time of the linear capacitor, R C ln 4, is 0.5, 1 and 2 times T. T is 0.282311 ns, chosen by the Lucap reference transition study.

2.2 Comparisons
---------------

Times are taken from the middle of the step's ramp to the 50% crossing. A state's measured capacitance against a written value C is C times the pin's time over the time of C's capacitor. The comparisons of each pin, edge and R are listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - check
     - compared
     - bound
   * - nominal
     - the state with the greatest pin time against ``rise_capacitance`` or ``fall_capacitance``
     - 5%, or the time that 0.05 fF adds, whichever is larger
   * - maximum
     - the same state against the range maximum
     - as nominal
   * - minimum
     - the state with the least pin time against the range minimum
     - as nominal
   * - inside
     - every state against the range, zero inside it
     - as nominal, beyond the nearer end
   * - charge
     - the greatest charge over swing through R over the whole edge, among the states, against ``lucap_rise_edge_capacitance`` or ``lucap_fall_edge_capacitance``
     - 1%
   * - settle
     - the pin's charge at the end against the charge 5 ns earlier
     - 0.1%

The greatest and least state are the proof's own picks from its own times, the first state on a tie. A written value that sits on a state other than the one that gives the greatest time is therefore judged against the state that does.

2.3 Calibration
---------------

Every transient also measures the three reference capacitors. Each must cross 50% at R C ln 2 and take C times the swing through R, each within 0.1% of the hand value, and the nominal capacitor's AC capacitance must come back within 0.1%. A deck whose reference misses this cannot judge, and the proof stops with exit 2. On the 2 fF test case of ``tests/test_proof_ngspice.py`` the pin itself is a linear capacitor and every comparison lies within 0.1%.

3. AC admittance
================

Each input pin is also judged at its quiescent states, with the pin's R set to 1 mohm and the step source held at a level. A 1 V AC source on the pin at 10 MHz gives the small-signal capacitance Im(Y) / (2 pi f).

.. list-table::
   :header-rows: 1
   :widths: 14 50 36

   * - check
     - compared
     - bound
   * - ac_start
     - the AC capacitance with the pin at the edge's starting rail against ``static_start_fF`` of the Lucap report (the held run's charge over the first 5% of the swing, over 5% of the swing)
     - 5%, or 0.05 fF, whichever is larger
   * - ac_static
     - the AC capacitance at 37 pin levels from 0 to VDD, with the drain and source nets of the pin's transistors held at their levels at the edge's starting state, integrated by Simpson's rule and divided by VDD, against ``static_edge_fF`` of the Lucap report
     - 2%, or 0.05 fF, whichever is larger

A net is held by a 1 mohm resistor to a source set to the net's operating-point level, and let go by setting the resistor to 1e18 ohm. Lucap has no held run of a three-state output, so a three-state output has no AC comparison.

4. Verdicts and place in the flow
=================================

``make`` characterises, proves and then merges. The proof writes one verdict per cell and corner, ``build/proof/CORNER/CELL.json``, with every comparison (pin, edge, check, state, R, measured and written value, error and bound) and the seconds of each deck. It prints one summary line per cell and one line per missed comparison, for example::

    proof: miss sky130_fd_sc_hd__nor4b_1/tt_025C_1v80 D_N rise nominal state !A&B&C R 409.5 kohm: measured 1.0782 fF against 0.9947 fF, error +8.40% outside 5.03%

It exits 0 when every cell passed, 1 when a comparison missed and 2 when it could not run. The merge leaves a cell with a missed comparison at any corner out of every corner's library, and fails unless the cell stands on ``signoff/pending`` as ``NAME:liberty:CELL/CORNER/present`` for every corner of the cell list.

5. Bounds
=========

The bounds are those of the specification and the plan, and none was changed by a result. The bounds of sections 2.2, 2.3 and 3 are collected below for reference.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - figure
     - bound
   * - 50% time of the pin against a capacitor of the written value
     - 5% of the capacitor's time, or the time that 0.05 fF adds, whichever is larger
   * - charge through R over the whole edge against the written edge charge
     - 1%
   * - settling of that charge over the last 5 ns
     - 0.1%
   * - AC capacitance at the quiescent state against the held run's first 5%
     - 5%, or 0.05 fF, whichever is larger
   * - integrated AC capacitance against the static part of the edge charge
     - 2%, or 0.05 fF, whichever is larger
   * - reference capacitors against their hand values
     - 0.1%, else the deck cannot judge

6. Results of the library run
=============================

The nine cells of release 1 were characterised afresh at tt_025C_1v80 and proved in run 106b676, made by ``make JOBS=8 FRESH=--fresh`` on commit 106b676, at the reference transition of 0.282311 ns. The table below gives, per pin and edge, the worst delay comparison with its bound, check, state and R, and the worst charge and AC errors, all in percent. It was written from the verdict files of that run (``build/proof/tt_025C_1v80/``). The decks ran for 8.8 to 71.2 s each, the longest on a2111oi_2 with 16 side states per pin.

=========  ====  ====  =======  =======  =======  ===============  ======  ========  ==========  ===========  =======
cell       pin   edge  worst %  bound %  check    state            R kohm  charge %  ac_start %  ac_static %  verdict
=========  ====  ====  =======  =======  =======  ===============  ======  ========  ==========  ===========  =======
a2111oi_2  A1    rise  +2.23    5.00     nominal  !A2&B1&C1&D1     104.6   +0.34     +0.66       -0.01        pass
a2111oi_2  A1    fall  +3.00    5.00     minimum  !A2&!B1&!C1&!D1  122.2   -0.01     +0.90       -0.00        pass
a2111oi_2  A2    rise  +3.59    5.00     nominal  A1&!B1&!C1&!D1   100.2   +0.34     +0.64       -0.02        pass
a2111oi_2  A2    fall  +1.92    5.00     nominal  !A1&!B1&!C1&!D1  122     +0.34     +0.75       -0.00        pass
a2111oi_2  B1    rise  +4.33    5.00     nominal  A1&!A2&!C1&!D1   105.1   +0.29     +0.65       -0.02        pass
a2111oi_2  B1    fall  +1.58    5.00     nominal  !A1&!A2&!C1&D1   123.8   -0.01     +0.77       +0.00        pass
a2111oi_2  C1    rise  +6.75    5.00     nominal  A1&!A2&!B1&!D1   105.7   +0.24     +0.65       -0.02        miss
a2111oi_2  C1    fall  +1.92    5.00     nominal  !A1&!A2&!B1&!D1  126.2   -0.01     +0.77       +0.01        pass
a2111oi_2  D1    rise  +8.43    5.00     nominal  A1&!A2&!B1&!C1   105.5   -0.01     +0.64       -0.02        miss
a2111oi_2  D1    fall  +1.35    5.00     nominal  !A1&!A2&!B1&!C1  125.5   -0.01     +0.77       +0.00        pass
mux2_4     A0    rise  +5.01    5.00     minimum  A1&S             212.1   -0.02     +0.66       -0.02        miss
mux2_4     A0    fall  +2.25    5.00     minimum  !A1&S            250.6   +0.00     +0.90       -0.00        pass
mux2_4     A1    rise  +5.02    5.00     minimum  A0&!S            212.1   -0.01     +0.66       -0.02        miss
mux2_4     A1    fall  +2.24    5.00     minimum  !A0&!S           250.6   -0.01     +0.90       -0.00        pass
mux2_4     S     rise  +6.10    5.00     nominal  !A0&A1           100.6   +0.11     +0.64       -0.01        miss
mux2_4     S     fall  +1.91    5.00     nominal  !A0&!A1          123.1   +0.23     +0.75       -0.00        pass
fa_1       A     rise  +3.98    5.00     nominal  !B&!CIN          104     +0.06     +0.70       -0.02        pass
fa_1       A     fall  +1.68    5.00     nominal  !B&!CIN          110.5   +0.16     +0.56       -0.00        pass
fa_1       B     rise  +4.53    5.00     nominal  !A&CIN           108.5   +0.13     +0.71       -0.02        pass
fa_1       B     fall  +2.16    5.00     minimum  !A&!CIN          113.4   -0.29     +0.58       -0.00        pass
fa_1       CIN   rise  +5.01    5.00     minimum  A&B              149.9   -0.28     +0.71       -0.01        miss
fa_1       CIN   fall  +1.84    5.00     minimum  !A&B             154.4   +0.34     +0.59       -0.01        pass
xnor3_1    A     rise  +4.15    5.00     nominal  B&C              206.8   -0.02     +0.64       -0.01        pass
xnor3_1    A     fall  +1.75    5.00     nominal  !B&!C            250.3   -0.00     +0.76       -0.00        pass
xnor3_1    B     rise  +8.91    5.00     nominal  !A&!C            86.72   -0.02     +0.61       -0.01        miss
xnor3_1    B     fall  +2.04    5.00     nominal  !A&!C            100.5   +0.00     +0.68       -0.00        pass
xnor3_1    C     rise  +9.36    5.00     nominal  A&!B             134.5   -0.01     +0.66       -0.02        miss
xnor3_1    C     fall  +2.16    5.00     minimum  A&B              158.4   +0.00     +0.71       -0.00        pass
nor4b_1    A     rise  +1.53    5.00     minimum  !B&!C&D_N        209.2   +0.33     +0.64       -0.01        pass
nor4b_1    A     fall  +1.65    5.00     nominal  !B&!C&!D_N       246     +0.00     +0.75       -0.00        pass
nor4b_1    B     rise  +2.54    5.00     minimum  A&!C&D_N         211.2   +0.31     +0.65       -0.02        pass
nor4b_1    B     fall  +1.62    5.00     nominal  !A&!C&!D_N       248     +0.01     +0.76       +0.00        pass
nor4b_1    C     rise  +3.85    5.00     nominal  !A&!B&D_N        212.4   +0.24     +0.65       -0.02        pass
nor4b_1    C     fall  +1.81    5.00     nominal  !A&!B&D_N        252.7   -0.00     +0.76       +0.00        pass
nor4b_1    D_N   rise  +8.41    5.03     inside   !A&!B&C          409.5   -0.02     +0.70       -0.03        miss
nor4b_1    D_N   fall  +1.47    5.47     nominal  !A&!B&C          445.5   +0.01     +0.58       -0.01        pass
ebufn_8    A     rise  +4.28    5.00     nominal  TE_B             103.1   -0.02     +0.64       -0.02        pass
ebufn_8    A     fall  +1.71    5.00     nominal  TE_B             124     +0.00     +0.75       -0.00        pass
ebufn_8    TE_B  rise  -2.99    5.00     minimum  !A               8.788   -0.09     +0.60       -0.02        pass
ebufn_8    TE_B  fall  +3.74    5.00     minimum  !A               60.84   +0.01     +1.39       -0.01        pass
ebufn_8    Z     rise  -5.16    5.00     nominal  !A&TE_B          7.453   +0.03     none        none         miss
ebufn_8    Z     fall  -13.48   5.00     minimum  !A&TE_B          5.845   +0.66     none        none         miss
inv_1      A     rise  +2.01    5.00     nominal  1                208.4   -0.01     +0.64       -0.02        pass
inv_1      A     fall  +1.52    5.00     nominal  1                248     +0.00     +0.75       -0.00        pass
buf_1      A     rise  +8.12    5.00     nominal  1                254.2   -0.02     +0.64       -0.01        miss
buf_1      A     fall  +2.00    5.00     nominal  1                309.7   +0.01     +0.72       -0.00        pass
nand2_1    A     rise  +1.46    5.00     nominal  B                211.3   -0.01     +0.66       -0.01        pass
nand2_1    A     fall  +3.06    5.00     minimum  !B               248.7   -0.00     +0.90       -0.00        pass
nand2_1    B     rise  +4.28    5.00     nominal  A                200.4   -0.01     +0.64       -0.02        pass
nand2_1    B     fall  +1.90    5.00     nominal  !A               244     +0.33     +0.75       -0.00        pass
=========  ====  ====  =======  =======  =======  ===============  ======  ========  ==========  ===========  =======

Two cells pass, inv_1 and nand2_1, and the other seven miss on at least one pin, so they are left out of the merged library and stand on ``signoff/pending`` with their errors. Every miss but ebufn_8 Z lies on a rising edge at 2 times the reference transition, with a positive error. nor4b_1 D_N rising reads 0.980, 1.026 and 1.078 fF at 0.5, 1 and 2 times the reference transition against 0.995 fF written. D_N drives an inverter, and on a slow edge the inverter switches before the pin's 50% crossing, so its Miller charge falls inside the delay window. buf_1 A (+8.12%), xnor3_1 B and C (+8.91% and +9.36%) and the pins of a2111oi_2, mux2_4 and fa_1 that miss behave alike. fa_1 CIN and mux2_4 A0 and A1 miss by 0.01 to 0.02 points on the minimum comparison. ebufn_8 Z with its driver off reads from 4.146 to 4.685 fF over the three drives (falling, state !A&TE_B) against 4.792 fF written, because Z reaches the inner nets of the output stage through transistor channels, which hold their charge back on a fast edge. None of these pins can be written as one value per edge that holds within 5% from 0.5 to 2 times the transition. The figures of nor4b_1 and ebufn_8 equal those of run 3ac490b to the last digit shown.

ebufn_8 TE_B passes at worst -2.99% rising and +3.74% falling. Its written fall capacitance, 6.69 fF, lies a factor of about 1.41 below the charge over swing of 9.43 to 9.76 fF that signoff's capacitance comparison measures, which that comparison cannot serve. While ebufn_8 is left out, signoff does not judge TE_B, so no row stands for it.

Every AC comparison passed. The quiescent AC capacitance lies within +1.39% of the held run's first 5%, which averages the capacitance over the first 90 mV of the swing, and the integrated AC capacitance lies within 0.03% of the static part of the edge charge.

7. Planted faults
=================

Three planted faults are caught by the proof. Each is a ``[[fault]]`` entry of ``signoff/lucap.toml`` whose build characterises the CI sample only, without proof or merge, and whose command proves pin A of nor4b_1's per-cell files. A clean nor4b_1 misses on D_N, so the faults are planted on pin A and the command proves pin A alone. On a clean copy the same command passes, with A's worst comparison at +1.65%. The margin of each fault is the least error among the nominal comparisons of its pin, over both edges and the three R values, given below with the bound it leaves. The figures come from the three faults built and proved on commit 3ac490b, from the cache of the run of section 6.

.. list-table::
   :header-rows: 1
   :widths: 16 38 46

   * - fault
     - patch changes
     - least nominal error against the bound
   * - rise_fall_swap
     - the Liberty writer, rise and fall of nor4b_1 A swapped (1.9473 and 1.6560 fF)
     - rising +17.81% and falling -13.59% against 5%
   * - charge_x1000
     - the charge reduction, every charge times 1000
     - -99.86% against 5%, and the charge -99.90% against 1%
   * - nmos_length
     - the netlist reader, X9 on nor4b_1 A (the pull-down NMOS) at twice its length
     - rising -17.55% and falling -30.02% against 5%, and the charge -22.47% against 1%

signoff's faults check passed all four entries, the three above and ``range_swap``, in ``signoff run signoff/lucap.toml`` on commit 9c8311a.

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
