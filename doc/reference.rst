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
