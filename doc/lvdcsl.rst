LVDCSL output stage
===================

Every clocked dual-rail cell is an evaluation NMOS tree under the low-voltage differential current switch stage of the LVDCSL paper (sections 3 and 4). This page gives the stage as we build it, the sizes we chose for ``sg13_lv_nmos`` and ``sg13_lv_pmos`` at 1.2 V, the testbench that judges it, and the results at the typical and slow corners.

Stage
-----

XF is the top of the tree's false side, which conducts when the function is false, and XT the top of its true side. The tree is rooted at VSS, with one device for each literal that both sides share. Every length is 0.13 um.

.. list-table::
   :header-rows: 1
   :widths: 12 8 10 10 10 10 40

   * - Device
     - Type
     - Gate
     - Drain
     - Source
     - Width (um)
     - Role
   * - P1, P2
     - PMOS
     - ``CLK``
     - ``Y``, ``Y_N``
     - VDD
     - 0.50
     - precharge the outputs high
   * - H3, H4
     - PMOS
     - ``BIAS``
     - HY, HN
     - VDD
     - 1.00
     - headers, the keeper current during evaluation, off in standby
   * - P3, P4
     - PMOS
     - B, A
     - ``Y``, ``Y_N``
     - HY, HN
     - 1.00
     - sense pull-ups, which limit the spike
   * - T3, T4
     - NMOS
     - B, A
     - ``Y``, ``Y_N``
     - VSS
     - 0.50
     - sense pull-downs
   * - T1, T2
     - NMOS
     - ``CLK``
     - ``Y``, ``Y_N``
     - A, B
     - 0.30
     - connect the outputs to the trees when evaluation starts
   * - T7, T8
     - NMOS
     - ``Y_N``, ``Y``
     - A, B
     - XF, XT
     - 0.80
     - cross-coupled, cut the side that stays high off its tree
   * - T5, T6
     - NMOS
     - ``CLK_N``
     - A, B
     - VSS
     - 0.30
     - hold A and B low in precharge
   * - tree
     - NMOS
     - input rails
     -
     -
     - 0.40
     - evaluation tree from VSS to XT and XF

These sizes are in every dual-rail cell description (``ubdiff_xor2_1``, ``ubdiff_and2_1`` and ``ubdiff_pg8_1``). No device is wider than the 1.0 um that a strip holds, so no cell needs fingers.

In precharge ``CLK`` is low and ``CLK_N`` high. P1 and P2 hold both outputs high, and T5 and T6 hold A and B low. When ``CLK_N`` falls the inputs may fall, one rail of each pair, and when ``CLK`` rises the conducting side holds its node low while the other node rises. Take a false function. A stays low through T7 and the false tree, B charges through T2, and once B passes the NMOS threshold T3 pulls ``Y`` down. ``Y`` falling turns T8 off, which cuts B and ``Y_N`` off the open true tree. ``Y_N`` dips while it charges B and the open tree, and P4 with its header H4 restores it. In the stable state the inputs may return high without disturbing the outputs. On the way back, ``CLK`` falls first and ``CLK_N`` rises one gap later to clear A and B.

Bias
----

BIAS sets the keeper current of the headers. Lower is stronger. Until the bias cell exists, the benches take BIAS from a fixture: a 1 um diode-connected ``sg13_lv_pmos`` on its own supply, into a 1.2 kohm resistor to VSS. The fixture's supply is separate so that the cell's supply current leaves the reference out.

.. list-table::
   :header-rows: 1

   * - Corner
     - BIAS (V)
     - Reference current (uA)
   * - typ (tt, 1.2 V, 25 C)
     - 0.164
     - 136
   * - slow (ss, 1.08 V, 125 C)
     - 0.105
     - 87

The bias cell must give the same BIAS at each corner. The reference current scales with the width of its diode, so a narrower diode with the same current density serves as well. These figures come from ``python -m ubdiff.sim.study --bias``.

Testbench
---------

One run takes one legal input vector of one cell at one pair of output loads through one evaluation cycle. Each input rail that carries a false value falls in the input window and returns high in the stable state, as a cascaded level that precharges early would drive it. Every edge takes 30 ps.

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0
     - precharge, every input rail high
   * - 0.30
     - ``CLK_N`` falls
   * - 0.40
     - the false rail of each input falls
   * - 0.60
     - ``CLK`` rises
   * - 1.30
     - the inputs return high
   * - 1.50 to 1.75
     - supply current of the evaluated cell is averaged
   * - 1.75
     - outputs are sampled
   * - 1.80
     - ``CLK`` falls
   * - 1.85
     - ``CLK_N`` rises
   * - 2.40
     - end, both outputs must be precharged again

The lightest load is 1 fF, the lightest point of the characterisation tables. A load ratio r puts r times 1 fF on one rail of every output pair and 1 fF on the other, with r on the true rail (written r:1) or on the false rail (1:r). A run is correct when, for every output pair, the rail that must fall is below 0.1 VDD at the sample, the rail that must stay high never dips under 0.5 VDD after ``CLK`` rises and is back above 0.9 VDD at the sample, and both rails are above 0.9 VDD at the end.

Each run reports:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Figure
     - Measurement
   * - spike
     - lowest level of the rail that stays high between ``CLK`` rising and the sample, over VDD
   * - CLK to output
     - ``CLK`` rising at VDD/2 to the falling rail at VDD/2
   * - charge into VSS
     - charge through the cell's VSS from ``CLK`` falling to the end, which is the crowbar of T3 or T4 against P1 or P2 until ``CLK_N`` clears B or A, plus the discharge of A and B
   * - held current
     - mean supply current of the cell from 1.50 to 1.75 ns, after it has evaluated

The benches on top of these runs are ``spike`` (the lowest spike over every legal vector and every ratio from 1:5 to 5:1), ``mismatch`` (the largest ratio up to 10 in both orders at which every vector is still correct, by six halvings of its logarithm from the range 1 to 10) and ``vmin`` (the lowest supply at which every vector is correct at equal lightest loads, by bisection from 0.3 V to the corner's supply, over twice the larger of the NMOS and PMOS constant-current thresholds at 100 nA times W/L, |VDS| 50 mV, W/L 1 um / 0.13 um). ``signoff`` runs them on the extracted cells as its ``spike``, ``mismatch`` and ``vmin`` benches. ``python -m ubdiff.sim.study --report`` runs the same code on the schematic netlists.

Study netlists carry the junctions that the template draws: 0.415 um times the width on each side of a contacted shared node, 0.175 um on each side of a bare series node (a node that joins exactly two tree devices and nothing else), and 0.565 um at a chain end. One ngspice process with one thread runs each case, and a pool keeps the cores busy.
