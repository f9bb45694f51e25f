================================
Lucap reference transition study
================================

1. Rule of choice
=================

The reference transition (Lucap method, release 1, section 5.2) is one setting for every cell. It is a point of the transition index of the kit's delay tables, and the delay capacitance that Lucap writes is measured with the driver waveform at that transition. The resistor proof drives each pin from a step through a resistor and compares the pin's 50% time with that of a linear capacitor of the written value. The grid point is chosen at which the written values best predict the pin's 50% time under that drive.

At each grid point T the written values of each pin and edge are found as Lucap writes them. The greatest delay capacitance over the side states, measured at T and the reference load, is the nominal value and range maximum (C_nom), and the least is the range minimum (C_min). The pin is then driven from a step through the three resistances below, which make the 20% to 80% time of C_nom through the resistor k times T.

.. code-block:: none

   R_k = k T / (C_nom ln 4),   k = 0.5, 1, 2

Every side state is simulated at each R_k, and its effective capacitance is measured. This is the linear capacitor that reaches the pin's 50% crossing at the same time through the same resistor, C_eff = (t50 - tau/2) / (R ln 2), where t50 runs from the start of the source ramp (tau = 0.1 ps, rail to rail) to the pin's 50% crossing. Each state's C_eff is compared with the written values as the proof compares them, and each error is taken relative to the written value it is compared with. The comparisons are listed below.

.. list-table::
   :header-rows: 1
   :widths: 22 26 24 28

   * - comparison
     - measured
     - written value
     - error
   * - greatest
     - the greatest C_eff over the side states
     - C_nom
     - (C_eff - C_nom) / C_nom
   * - least
     - the least C_eff over the side states
     - C_min
     - (C_eff - C_min) / C_min
   * - range
     - the C_eff of every other state
     - C_nom above the range, C_min below it
     - the distance outside [C_min, C_nom] over that bound, zero inside

The worst proof error at T is the largest absolute error over the four pins, both edges, the three values of k and every comparison. The reference transition is the grid point with the smallest worst proof error, and the smaller grid point on an exact tie. A failed bench or a missing figure at any grid point stops the choice, because the grid point it belongs to could hide the smallest error. The kit's own capacitance values take no part.

A comparison passes the proof when the measured value lies within 5% of the written value or within 0.05 fF of it, whichever is larger. The proof allows 5% of the capacitor's time or the time that 0.05 fF adds, and the capacitor's time is taken here as R C ln 2 without the half ramp, which is the stricter reading. Whether the worst error passes is reported beside it and takes no part in the choice.

2. Benches
==========

2.1 Pins and states
-------------------

The study runs at tt_025C_1v80 with the simulator options and time step of the convergence study (Lucap simulator options convergence, section 1). The pins below are measured in every side state, sensitising or not, each with a rising and a falling edge (32 edges).

.. list-table::
   :header-rows: 1
   :widths: 20 14 30 36

   * - cell
     - pin
     - side inputs
     - states
   * - nor4b_1
     - A
     - B, C, D_N
     - 8
   * - mux2_4
     - S
     - A0, A1
     - 4
   * - ebufn_8
     - A
     - TE_B
     - 2
   * - ebufn_8
     - TE_B
     - A
     - 2

The grid points are the transition index of each cell's kit delay tables, which is the same for all three cells: 0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.650743 and 1.5 ns.

2.2 Delay capacitance
---------------------

The delay capacitance is measured with the characteriser's own loaded edge bench (Lucap method, release 1, section 5.1) at each grid point in turn, with the reference load on the output. Nothing else of the bench changes with the transition, so the full window closes by the same rule.

2.3 Step through a resistor
---------------------------

The effective capacitance is measured on a third circuit of each cell, the resistor circuit. It is a copy of the main circuit in which every input source drives its pin through a series resistor, and its title names it. The main and breakdown circuits keep their text, so that their cache keys do not change. Before each bench the driven pin's resistor is set to R with ``alter``, and every other input's to 1 mohm, so that the side inputs stay at their rails.

The driven source ramps linearly from rail to rail in 0.1 ps from 20 ps, and the transient starts from the DC operating point of the starting state, as every Lucap bench does. The time step is R times 0.02 fF, at least 20 fs and at most 5 ps, and the transient runs for R times 100 fF past the ramp. The step is held at 20 fs or more because ngspice stopped at the first time point of ebufn_8 TE_B rising through 344 ohm with steps of 6.9, 8 and 10 fs (section 6.2), and ran with every step tried from 12 fs up. The pin's 50% time t50 is measured from the start of the ramp with ``meas ... when``, beside its 20% and 80% times, and C_eff = (t50 - tau/2) / (R ln 2). A linear 2 fF capacitor measured this way through 2 kohm, 22.09 kohm (k = 0.5 at 0.1224745 ns), 88.35 kohm (k = 2) and 200 kohm gives C_eff within 0.007% of 2 fF and a 20% to 80% time within 0.004% of R C ln 4 on both edges, against the 0.1% that its test allows.

Each output is loaded as the proof loads it, with sqrt(a b) of the kit load grid points a <= 10 fF < b. ebufn_8 Z has no grid point at or below 10 fF, because its grid starts at 10.25 fF. The study takes the two lowest points for it, and the proof must settle the same case. The loads are given below.

.. list-table::
   :header-rows: 1
   :widths: 16 12 24 24 24

   * - cell
     - output
     - reference load (fF)
     - a and b (fF)
     - proof load (fF)
   * - nor4b_1
     - Y
     - 8.311
     - 8.311 and 16.78
     - 11.81
   * - mux2_4
     - X
     - 5.119
     - 5.119 and 16.38
     - 9.156
   * - ebufn_8
     - Z
     - 10.25
     - 10.25 and 11.26
     - 10.74

Every edge is swept over 11 resistances, 2 kohm times 10^(n/5) for n = 0 to 10 (2 kohm to 200 kohm), to show how C_eff moves with the drive. At each grid point, every state of each pin and edge is then simulated again at that grid point's three values of R_k, so no C_eff of the rule is interpolated.
