===================================
Lucap simulator options convergence
===================================

1. Chosen settings
==================

Every Lucap circuit is loaded with one ``.options`` line, and every edge transient takes one time step, which is both the print step and ``tmax`` of its ``tran`` command. The step is the ramp time over 100, at most 2 ps, where the ramp runs from the edge start to the last point of the driver waveform. At the reference transition of 0.282311 ns the ramp is 0.4705 ns and the step 2 ps. The settings below passed the study of this document at that transition (section 8) and are the ones in use. The tables of sections 4 to 6 come from the first run, at 0.122474 ns with a cap of 5 ps.

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - setting
     - value
     - set in
   * - method
     - gear
     - ``OPTIONS`` in ``lucap/circuit.py``
   * - reltol
     - 1e-4
     - ``OPTIONS``
   * - abstol
     - 1e-14 A
     - ``OPTIONS``
   * - vntol
     - 1e-6 V
     - ``OPTIONS``
   * - chgtol
     - 1e-17 C
     - ``OPTIONS``
   * - trtol
     - 7
     - ``OPTIONS``
   * - gmin
     - 1e-15 S
     - ``OPTIONS``
   * - time step
     - min(2e-12 s, ramp / 100)
     - ``MAX_STEP`` and ``STEPS_PER_EDGE`` in ``lucap/benches.py``

2. Acceptance rule
==================

Each of reltol, abstol, vntol, chgtol and trtol, and the time step, is tightened by ten times on its own, and then all six are tightened together. A tightened step is min(5e-13 s, ramp / 1000). The base settings are accepted when every tightened set runs on every edge and, on every edge, moves each figure by less than its bound.

.. list-table::
   :header-rows: 1
   :widths: 50 50

   * - figure
     - bound
   * - delay-window charge (delay capacitance, ``q_half``)
     - less than 0.1% of the base value
   * - full-window charge (edge capacitance, ``q_full``)
     - less than 0.1% of the base value
   * - output delay, 50% to 50%, where the state is sensitising
     - less than 0.1 ps

A set that fails to run on any edge fails the rule, and no figure of a failed run is replaced.

3. Benches
==========

The study runs the loaded capacitance bench of the characteriser on two pins at tt_025C_1v80: nor4b_1 A in its eight side states and ebufn_8 A in its two, each with a rising and a falling edge (20 edges). The input ramp is the reference transition (0.122474 ns, the kit grid point nearest 0.1 ns) and the load is the reference load (8.31108 fF on nor4b_1 Y and 10.25 fF on ebufn_8 Z, the grid points nearest 10 fF). The sensitising states are !B&!C&D_N on nor4b_1 and !TE_B on ebufn_8.

The base run closes the full window with the characteriser's own rule, lengthening the tail where the pin current has not settled. Every edge closed at a 2 ns tail except nor4b_1 A falling in !B&!C&D_N, which took 4 ns. Each tightened set runs each edge with the base run's tail, so that both runs integrate over the same window.

A further set tightens reltol a hundred times (1e-6) and abstol, vntol and chgtol ten times, with the base trtol and step. It is run to keep on record a failure of ngspice under tight tolerances, and it is not part of the acceptance rule.

4. Results
==========

4.1 Worst movement per set
--------------------------

The table below gives, for each set, the number of edges that ran and failed, and the greatest movement from the base run over every edge. The charge column is the larger movement of the two charges.

=======  =====================================================================================  ============  ========  ========  =========================
set      changed from the base                                                                  ran / failed  charge %  delay ps  verdict
=======  =====================================================================================  ============  ========  ========  =========================
reltol   reltol=1e-5                                                                            20 / 0        0.0493    0.0106    within
abstol   abstol=1e-15                                                                           20 / 0        0.0000    0.0000    within
vntol    vntol=1e-7                                                                             20 / 0        0.0000    0.0000    within
chgtol   chgtol=1e-18                                                                           20 / 0        0.0493    0.0034    within
trtol    trtol=0.7                                                                              20 / 0        0.0493    0.0105    within
step     step=min(5e-13, ramp/1000)                                                             20 / 0        0.0590    0.0240    within
all      reltol=1e-5 abstol=1e-15 vntol=1e-7 chgtol=1e-18 trtol=0.7 step=min(5e-13, ramp/1000)  20 / 0        0.0508    0.0241    within
further  reltol=1e-6 abstol=1e-15 vntol=1e-7 chgtol=1e-18                                       8 / 12        0.0467    0.0143    failed to run, not judged
=======  =====================================================================================  ============  ========  ========  =========================

Every set of the acceptance rule ran on all 20 edges and stayed within both bounds, so the base settings pass. The greatest charge movement is 0.059% (the tightened step, ebufn_8 A falling in !TE_B, delay window) and the greatest delay movement is 0.024 ps (all tightened, ebufn_8 A rising in !TE_B). Tightening abstol or vntol left every charge, delay and output transition exactly as in the base run, as far as the seven significant digits of a ``meas`` result show, and moved only the peak and final pin currents.

4.2 Charge movement per edge
----------------------------

The table below gives the movement of the delay-window charge and of the full-window charge on each edge of pin A, in percent of the base value, as delay window / full window.

=======================  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============
edge                     reltol           abstol           vntol            chgtol           trtol            step             all              further
=======================  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============
nor4b_1 rise !B&!C&!D_N  0.0040 / 0.0123  0.0000 / 0.0000  0.0000 / 0.0000  0.0017 / 0.0095  0.0040 / 0.0122  0.0116 / 0.0160  0.0166 / 0.0155  failed
nor4b_1 fall !B&!C&!D_N  0.0031 / 0.0019  0.0000 / 0.0000  0.0000 / 0.0000  0.0036 / 0.0022  0.0031 / 0.0018  0.0114 / 0.0058  0.0067 / 0.0063  failed
nor4b_1 rise !B&!C&D_N   0.0208 / 0.0232  0.0000 / 0.0000  0.0000 / 0.0000  0.0187 / 0.0138  0.0208 / 0.0230  0.0327 / 0.0296  0.0360 / 0.0284  0.0372 / 0.0305
nor4b_1 fall !B&!C&D_N   0.0036 / 0.0060  0.0000 / 0.0000  0.0000 / 0.0000  0.0036 / 0.0086  0.0036 / 0.0061  0.0095 / 0.0016  0.0048 / 0.0011  0.0002 / 0.0043
nor4b_1 rise !B&C&!D_N   0.0031 / 0.0076  0.0000 / 0.0000  0.0000 / 0.0000  0.0006 / 0.0040  0.0031 / 0.0075  0.0103 / 0.0100  0.0154 / 0.0101  failed
nor4b_1 fall !B&C&!D_N   0.0035 / 0.0017  0.0000 / 0.0000  0.0000 / 0.0000  0.0042 / 0.0009  0.0034 / 0.0017  0.0112 / 0.0058  0.0067 / 0.0063  failed
nor4b_1 rise !B&C&D_N    0.0026 / 0.0120  0.0000 / 0.0000  0.0000 / 0.0000  0.0006 / 0.0091  0.0026 / 0.0119  0.0102 / 0.0155  0.0153 / 0.0149  0.0135 / 0.0170
nor4b_1 fall !B&C&D_N    0.0034 / 0.0012  0.0000 / 0.0000  0.0000 / 0.0000  0.0038 / 0.0020  0.0033 / 0.0012  0.0111 / 0.0056  0.0065 / 0.0061  failed
nor4b_1 rise B&!C&!D_N   0.0109 / 0.0120  0.0000 / 0.0000  0.0000 / 0.0000  0.0021 / 0.0048  0.0109 / 0.0119  0.0227 / 0.0171  0.0262 / 0.0163  failed
nor4b_1 fall B&!C&!D_N   0.0036 / 0.0027  0.0000 / 0.0000  0.0000 / 0.0000  0.0043 / 0.0006  0.0036 / 0.0026  0.0099 / 0.0076  0.0053 / 0.0079  failed
nor4b_1 rise B&!C&D_N    0.0101 / 0.0165  0.0000 / 0.0000  0.0000 / 0.0000  0.0020 / 0.0100  0.0101 / 0.0164  0.0224 / 0.0227  0.0260 / 0.0212  0.0236 / 0.0221
nor4b_1 fall B&!C&D_N    0.0034 / 0.0036  0.0000 / 0.0000  0.0000 / 0.0000  0.0040 / 0.0013  0.0035 / 0.0036  0.0097 / 0.0084  0.0051 / 0.0087  failed
nor4b_1 rise B&C&!D_N    0.0109 / 0.0097  0.0000 / 0.0000  0.0000 / 0.0000  0.0022 / 0.0025  0.0109 / 0.0096  0.0227 / 0.0146  0.0262 / 0.0141  0.0231 / 0.0147
nor4b_1 fall B&C&!D_N    0.0045 / 0.0031  0.0000 / 0.0000  0.0000 / 0.0000  0.0050 / 0.0017  0.0045 / 0.0030  0.0109 / 0.0072  0.0063 / 0.0076  failed
nor4b_1 rise B&C&D_N     0.0108 / 0.0120  0.0000 / 0.0000  0.0000 / 0.0000  0.0020 / 0.0049  0.0108 / 0.0119  0.0226 / 0.0172  0.0261 / 0.0163  0.0232 / 0.0171
nor4b_1 fall B&C&D_N     0.0043 / 0.0030  0.0000 / 0.0000  0.0000 / 0.0000  0.0048 / 0.0009  0.0043 / 0.0030  0.0106 / 0.0080  0.0060 / 0.0083  failed
ebufn_8 rise !TE_B       0.0075 / 0.0260  0.0000 / 0.0000  0.0000 / 0.0000  0.0052 / 0.0392  0.0075 / 0.0260  0.0099 / 0.0206  0.0151 / 0.0212  failed
ebufn_8 fall !TE_B       0.0487 / 0.0144  0.0000 / 0.0000  0.0000 / 0.0000  0.0487 / 0.0230  0.0487 / 0.0145  0.0590 / 0.0202  0.0508 / 0.0190  0.0467 / 0.0152
ebufn_8 rise TE_B        0.0087 / 0.0108  0.0000 / 0.0000  0.0000 / 0.0000  0.0091 / 0.0025  0.0087 / 0.0109  0.0177 / 0.0124  0.0227 / 0.0110  failed
ebufn_8 fall TE_B        0.0493 / 0.0133  0.0000 / 0.0000  0.0000 / 0.0000  0.0493 / 0.0106  0.0493 / 0.0128  0.0588 / 0.0182  0.0506 / 0.0174  0.0465 / 0.0141
=======================  ===============  ===============  ===============  ===============  ===============  ===============  ===============  ===============

4.3 Delay movement per edge
---------------------------

The table below gives the base output delay of each sensitising edge of pin A and its movement under each set, in ps.

======================  =======  ======  ======  ======  ======  ======  ======  ======  =======
edge                    base ps  reltol  abstol  vntol   chgtol  trtol   step    all     further
======================  =======  ======  ======  ======  ======  ======  ======  ======  =======
nor4b_1 rise !B&!C&D_N  88.42    0.0015  0.0000  0.0000  0.0013  0.0013  0.0166  0.0166  0.0143
nor4b_1 fall !B&!C&D_N  439.14   0.0099  0.0000  0.0000  0.0034  0.0102  0.0062  0.0062  0.0100
ebufn_8 rise !TE_B      123.87   0.0106  0.0000  0.0000  0.0014  0.0105  0.0240  0.0241  failed
ebufn_8 fall !TE_B      160.38   0.0041  0.0000  0.0000  0.0007  0.0014  0.0009  0.0009  0.0005
======================  =======  ======  ======  ======  ======  ======  ======  ======  =======

4.4 Failed runs
---------------

Every failed run of the study is listed below. All are in the further set, which failed on 12 of its 20 edges. In each, ngspice stopped with ``Timestep too small`` at the edge start (2e-11 s), with a last step of 2.55154e-24 s, and named the node given in the table. The 8 edges that ran moved by at most 0.047% in charge and 0.014 ps in delay.

=======  =======================  ======  ===========  =========================================
set      edge                     time s  last step s  node named
=======  =======================  ======  ===========  =========================================
further  nor4b_1 rise !B&!C&!D_N  2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 fall !B&!C&!D_N  2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 rise !B&C&!D_N   2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 fall !B&C&!D_N   2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 fall !B&C&D_N    2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 rise B&!C&!D_N   2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 fall B&!C&!D_N   2e-11   2.55154e-24  m.xdut.x8.msky130_fd_pr__nfet_01v8#drain
further  nor4b_1 fall B&!C&D_N    2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 fall B&C&!D_N    2e-11   2.55154e-24  vd_n#branch
further  nor4b_1 fall B&C&D_N     2e-11   2.55154e-24  vd_n#branch
further  ebufn_8 rise !TE_B       2e-11   2.55154e-24  n2
further  ebufn_8 rise TE_B        2e-11   2.55154e-24  m.xdut.x36.msky130_fd_pr__nfet_01v8#dbody
=======  =======================  ======  ===========  =========================================

5. Run time per edge
====================

The table below gives the ngspice time per bench on one worker, in seconds, without the model parse (6.1 s to 7.7 s per circuit in this run). The base time of nor4b_1 includes the 2 ns run of the edge whose tail was then lengthened (17 benches for 16 edges). The machine was shared with other jobs, so the times are indicative. The tightened step costs 8 to 12 times the base time, and no tolerance alone costs more than 1.4 times.

=======  =========  =========
set      nor4b_1 s  ebufn_8 s
=======  =========  =========
base     0.117      0.316
reltol   0.116      0.420
abstol   0.124      0.382
vntol    0.135      0.368
chgtol   0.125      0.372
trtol    0.102      0.364
step     0.966      3.083
all      0.996      3.689
further  0.085      0.294
=======  =========  =========

6. gmin and DC levels
=====================

The 48 DC operating points of nor4b_1 logic discovery (16 input vectors, each with no test current and with 0.1 uA of each sign into Y) were run at gmin 1e-16 S and at the base 1e-15 S. The greatest difference of the output level was 1.08e-10 V, and both runs gave the same truth table. Lucap writes no leakage yet, so the agreement of leakage within 10% between the two gmin values is not checked here, and only the DC output level was compared.

7. Run record
=============

The tables above come from one run of ``python -m lucap.study --out ../runs/study`` from the repository root on 2026-12-20, with ngspice-45 as reported by the engine's library. The run writes ``study.json`` and ``tables.rst`` into its output folder. Each set and cell was loaded in a worker process of its own, because libngspice loads every further circuit in one instance more slowly than the last. The study is now run as ``python -m lucap study convergence``, with the same options.

The study was run again on commit ed91671, after every circuit gained the time probe node and the base run began to judge its tails inside one paused transient (method, section 2.2). Every judged set gave the same worst movements to the four decimals of the table above, the base tails were the same, and the gmin comparison was unchanged. The further set, which is not judged, failed on 16 of its 20 edges instead of 12, with the same ``Timestep too small`` at the edge start or failed gmin and source stepping.

8. Run at the present reference transition
==========================================

The reference transition became 0.282311 ns (Lucap reference transition study, section 6), where the old cap of 5 ps gave a step of 4.71 ps. The study was run again there with ``python -m lucap.study --out build/study --jobs 2`` on commit 9c8311a, and the base set failed. Tightening reltol, trtol and the step each moved ebufn_8 A rising (state !TE_B) by more than 0.1 ps, and the set with every option tightened stopped with ``Timestep too small`` at the edge start on two edges of nor4b_1 A. The cap was lowered to 2 ps, and the study was run again on the same commit with that one change (``--jobs 3``, 280 s), where the base set passed. Both runs are summarised below.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - set
     - charge %, 5 ps cap
     - delay ps, 5 ps cap
     - charge %, 2 ps cap
     - delay ps, 2 ps cap
   * - reltol
     - 0.0746
     - 0.1165 (outside)
     - 0.0213
     - 0.0044
   * - abstol
     - 0.0001
     - 0.0000
     - 0.0000
     - 0.0000
   * - vntol
     - 0.0000
     - 0.0000
     - 0.0000
     - 0.0000
   * - chgtol
     - 0.0746
     - 0.0451
     - 0.0213
     - 0.0029
   * - trtol
     - 0.0746
     - 0.1128 (outside)
     - 0.0213
     - 0.0043
   * - step
     - 0.0848
     - 0.1402 (outside)
     - 0.0281
     - 0.0267
   * - all
     - 0.0822
     - 0.1403 (2 edges failed to run)
     - 0.0248
     - 0.0268

The further set, which is not judged, failed on 1 of its 20 edges at the 5 ps cap and on 4 at the 2 ps cap. The gmin comparison was unchanged. At the 2 ps cap a base edge took 0.108 s on nor4b_1 and 0.372 s on ebufn_8, against 0.048 s and 0.166 s at the 5 ps cap.
