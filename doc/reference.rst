================================
Lucap reference transition study
================================

The reference transition is 0.282311 ns, the kit grid point at which the written delay capacitance best predicts the pin's 50% time under the resistor proof (section 6). Even there the proof's comparison of mux2_4 S rising at k = 2 lies outside its 5% (6.08%, one of 96 comparisons), so no grid point lets every pin of this study pass the proof as it is planned.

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

The driven source ramps linearly from rail to rail in 0.1 ps from 20 ps, and the transient starts from the DC operating point of the starting state, as every Lucap bench does. The time step is R times 0.02 fF, at least 20 fs and at most the characterisation's cap on the time step (5 ps in the runs of sections 7.1 and 7.2, 2 ps in that of section 7.3), and the transient runs for R times 100 fF past the ramp. The step is held at 20 fs or more because ngspice stopped at the first time point of ebufn_8 TE_B rising through 344 ohm with steps of 6.9, 8 and 10 fs (section 7.2), and ran with every step tried from 12 fs up. The pin's 50% time t50 is measured from the start of the ramp with ``meas ... when``, beside its 20% and 80% times, and C_eff = (t50 - tau/2) / (R ln 2). A linear 2 fF capacitor measured this way through 2 kohm, 22.09 kohm (k = 0.5 at 0.1224745 ns), 88.35 kohm (k = 2) and 200 kohm gives C_eff within 0.007% of 2 fF and a 20% to 80% time within 0.004% of R C ln 4 on both edges, against the 0.1% that its test allows.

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

3. Delay capacitance
====================

The delay capacitance of every edge at each grid point is given below, in fF, with the grid points in ns. It grows with the transition on every edge, because more of the Miller charge arrives before the pin's 50% crossing on a slow edge. The largest change is on mux2_4 S rising in state A0&!A1, from 3.304 fF at 0.01 ns to 4.181 fF at 1.5 ns (27%).

=========================  =======  =========  =========  ========  ========  ========  =======
edge                       0.01     0.0230506  0.0531329  0.122474  0.282311  0.650743  1.5
=========================  =======  =========  =========  ========  ========  ========  =======
nor4b_1 A rise !B&!C&!D_N  1.8077   1.8725     1.9104     1.9331    1.9472    1.9554    1.9601
nor4b_1 A rise !B&!C&D_N   1.7811   1.8452     1.8845     1.9082    1.9294    1.9649    2.0195
nor4b_1 A rise !B&C&!D_N   1.8014   1.8578     1.8987     1.9277    1.9446    1.9540    1.9595
nor4b_1 A rise !B&C&D_N    1.7999   1.8558     1.8970     1.9267    1.9441    1.9538    1.9594
nor4b_1 A rise B&!C&!D_N   1.6816   1.7890     1.8666     1.9117    1.9366    1.9505    1.9582
nor4b_1 A rise B&!C&D_N    1.6805   1.7871     1.8649     1.9107    1.9362    1.9503    1.9581
nor4b_1 A rise B&C&!D_N    1.6827   1.7902     1.8674     1.9120    1.9368    1.9506    1.9582
nor4b_1 A rise B&C&D_N     1.6816   1.7891     1.8666     1.9117    1.9366    1.9505    1.9582
nor4b_1 A fall !B&!C&!D_N  1.6154   1.6328     1.6450     1.6520    1.6558    1.6587    1.6616
nor4b_1 A fall !B&!C&D_N   1.5911   1.6022     1.6110     1.6188    1.6277    1.6421    1.6656
nor4b_1 A fall !B&C&!D_N   1.6178   1.6333     1.6421     1.6464    1.6488    1.6517    1.6564
nor4b_1 A fall !B&C&D_N    1.6149   1.6304     1.6401     1.6451    1.6479    1.6510    1.6559
nor4b_1 A fall B&!C&!D_N   1.5984   1.6105     1.6172     1.6205    1.6232    1.6281    1.6403
nor4b_1 A fall B&!C&D_N    1.5958   1.6080     1.6157     1.6198    1.6229    1.6279    1.6400
nor4b_1 A fall B&C&!D_N    1.6002   1.6118     1.6178     1.6208    1.6233    1.6281    1.6403
nor4b_1 A fall B&C&D_N     1.5984   1.6105     1.6172     1.6205    1.6232    1.6281    1.6403
mux2_4 S rise !A0&!A1      3.4416   3.5838     3.7133     3.8355    3.9593    4.0665    4.1953
mux2_4 S rise !A0&A1       3.4308   3.5814     3.7299     3.8899    4.0498    4.1711    4.3317
mux2_4 S rise A0&!A1       3.3036   3.4808     3.6519     3.8022    3.9383    4.0503    4.1812
mux2_4 S rise A0&A1        3.3611   3.5453     3.7155     3.8507    3.9547    4.0538    4.1853
mux2_4 S fall !A0&!A1      3.1225   3.2026     3.2552     3.2864    3.3055    3.3205    3.3296
mux2_4 S fall !A0&A1       3.1379   3.1936     3.2297     3.2515    3.2694    3.2926    3.3222
mux2_4 S fall A0&!A1       3.1020   3.1756     3.2208     3.2457    3.2609    3.2761    3.2947
mux2_4 S fall A0&A1        3.1391   3.1943     3.2292     3.2488    3.2622    3.2765    3.2945
ebufn_8 A rise !TE_B       3.6691   3.7188     3.7729     3.8414    3.9370    4.0318    4.1559
ebufn_8 A rise TE_B        3.6469   3.6959     3.7587     3.8421    3.9517    4.0531    4.2008
ebufn_8 A fall !TE_B       3.1940   3.2263     3.2524     3.2702    3.2823    3.2944    3.3044
ebufn_8 A fall TE_B        3.1857   3.2199     3.2488     3.2689    3.2824    3.2956    3.3060
ebufn_8 TE_B rise !A       9.5767   10.3621    10.9347    11.2856   11.5097   11.6559   11.7627
ebufn_8 TE_B rise A        10.4798  10.9723    11.2538    11.4431   11.5875   11.6910   11.7765
ebufn_8 TE_B fall !A       6.4593   6.5156     6.5517     6.5750    6.5979    6.6427    6.7461
ebufn_8 TE_B fall A        6.5335   6.6043     6.6497     6.6751    6.6904    6.7097    6.7302
=========================  =======  =========  =========  ========  ========  ========  =======

4. Effective capacitance against R
==================================

The C_eff of every edge through each of the 11 resistances of the sweep is given below, in fF, with R in kohm. It grows with R as the delay capacitance grows with T, over 2 to 200 kohm from 1.587 to 1.959 fF on nor4b_1 A rising in state B&C&D_N and from 10.282 to 11.825 fF on ebufn_8 TE_B rising in state !A.

=========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
edge                       2        3.17     5.02     7.96     12.6     20       31.7     50.2     79.6     126      200
=========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======
nor4b_1 A rise !B&!C&!D_N  1.7439   1.7977   1.8462   1.8838   1.9093   1.9257   1.9374   1.9470   1.9552   1.9618   1.9667
nor4b_1 A rise !B&!C&D_N   1.7077   1.7603   1.8081   1.8456   1.8727   1.8925   1.9072   1.9184   1.9282   1.9399   1.9563
nor4b_1 A rise !B&C&!D_N   1.7457   1.7967   1.8381   1.8669   1.8879   1.9064   1.9239   1.9392   1.9511   1.9594   1.9649
nor4b_1 A rise !B&C&D_N    1.7451   1.7958   1.8369   1.8654   1.8861   1.9045   1.9222   1.9381   1.9504   1.9589   1.9647
nor4b_1 A rise B&!C&!D_N   1.5865   1.6337   1.6929   1.7598   1.8216   1.8687   1.9012   1.9236   1.9395   1.9509   1.9592
nor4b_1 A rise B&!C&D_N    1.5877   1.6340   1.6923   1.7584   1.8198   1.8668   1.8996   1.9224   1.9388   1.9505   1.9590
nor4b_1 A rise B&C&!D_N    1.5871   1.6344   1.6939   1.7609   1.8228   1.8697   1.9019   1.9240   1.9398   1.9511   1.9593
nor4b_1 A rise B&C&D_N     1.5866   1.6337   1.6929   1.7598   1.8216   1.8687   1.9012   1.9236   1.9395   1.9509   1.9592
nor4b_1 A fall !B&!C&!D_N  1.6210   1.6329   1.6425   1.6512   1.6591   1.6661   1.6718   1.6759   1.6788   1.6808   1.6824
nor4b_1 A fall !B&!C&D_N   1.6020   1.6111   1.6174   1.6221   1.6259   1.6295   1.6333   1.6377   1.6430   1.6497   1.6588
nor4b_1 A fall !B&C&!D_N   1.6225   1.6347   1.6444   1.6525   1.6589   1.6637   1.6670   1.6691   1.6707   1.6720   1.6736
nor4b_1 A fall !B&C&D_N    1.6212   1.6330   1.6422   1.6499   1.6561   1.6611   1.6649   1.6677   1.6696   1.6712   1.6729
nor4b_1 A fall B&!C&!D_N   1.6046   1.6143   1.6214   1.6270   1.6314   1.6348   1.6373   1.6390   1.6406   1.6423   1.6450
nor4b_1 A fall B&!C&D_N    1.6037   1.6130   1.6197   1.6249   1.6292   1.6328   1.6358   1.6381   1.6401   1.6421   1.6448
nor4b_1 A fall B&C&!D_N    1.6055   1.6155   1.6228   1.6285   1.6328   1.6358   1.6378   1.6392   1.6406   1.6425   1.6450
nor4b_1 A fall B&C&D_N     1.6047   1.6144   1.6214   1.6270   1.6314   1.6348   1.6372   1.6390   1.6406   1.6424   1.6450
mux2_4 S rise !A0&!A1      3.4309   3.5181   3.6010   3.6816   3.7659   3.8563   3.9552   4.0446   4.1177   4.2008   4.3081
mux2_4 S rise !A0&A1       3.4198   3.5126   3.6044   3.6997   3.8093   3.9395   4.0824   4.1745   4.2429   4.3626   4.4974
mux2_4 S rise A0&!A1       3.2649   3.3563   3.4640   3.5793   3.6949   3.8094   3.9253   4.0198   4.0941   4.1812   4.2908
mux2_4 S rise A0&A1        3.3295   3.4286   3.5406   3.6554   3.7638   3.8611   3.9450   4.0098   4.0723   4.1623   4.2795
mux2_4 S fall !A0&!A1      3.1332   3.1929   3.2399   3.2762   3.3040   3.3249   3.3407   3.3530   3.3627   3.3712   3.3778
mux2_4 S fall !A0&A1       3.1663   3.2028   3.2315   3.2544   3.2722   3.2866   3.2990   3.3109   3.3236   3.3393   3.3586
mux2_4 S fall A0&!A1       3.1101   3.1662   3.2088   3.2401   3.2627   3.2791   3.2914   3.3012   3.3097   3.3187   3.3290
mux2_4 S fall A0&A1        3.1668   3.2028   3.2312   3.2535   3.2705   3.2834   3.2938   3.3025   3.3104   3.3191   3.3290
ebufn_8 A rise !TE_B       3.7031   3.7215   3.7428   3.7694   3.8028   3.8455   3.8972   3.9757   4.0545   4.1208   4.2144
ebufn_8 A rise TE_B        3.6800   3.6961   3.7168   3.7462   3.7872   3.8417   3.9062   4.0004   4.0801   4.1557   4.2812
ebufn_8 A fall !TE_B       3.2330   3.2495   3.2647   3.2798   3.2940   3.3065   3.3167   3.3251   3.3323   3.3392   3.3462
ebufn_8 A fall TE_B        3.2232   3.2403   3.2567   3.2733   3.2895   3.3040   3.3158   3.3253   3.3331   3.3409   3.3485
ebufn_8 TE_B rise !A       10.2820  10.6560  10.9276  11.1284  11.2826  11.4109  11.5176  11.5982  11.6667  11.7388  11.8250
ebufn_8 TE_B rise A        11.0155  11.1488  11.2528  11.3447  11.4292  11.5118  11.5851  11.6426  11.6945  11.7545  11.8327
ebufn_8 TE_B fall !A       6.6915   6.7150   6.7346   6.7519   6.7677   6.7839   6.8036   6.8323   6.8805   6.9792   7.1630
ebufn_8 TE_B fall A        6.7890   6.8209   6.8463   6.8660   6.8806   6.8917   6.9014   6.9112   6.9223   6.9357   6.9538
=========================  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======  =======

5. Proof error
==============

5.1 Worst error per grid point
------------------------------

The worst proof error at each grid point is given below, with the pin, edge, state, k and comparison where it occurs, the measured and written values in fF, and the number of comparisons that lie outside the proof's tolerance. No grid point keeps every comparison inside it.

=========  =======  =================  ======  ===  ==========  =======  =======  =======
T (ns)     worst %  pin and edge       state   k    comparison  C_eff    written  outside
=========  =======  =================  ======  ===  ==========  =======  =======  =======
0.01       9.52     ebufn_8 TE_B rise  !A      0.5  least       8.6653   9.5767   6 of 96
0.0230506  10.38    ebufn_8 TE_B rise  !A      0.5  least       9.2870   10.3621  6 of 96
0.0531329  7.39     ebufn_8 TE_B rise  !A      0.5  least       10.1264  10.9347  2 of 96
0.122474   6.95     mux2_4 S rise      !A0&A1  2    greatest    4.1601   3.8899   2 of 96
0.282311   6.08     mux2_4 S rise      !A0&A1  2    greatest    4.2959   4.0498   1 of 96
0.650743   8.62     mux2_4 S rise      !A0&A1  2    greatest    4.5305   4.1711   4 of 96
1.5        18.82    ebufn_8 A rise     TE_B    2    greatest    4.9916   4.2008   7 of 96
=========  =======  =================  ======  ===  ==========  =======  =======  =======

From 0.01 to 0.0531329 ns the worst error is ebufn_8 TE_B rising at k = 0.5, where C_eff of state !A lies 7.4% to 10.4% below the range minimum. From 0.122474 to 0.650743 ns it is mux2_4 S rising at k = 2, where C_eff of state !A0&A1 lies 6.1% to 8.6% above the nominal value, and at 1.5 ns it is ebufn_8 A rising at k = 2 (18.8%). On mux2_4 S rising, C_eff at k = 2 lies 5.4% to 10.1% above C_eff at k = 0.5 in each state at every grid point, so one written value can lie within 5% of both only where it falls near their middle.

5.2 Worst error per pin and edge
--------------------------------

The signed worst error of each pin and edge at each grid point is given below, in %, with the grid points in ns. A negative error is a C_eff below the written value it is compared with.

=================  =====  =========  =========  ========  ========  ========  ======
pin and edge       0.01   0.0230506  0.0531329  0.122474  0.282311  0.650743  1.5
=================  =====  =========  =========  ========  ========  ========  ======
nor4b_1 A rise     -5.60  -6.24      -3.99      -1.61     +1.51     +3.29     +4.27
nor4b_1 A fall     +2.25  +2.02      +1.84      +1.70     +1.65     +2.21     +3.64
mux2_4 S rise      -4.10  -5.42      +5.83      +6.95     +6.08     +8.62     +10.77
mux2_4 S fall      +3.21  +2.83      +2.33      +2.07     +1.98     +1.92     +2.53
ebufn_8 A rise     +1.69  +1.61      +2.26      +3.64     +4.24     +7.12     +18.82
ebufn_8 A fall     +2.11  +1.95      +1.84      +1.76     +1.77     +1.76     +1.72
ebufn_8 TE_B rise  -9.52  -10.38     -7.39      -4.45     -3.00     -2.09     -1.52
ebufn_8 TE_B fall  +4.02  +3.67      +3.43      +3.35     +3.81     +4.54     +8.08
=================  =====  =========  =========  ========  ========  ========  ======

6. Choice
=========

The worst proof error is smallest at 0.282311 ns (6.08%), against 6.95% at 0.122474 ns, the grid point nearest 0.1 ns that Lucap used before. There is no tie. The reference transition is therefore 0.282311 ns, set by ``REFERENCE_TRANSITION`` in ``lucap/capacitance.py``. At that grid point the comparison of mux2_4 S rising at k = 2 is the only one outside the proof's tolerance, and the next worst error is 4.24% (ebufn_8 A rising, k = 2).

The written values at 0.282311 ns and the three resistances of each pin and edge are given below, in fF and kohm.

=================  =======  =======  =====  ======  ======
pin and edge       C_min    C_nom    R_0.5  R_1     R_2
=================  =======  =======  =====  ======  ======
nor4b_1 A rise     1.9294   1.9472   52.29  104.58  209.17
nor4b_1 A fall     1.6229   1.6558   61.49  122.99  245.97
mux2_4 S rise      3.9383   4.0498   25.14  50.29   100.57
mux2_4 S fall      3.2609   3.3055   30.80  61.61   123.22
ebufn_8 A rise     3.9370   3.9517   25.77  51.53   103.07
ebufn_8 A fall     3.2823   3.2824   31.02  62.04   124.08
ebufn_8 TE_B rise  11.5097  11.5875  8.79   17.57   35.15
ebufn_8 TE_B fall  6.5979   6.6904   15.22  30.44   60.88
=================  =======  =======  =====  ======  ======

The C_eff of every edge at those resistances is given below, in fF, beside its delay capacitance at 0.282311 ns.

=========================  =========  =======  =======  =======
edge                       delay cap  k = 0.5  k = 1    k = 2
=========================  =========  =======  =======  =======
nor4b_1 A rise !B&!C&!D_N  1.9472     1.9477   1.9593   1.9671
nor4b_1 A rise !B&!C&D_N   1.9294     1.9192   1.9347   1.9585
nor4b_1 A rise !B&C&!D_N   1.9446     1.9404   1.9564   1.9654
nor4b_1 A rise !B&C&D_N    1.9441     1.9393   1.9559   1.9651
nor4b_1 A rise B&!C&!D_N   1.9366     1.9252   1.9467   1.9599
nor4b_1 A rise B&!C&D_N    1.9362     1.9241   1.9462   1.9596
nor4b_1 A rise B&C&!D_N    1.9368     1.9256   1.9469   1.9600
nor4b_1 A rise B&C&D_N     1.9366     1.9252   1.9467   1.9599
nor4b_1 A fall !B&!C&!D_N  1.6558     1.6773   1.6807   1.6831
nor4b_1 A fall !B&!C&D_N   1.6277     1.6399   1.6493   1.6640
nor4b_1 A fall !B&C&!D_N   1.6488     1.6698   1.6720   1.6745
nor4b_1 A fall !B&C&D_N    1.6479     1.6686   1.6711   1.6738
nor4b_1 A fall B&!C&!D_N   1.6232     1.6396   1.6422   1.6466
nor4b_1 A fall B&!C&D_N    1.6229     1.6390   1.6420   1.6465
nor4b_1 A fall B&C&!D_N    1.6233     1.6399   1.6423   1.6466
nor4b_1 A fall B&C&D_N     1.6232     1.6396   1.6423   1.6466
mux2_4 S rise !A0&!A1      3.9593     3.9012   4.0448   4.1570
mux2_4 S rise !A0&A1       4.0498     4.0099   4.1746   4.2959
mux2_4 S rise A0&!A1       3.9383     3.8636   4.0200   4.1351
mux2_4 S rise A0&A1        3.9547     3.9017   4.0099   4.1136
mux2_4 S fall !A0&!A1      3.3055     3.3399   3.3575   3.3708
mux2_4 S fall !A0&A1       3.2694     3.2983   3.3163   3.3384
mux2_4 S fall A0&!A1       3.2609     3.2907   3.3050   3.3183
mux2_4 S fall A0&A1        3.2622     3.2932   3.3060   3.3186
ebufn_8 A rise !TE_B       3.9370     3.8731   3.9805   4.0909
ebufn_8 A rise TE_B        3.9517     3.8766   4.0056   4.1194
ebufn_8 A fall !TE_B       3.2823     3.3163   3.3285   3.3389
ebufn_8 A fall TE_B        3.2824     3.3153   3.3290   3.3406
ebufn_8 TE_B rise !A       11.5097    11.1647  11.3764  11.5377
ebufn_8 TE_B rise A        11.5875    11.3634  11.4888  11.5993
ebufn_8 TE_B fall !A       6.5979     6.7741   6.8016   6.8491
ebufn_8 TE_B fall A        6.6904     6.8854   6.9006   6.9156
=========================  =========  =======  =======  =======

7. Run record
=============

7.1 Run
-------

The tables above come from one run of ``python -m lucap.reference --out build/reference --jobs 3 --run 4b8fb97`` from the repository root on commit 4b8fb97 on 2026-12-20, with ngspice-45 as reported by the engine's library and three workers. The run simulated all 1248 benches afresh (224 delay benches, 352 sweep benches and 672 benches at the R_k) and none failed. Its wall time was 470 s, of which the 224 delay benches took 73 s. The workers spent 108 s on 11 model parses and 1237 s on benches. The machine was shared with other jobs, so the times are indicative. The run writes ``reference.json`` and ``tables.rst`` into its output folder.

7.2 First run
-------------

The study was first run on commit 77d4b68, with the same command and three workers, in 540 s. Two of its 1248 benches failed, and by the rule of section 1 the run made no choice, because 0.01 ns had no worst error. Both are ebufn_8 TE_B rising through R_0.5 at 0.01 ns (344.159 ohm), whose time step was then R times 0.02 fF (6.88 fs). They are listed below.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - state
     - error
   * - !A
     - ``Timestep too small; time = 6.88319e-26, timestep = 8.60399e-27: trouble with node "te_b"``
   * - A
     - ``Timestep too small; time = 6.88319e-26, timestep = 8.60399e-27: trouble with node "n1"``

The failed deck of state !A, run again alone in one ngspice instance, stopped again at the first time point with its own step of 6.883 fs and with 8 and 10 fs. It ran with 6.88 fs and with every step tried from 12 fs to 200 fs, and its t50 agreed within 0.002% between 12 and 20 fs. The 20 fs floor of section 2.3 was added on commit 4b8fb97, and the run of section 7.1 followed. Every figure of the first run that both runs share agrees to the four decimals of the tables, except the worst error of ebufn_8 TE_B rising at 0.0230506 ns, 10.37% in the first run, where the floor changed the step of its R_0.5 bench.

7.3 Run at the 2 ps cap
-----------------------

The convergence study failed the characterisation's 5 ps cap on the time step at 0.282311 ns, and the cap became 2 ps (Lucap simulator options convergence, section 8). The study was therefore run again on commit 3c44264 with ``python -m lucap.reference --out build/reference2 --jobs 3 --run 3c44264``. All 1248 benches ran afresh and none failed, in 590 s of wall time. The worst proof error of each grid point is given below. The choice is again 0.282311 ns, where mux2_4 S rising at k = 2 is still the only comparison outside the proof's tolerance. The tables of sections 3 to 6 are those of the run of section 7.1.

=========  =======  =================  ======  ===  ==========
T ns       worst %  pin edge           state   k    comparison
=========  =======  =================  ======  ===  ==========
0.01       9.52     ebufn_8 TE_B rise  !A      0.5  least
0.0230506  10.38    ebufn_8 TE_B rise  !A      0.5  least
0.0531329  7.39     ebufn_8 TE_B rise  !A      0.5  least
0.122474   6.95     mux2_4 S rise      !A0&A1  2    greatest
0.282311   6.11     mux2_4 S rise      !A0&A1  2    greatest
0.650743   8.64     mux2_4 S rise      !A0&A1  2    greatest
1.5        18.82    ebufn_8 A rise     TE_B    2    greatest
=========  =======  =================  ======  ===  ==========


7.4 Study code
--------------

The study's own code (``lucap/reference.py``, with its copy of the proof's comparisons) was removed when the written capacitance became a fit under a resistive drive (Lucap method, section 5.7), because the study is not run again and its judge had drifted from the proof's (a 0.1 ps source ramp against the proof's 1 ps). The fit keeps its own step bench. The runs of sections 7.1 to 7.3 were made with the code as it stands at commit 3c44264, from which they can be repeated.
