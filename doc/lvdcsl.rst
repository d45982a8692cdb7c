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

The mismatch and lowest-supply searches run the hardest cases first at every step after the first. The mismatch search ranks the vectors by their delay at equal loads, slowest first, and then by their lowest high rail, because the heavy rail that is not low by the sample is what ends it. The lowest supply ranks them by their delay at the corner's own supply. A step runs its cases in batches of the pool's size and stops after the first batch with a wrong case, so a step that passes, and with it the reported limit, has run every case. The report says where a step stopped.

ngspice integrates each run with a largest step of 5 ps. On the extracted cells of commit fb255c1 the ``spike`` bench gave 0.5152 and 0.5652 VDD at typ and slow with this step and 0.5156 and 0.5655 VDD at 2 ps, with the same 203 wrong cases of the carry gate at slow, and took 3.0 against 4.4 minutes on six workers (``signoff sim signoff/ubdiff.toml spike``). The cross-checks below run at finer steps still.

Study netlists carry the junctions that the template draws: 0.415 um times the width on each side of a contacted shared node, 0.175 um on each side of a bare series node (a node that joins exactly two tree devices and nothing else), and 0.565 um at a chain end. One ngspice process with one thread runs each case, and a pool keeps the cores busy.

Sizing
------

The plan started from T1, T2, T7 and T8 at 1.0 um, T3 and T4 at 0.8 um, P3 and P4 at 0.7 um and tree devices at 0.8 um. In our testbench those sizes fail at ss. With the bench's bias fixture, 422 of the carry gate's 567 cases evaluate the wrong way and the XOR2's high rail dips to 0.519 VDD. With BIAS at 0.45 V, nearer the plan's few hundred millivolts, 488 of the carry gate's cases and 16 of the XOR2's 28 fail (levers run, last two rows). The review's decks let the inputs fall while ``CLK_N`` was still high. In our testbench they fall in the input window, when A, B and the open side float, and the falling gates couple the open side's nodes below VSS. The coupling run puts XT of the carry gate's generate tree at -0.191 V at ss 10 ps before ``CLK`` rises with the starting sizes, and at -0.167 V with the chosen ones. When ``CLK`` rises, the rail that stays high has to lift all of that through T2 (or T1), and with wide T1 and T2 it falls with it.

The chosen sizing came out of a coarse grid of 96 sizings and a fine grid of 72 around its best points, run on the vectors whose open side holds the most floating tree nodes (``--quick``), and of three candidates run over every vector. Those grids are kept in the study's code, but their runs were made before the benches' last changes and their outputs were not kept, so no figure on this page comes from them. The levers run then starts from the chosen sizing and moves one lever at a time, over every legal vector of the three cells at every load case from 1:5 to 5:1, at ss.

.. list-table::
   :header-rows: 1
   :widths: 30 12 14 14 14 16

   * - Sizing at ss
     - Carry gate cases wrong (of 567)
     - Carry gate lowest high rail (VDD)
     - Carry gate slowest output (ps)
     - XOR2 lowest high rail (VDD)
     - Carry gate charge into VSS (fC)
   * - chosen sizes, BIAS from the fixture (0.105 V)
     - 0
     - 0.684
     - 681
     - 0.848
     - 10.76
   * - T1, T2 at 0.2 um
     - 7
     - 0.755
     - 749
     - 0.868
     - 10.87
   * - T1, T2 at 0.4 um
     - 0
     - 0.573
     - 642
     - 0.826
     - 10.57
   * - T7, T8 at 0.6 um
     - 0
     - 0.671
     - 669
     - 0.850
     - 9.97
   * - T7, T8 at 1.0 um
     - 1
     - 0.695
     - 721
     - 0.848
     - 11.54
   * - T3, T4 at 0.8 um
     - 0
     - 0.696
     - 672
     - 0.849
     - 12.31
   * - P3, P4 at 0.7 um
     - 0
     - 0.530
     - 760
     - 0.814
     - 9.88
   * - H3, H4 at 0.7 um
     - 0
     - 0.623
     - 659
     - 0.832
     - 10.77
   * - tree at 0.5 um
     - 0
     - 0.612
     - 628
     - 0.830
     - 10.76
   * - tree at 0.8 um
     - 80
     - 0.022
     - 856
     - 0.783
     - 10.75
   * - BIAS at 0 V
     - 1
     - 0.706
     - 694
     - 0.854
     - 10.75
   * - BIAS at 0.2 V
     - 0
     - 0.650
     - 669
     - 0.840
     - 10.77
   * - BIAS at 0.3 V
     - 0
     - 0.583
     - 688
     - 0.824
     - 10.78
   * - starting sizes, BIAS from the fixture
     - 422
     - 0.002
     - 631
     - 0.519
     - 10.24
   * - starting sizes, BIAS at 0.45 V
     - 488
     - 0.002
     - 475
     - 0.006 (16 wrong)
     - 11.36

Where cases are wrong, the slowest output is taken over the rails that did fall. What the run shows, lever by lever:

- T1 and T2 are the strongest lever on the spike, because the wider they are, the more charge the high rail gives to the open side. At 0.2 um they are too weak for the falling rail, which does not fall in 7 cases (``GG`` at 5:1 among them). At 0.4 um every case is correct but the lowest high rail drops from 0.684 to 0.573 VDD. We keep 0.3 um.
- T7 and T8 at 1.0 um let one case fail (``PP_N`` at 1:5). At 0.6 um the lowest high rail is 0.013 VDD lower and the charge into VSS 7 % less. We keep 0.8 um.
- P3, P4 and their headers restore the high rail. Narrower ones only lower it, so both stay at the 1.0 um that a strip holds.
- T3 and T4 at 0.8 um raise the lowest high rail by 0.012 VDD but take 14 % more charge into VSS at precharge entry. We keep 0.5 um, which is smaller and takes less charge.
- Wider tree devices are no remedy (review finding 8). At 0.5 um the lowest high rail drops to 0.612 VDD, and at 0.8 um 80 cases evaluate the wrong way.
- BIAS is best near 0.1 V at ss. At 0 V one case fails (``PP_N`` at 1:5), and at 0.2 V and 0.3 V the high rail is lower.

The study's netlists give a series node of exactly two tree devices the bare junction of the template (0.175 um each side). Whether the drawn cell keeps such a node bare depends on its placement, so the contacted run gives every such node the contacted junction instead. At ss the XOR2 and the AND2 are unchanged (their trees have no bare series node), and the carry gate stays correct in all 567 cases, its lowest high rail at 0.680 VDD and its slowest output at 717 ps (0.684 VDD and 681 ps bare).

Results
-------

These results are with the testbench's 30 ps clock ramps. With them, every cell is correct in every case at both corners on the schematic netlists and on the extracted XOR2. The extracted carry gate is not (see Extracted carry gate). On the schematic netlists the lowest high rail is the carry gate's kill-then-generates vector (bits ``kggg``) at 3:1, and its mismatch limit at ss is the all-propagate vector at 1:5.23, where ``PP_N`` under the heavy load is not below 0.1 VDD at the sample. The figures below are the worst over every legal vector, and over every load case from 1:5 to 5:1 unless the row says otherwise. The AND2 and carry gate columns come from schematic netlists with the template's junctions, because ``ubdiff_and2_1`` is not drawn yet and the drawn carry gate has its own section below.

.. list-table:: ss, 1.08 V, 125 C
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - XOR2 extracted
     - XOR2 schematic
     - AND2 schematic
     - Carry gate schematic
   * - cases, wrong
     - 28, 0
     - 28, 0
     - 28, 0
     - 567, 0
   * - spike, lowest high rail (VDD)
     - 0.848
     - 0.848
     - 0.861
     - 0.684
   * - mismatch, largest ratio (searched up to 10)
     - 6.49
     - 10
     - 10
     - 5.05
   * - CLK to output at equal loads (ps)
     - 483
     - 324
     - 296
     - 528
   * - CLK to output, slowest (ps)
     - 594
     - 437
     - 410
     - 681
   * - charge into VSS at precharge entry (fC)
     - 7.82
     - 5.32
     - 5.39
     - 10.76
   * - held current while evaluated (uA)
     - 11.22
     - 7.01
     - 6.61
     - 18.18
   * - lowest working supply (V)
     - 0.986
     - 0.876
     - 0.897
     - 1.001
   * - lowest supply over twice the larger threshold (0.895 V)
     - 1.101
     - 0.979
     - 1.002
     - 1.118

.. list-table:: tt, 1.2 V, 25 C
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Figure
     - XOR2 extracted
     - XOR2 schematic
     - AND2 schematic
     - Carry gate schematic
   * - cases, wrong
     - 28, 0
     - 28, 0
     - 28, 0
     - 567, 0
   * - spike, lowest high rail (VDD)
     - 0.832
     - 0.834
     - 0.846
     - 0.651
   * - mismatch, largest ratio (searched up to 10)
     - 10
     - 10
     - 10
     - 10
   * - CLK to output at equal loads (ps)
     - 269
     - 185
     - 169
     - 296
   * - CLK to output, slowest (ps)
     - 332
     - 249
     - 233
     - 379
   * - charge into VSS at precharge entry (fC)
     - 10.20
     - 7.47
     - 7.61
     - 15.11
   * - held current while evaluated (uA)
     - 8.87
     - 6.05
     - 5.87
     - 14.71
   * - lowest working supply (V)
     - 0.901
     - 0.810
     - 0.827
     - 0.922
   * - lowest supply over twice the larger threshold (0.906 V)
     - 0.994
     - 0.893
     - 0.913
     - 1.018

The specification rows are a spike of at least 0.5 VDD and a mismatch ratio of at least 5, both met at both corners with the testbench's ramps, and a lowest supply of at most twice the larger threshold, a stretch goal that the extracted XOR2 misses at ss. Under the slower edges of ``ubdiff_phase_1`` at its stated load, the extracted XOR2 fails at 1:5 at ss, because its falling rail is not below 0.1 VDD by the sample. The carry gate's margin on the mismatch row at ss is thin on its schematic netlist. Extraction took the XOR2 from 10 to 6.49 at ss and from 324 to 483 ps at equal loads, because of the wiring capacitance of the drawn cell (``signoff``'s ``wiring_fF`` figure), and the drawn carry gate lost more than its margin.

The carry gate has two output stages, so its held current is that of two gates. For each of its 81 vectors, the page Carry gate vectors gives the cases wrong, the lowest high rail with its load case and the slowest output at ss and tt. Over its load cases at ss:

.. list-table:: Carry gate at ss, 81 vectors a load case
   :header-rows: 1

   * - Loads
     - Wrong
     - Lowest high rail (VDD)
     - Slowest output (ps)
   * - 1:1
     - 0
     - 0.684
     - 528
   * - 2:1
     - 0
     - 0.684
     - 540
   * - 1:2
     - 0
     - 0.699
     - 568
   * - 3:1
     - 0
     - 0.684
     - 574
   * - 1:3
     - 0
     - 0.699
     - 606
   * - 5:1
     - 0
     - 0.684
     - 646
   * - 1:5
     - 0
     - 0.700
     - 681

Extracted carry gate
--------------------

The drawn carry gate runs through the same benches as the XOR2 in every CI run. The spike bench now also runs every vector with the heaviest table load (15 fF) on all four rails, and prints the number of wrong cases beside its figure. Its figures, too, are with the 30 ps ramps. At tt every case is right. At ss the cell misses vectors that its schematic netlist passed (review finding R6), so the ``load_mismatch`` row is open for it. Under the slower edges of ``ubdiff_phase_1`` at its stated load, more of its vectors miss the sample at ss.

.. list-table:: ``ubdiff_pg8_1``, extracted
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
   * - cases, wrong (1:1 to 5:1 at 1 fF, and 1:1 at 15 fF)
     - 648, 0
     - 648, 199
   * - wrong at 1:1, 1 fF
     - 0
     - 11
   * - wrong at 1:5, 1:3, 1:2, 2:1, 3:1, 5:1
     - 0
     - 16, 9, 11, 16, 22, 33
   * - wrong at 1:1, 15 fF
     - 0
     - 81
   * - spike, lowest high rail (VDD)
     - 0.516, at 5:1 (P3..P0 = 0000, G3..G0 = 0111)
     - 0.565
   * - CLK to output at equal loads, 1 fF
     - 644 ps
     - 811 ps
   * - mismatch, largest ratio (searched up to 10)
     - 10
     - 0 (wrong at 1:1)
   * - lowest supply over twice the threshold
     - 1.227
     - none: wrong at the corner's own supply

These are the 11 vectors that are wrong at ss at 1:1 and 1 fF. In the first ten GG should fall and is still above 0.1 VDD at the sample, 1.15 ns after ``CLK`` rises. Each has a kill in a bit above bit 0 and G0 = 1, so XT stays joined through the set G devices to chain nodes that have no path to VSS, the charge-sharing case of the sizing section. A one-off probe of the bench's deck, which was not kept, held ``CLK`` high 4 ns longer for the vector P3..P0 = 0000, G3..G0 = 0111 at ss and saw GG settle high and ``GG_N`` low, the opposite of its function. The testbench returns the inputs 0.7 ns after ``CLK`` rises, which is inside the carry gate's slow holds (characterisation document, "Results"), so this shows a wrong value only under the testbench's input timing. The probe cannot be rerun as it stands.

.. list-table::
   :header-rows: 1

   * - P3 P2 P1 P0
     - G3 G2 G1 G0
     - Failure
   * - 0 0 0 0
     - 0 1 0 1
     - GG does not fall
   * - 0 0 0 0
     - 0 0 1 1
     - GG does not fall
   * - 0 0 0 0
     - 0 1 1 1
     - GG does not fall, GG_N not restored above 0.9 VDD
   * - 1 0 0 0
     - 0 0 0 1
     - GG does not fall
   * - 1 0 0 0
     - 0 0 1 1
     - GG does not fall
   * - 0 1 0 0
     - 0 0 1 1
     - GG does not fall
   * - 1 1 0 0
     - 0 0 0 1
     - GG does not fall
   * - 0 0 1 0
     - 0 1 0 1
     - GG does not fall, GG_N not restored above 0.9 VDD
   * - 1 0 1 0
     - 0 0 0 1
     - GG does not fall
   * - 0 1 1 0
     - 0 0 0 1
     - GG does not fall
   * - 1 1 1 1
     - 0 0 0 0
     - PP_N does not fall

At 15 fF every vector of the carry gate, and four of the XOR2's, is still above 0.1 VDD at the sample at ss. For the XOR2 this is a matter of delay. Its slow Liberty of commit d689b2c gives 0.85 ns from ``CLK`` to VDD/2 at 15 fF, which leaves 0.3 ns to the sample for the fall from VDD/2 to 0.1 VDD, and the falling rail's tail is slow (see Open points). No row covers the heaviest load, so these misses are listed in the pending row of ``load_mismatch`` beside the carry gate's.

A and B capacitance
-------------------

A and B charge from the outputs through T1 and T2 when ``CLK`` rises, so a difference in their capacitance biases every evaluation towards one side. Their mirror devices are placed symmetric about the centre line and their wires are routed as mirror images, and the ``symmetry`` bench measures what extraction gives. It exposes A and B of every output stage of the extracted netlist as ports and holds every port low but VDD and BIAS (the benches' fixture), so that T1, T2, T5, T6, T7 and T8 are off and A and B see only their own wires, junctions and gates. A 1 V AC source at 1 MHz drives one node while the other is held at 0 V, and the capacitance is the imaginary part of the source current over 2 pi f. The figure is the difference over the smaller of the two, worst over every stage of every dual-rail cell.

The first drawn XOR2 missed the row: B was 4.36 % heavier than A at typ, because ``CLK_N`` coupled 583 aF to B and 172 aF to A and the outputs 657 aF (``Y_N`` to A) against 531 aF (``Y`` to B) (review finding A1, commit e1e8894). Since then the stage's span is a mirror region in which every wire has its image (layout document, "Mirror region"), and the two nodes agree:

.. list-table:: ``ubdiff_xor2_1``, extracted, commit a9cebd0
   :header-rows: 1

   * - Corner
     - A (fF)
     - B (fF)
     - Mismatch (%)
   * - typ
     - 4.673
     - 4.671
     - 0.04
   * - slow
     - 4.783
     - 4.781
     - 0.04

The couplings of each node to every other net now agree within 2 aF (``CLK_N`` 622 aF to each, the output beside each node 378 and 376 aF). They are the sums of the extracted capacitors between each node and each other net, from ``build/extracted/ubdiff_xor2_1.spice`` as ``signoff extract`` wrote it:

.. code-block:: none

   awk 'tolower($1) ~ /^c/ && ($2 ~ /^s[ab]$/ || $3 ~ /^s[ab]$/) {
          node = ($2 ~ /^s[ab]$/) ? $2 : $3; other = ($2 == node) ? $3 : $2
          sum[node " " other] += $4 } END { for (k in sum) print k, sum[k] * 1e18 " aF" }' \
       build/extracted/ubdiff_xor2_1.spice

The carry gate is not routed with mirror regions yet (review finding D6). Its GG stage is at 6.52 % at typ and its PP stage at 2.06 %, so ``ab_cap_match`` stays pending.

The capacitance of A was compared once with a calculation from its areas at tt (commit a54b785). Its Metal1 (1.281 um², 13.40 um of edge) and Metal2 (0.364 um², 4.04 um) at the kit's extraction values to substrate (35.0 and 18.2 aF/um², 39.6 and 34.8 aF/um of edge) give 0.72 fF. The gates of P4 (1.0 by 0.13 um, inverted) and T4 (0.5 by 0.13 um) at the models' oxide thickness (1.97 and 2.24 nm, 17.5 and 15.4 fF/um²) give at most 2.28 and 1.00 fF. The diffusions of T1, T7 and T5 on A (0.70 um², 5.0 um of edge, from the extracted AD and PD) at the NMOS model's zero-bias junction values (0.98 fF/um², 0.025 fF/um) give 0.81 fF. The sum, 4.81 fF, is 4 % above the 4.61 fF that the bench measured on that layout (commit a54b785). It leaves out the coupling to neighbouring wires and takes T4's whole gate, so it is not expected to agree more closely. The areas were read from the drawn cell by a script that was not kept, so this comparison cannot be rerun as it stands. The bench's measurement itself is checked against hand values in ``tests/test_abcap.py``, which runs it on a hand-written netlist with known capacitors on A and B and must get them within 0.1 %.

Cross-checks
------------

Each figure that ``signoff`` takes as printed from our benches was compared once with a second simulation or a hand calculation, as listed here:

- spike, CLK to output, charge into VSS and held current. ``tests/test_spike_crosscheck.py`` runs the XOR2 at ss and 5:1 twice, once through the bench and once with ngspice's own ``meas`` statements at an eight times finer time step. The bench must agree within 0.01 VDD on the lowest high rail, within 2 ps on CLK to output and within 5 % on the charge and the current.
- lowest supply. The ``vmin`` bench itself runs every vector again 20 mV above the supply it reports, where all must be correct, and 20 mV below, where one at least must fail. ``tests/test_vmin.py`` checks the kit's threshold against an operating point of the same device, which must carry the 100 nA target within 5 %.
- mismatch ratio. ``tests/test_mismatch_crosscheck.py`` runs the carry gate's limiting case at ss at a four times finer time step, a fifth below the limit the search found (correct) and a fifth above it (``PP_N`` does not fall), and the same ratio in the other order (correct).
- A/B capacitance. Against a hand calculation from the wire, gate and diffusion areas (4 % apart, see above), whose areas came from a script that was not kept, and the measurement against known capacitors in ``tests/test_abcap.py``.

The bias table is not a figure that ``signoff`` reads. Its reference current is the BIAS voltage over the fixture's resistor, and it was not compared with a second simulation.

Open points
-----------

- The ``vdd_min`` row is a stretch goal, so ``signoff`` prints its miss and gates nothing. The extracted XOR2 missed it at ss in the run at 91496b0 (Results), and today the carry gate fails at the corner's own supply. The bench keeps the testbench's timing at every supply, so a gate that is only slower counts as failing. A probe that was not kept suggested that this is what limits the XOR2 at ss: near the reported supply the falling rail crosses VDD/2 in time and is still falling at the sample.
- The falling rail has a slow tail. In the slow Liberty of commit d689b2c, ``Y`` of the XOR2 at 60 ps and 2.5 fF falls 538 ps after ``CLK`` with a fall transition (80 to 20 %) of 565 ps, so it reaches 0.1 VDD far later than VDD/2. The mismatch search at ss ends where the heavy rail has not reached 0.1 VDD at the sample, and the lowest supply ends the same way. Characterisation should state the delay to a level that the next gate's tree needs, not only to VDD/2.
- Once a gate has evaluated, P3 or P4 stays weakly on and its header feeds the low rail against T3 or T4 while ``CLK`` is high (review finding L3). The held current above is that current, averaged from 0.9 to 1.15 ns after ``CLK`` rises. It is a decaying tail and not a static current: a DC operating point of the evaluated XOR2 at tt draws 7 to 14 nW (``signoff``'s leakage states). The standby rows are not affected, because the headers are off in standby.
- The bias cell has to reach the fixture's BIAS, with a narrower diode at the same current density if the fixture's current is too high, and state its running current.
- The benches' run count and cost are in review finding L6.

Runs
----

Each figure on this page comes from one of these runs. The study runs were made at commits 91496b0 to 1869b16, which differ only in the study's table output, and the extracted XOR2 was judged at 91496b0.

.. list-table::
   :header-rows: 1
   :widths: 45 15 40

   * - Command
     - Commit
     - Figures
   * - ``UBDIFF_JOBS=2 signoff run signoff/ubdiff.toml``
     - 91496b0
     - extracted XOR2 (the bench reports under ``build/signoff/ubdiff/spec/``)
   * - ``python -m ubdiff.sim.study --grid cells --corner slow``
     - 91496b0
     - ss carry gate table, ss columns of the vector page
   * - ``python -m ubdiff.sim.study --grid cells --corner typ``
     - 6ca9789
     - tt columns of the vector page
   * - ``python -m ubdiff.sim.study --grid contacted --corner slow``
     - 6ca9789
     - contacted series nodes
   * - ``python -m ubdiff.sim.study --report --corner slow`` and ``--corner typ``
     - 1869b16
     - schematic columns of the results tables
   * - ``python -m ubdiff.sim.study --bias``
     - 1869b16
     - bias table
   * - ``python -m ubdiff.sim.study --coupling --corner slow`` and ``--corner typ``
     - 1869b16
     - coupling of XT
   * - ``python -m ubdiff.sim.study --grid levers --corner slow``
     - 1869b16
     - levers table
   * - ``python -m ubdiff.sim.study --vectors`` on the two cases files of the cells runs
     - 1869b16
     - the page Carry gate vectors

The figures of the extracted carry gate and the A/B capacitance table come from the bench reports (``build/signoff/ubdiff/spec/``) of ``signoff run`` in a clean-clone CI run (``.ci/run`` on 2 cores) at commit f13d391.

The probes named on this page were one-off scripts that were not kept, so their figures are not given. The areas of the A/B hand calculation also came from a script that was not kept, and they are given with the commit of the drawn cell they were read from.
