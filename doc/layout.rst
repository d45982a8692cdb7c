Layout
======

Every cell is drawn on one row template, so that cells abut in rows and share their rails and BIAS. The tool draws the layout itself with ``klayout.db``. No kit cell is used.

Template
--------

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Item
     - Value
   * - Site
     - ``ubdiff_site``, 0.48 um by 7.56 um, class CORE, symmetry X Y
   * - VSS
     - Metal1, 0.44 um wide, centred on y = 0 and y = 7.56 um
   * - VDD
     - Metal1, 0.44 um wide, centred on y = 3.78 um
   * - NWell
     - y = 1.87 to 5.69 um, across the whole cell
   * - NMOS strip (lower)
     - active from y = 0.38 um upwards, gate contacts on y = 1.62 um
   * - PMOS strip (lower)
     - active down from y = 3.40 um, gate contacts on y = 2.10 um, pSD 0.18 um around it
   * - PMOS strip (upper, static cells)
     - active up from y = 4.16 um, gate contacts on y = 5.46 um, inside the same pSD as the lower strip
   * - NMOS strip (upper, trees)
     - active down from y = 7.18 um, gate contacts on y = 5.94 um
   * - BIAS
     - Metal3, 0.20 um wide, centred on y = 2.10 um, across every dual-rail cell
   * - Routing rows
     - y = 0.70, 1.16, 1.62, 2.10, 2.56, 3.04 um and their images about VDD
   * - Routing columns
     - x = 0.24 + 0.48 k um, which are also the Metal2 pin tracks

The frame holds devices up to 1.0 um wide in every strip. ``ubdiff/frame.py`` checks the widths of a cell against the NWell enclosure and spacing and against the gate contact rows before anything is drawn. Widths, spaces and enclosures are read from the kit's rule table at run time.

Devices sit on the routing columns. A gate lies on one column and its source and drain contacts on the columns either side, so two devices that share a diffusion are two columns apart (0.96 um) and two that do not are four columns apart. This is wider than the kit's 0.51 um contacted pitch, and it buys a routing grid on which every contact column and every gate contact is a grid point.

Placement
---------

``ubdiff/place.py`` is a CP-SAT model with one thread, seed 1 and a limit of 200,000 conflicts. Each device gets a column and an orientation in its strip. The mirror pairs of the output stage (P1/P2, H4/H3, P4/P3, T4/T3, T1/T2, T7/T8, T5/T6) sit symmetric about the cell's centre line and face opposite ways, and the device of each pair that touches node A (``sa``) is placed left of the centre. The model first finds the least width, then, at that width, the least sum of net spans. Both solves must end OPTIMAL. ``ubdiff/symmetry.py`` then checks every mirror pair on the placement, so a device moved off its mirror position stops the build with a symmetry message before routing starts.

Pairwise ordering alone cannot prove a strip's least width, because it cannot count. The width solve therefore carries a lower bound for each strip from its diffusion graph, whose nodes are nets and whose edges are devices. A connected part with k odd-degree nets needs at least max(1, k/2) chains, every device takes two columns after the first in its chain, and each break between chains costs two more. The carry gate's 14-device generate tree, placed alone, is one chain with three bare kill nodes (below), so its bound is 28 columns, and the solve proves 28 OPTIMAL (``tests/test_place.py::test_carry_tree_alone``). The bound is left out of the second solve, which runs at a fixed width.

A cell with more than one output stage is placed in slices, one for each stage, side by side. Each stage is placed first as a symmetric block in the lower strips, its tree is then placed alone in the upper NMOS strip and centred over the block, and every one of these models must end OPTIMAL. The stage's mirror pairs are symmetric about the centre of its own block, and the routing and the mirror checks use that axis. The small models keep the proofs short (the placement times are in the benchmark below).

A series node of a tree that joins exactly two devices and nothing else needs no contact, so the two devices are placed as one unit one column apart with bare diffusion between their gates. The right one of the pair takes its gate contact one routing row further from its active (y = 5.46 um instead of 5.94 um), so that the two gate contacts and their Metal1 pads keep their spacing. The strip bound counts one column less for each such node. The bare node's junction is 0.35 um times the width against 0.83 um for a contacted shared node (``tests/test_pg8.py`` compares the two in Magic's extraction). The kill pairs of the carry gate's generate tree are such nodes.

A stage device wider than the 1.0 um that a strip holds is drawn as equal fingers, each a device of its own in the netlist, and the fingers of a mirror pair are mirror pairs themselves. P3 and P4 at 1.2 um become two 0.6 um fingers each, and that variant of the XOR2 passes DRC and LVS (``tests/test_pg8.py``).

Static cells are placed as gates are in a standard cell. A device wider than 1.0 um is split into equal fingers, and the fingers of one device form a unit that the model places as one piece, with finger k two columns right of the first and every other finger turned round so that neighbours share a source or drain column. The NMOS and PMOS devices of one gate input are held on one column. Units spare the solver every order of interchangeable fingers, which it would otherwise have to visit to prove the second solve. The devices of the dual-rail cells are never grouped.

The widths of the cells are in the benchmark below. The side rule costs width, because without it A and B would cross the centre line.

Routing
-------

The router is the package ``ubdiff/route/``: the grid (``grid.py``), negotiation (``negotiate.py``) and selection (``select.py``). It routes on a grid of Metal1 and Metal2 points: the columns by the twelve routing rows. A column lies at every x where a terminal has an entry and on every Metal2 track, with the image of each column in a mirror region, and columns are kept by their x in nm. Today every gate and contact column lies on a track, so the columns are the tracks. A horizontal wire costs in proportion to its length, so that a grid with closer columns is costed as the drawn metal is. Metal1 never crosses the VDD rail. Every wire segment and via is an element, with the via pads drawn as part of the via. An element that comes closer than the kit's spacing to a fixed shape of another net (a rail, a contact column, a gate contact) is taken out of that net's grid, and only BIAS may use a Via2, which takes it up to its Metal3 track on row y = 2.10 um over a Metal2 wire (a bare stack of Via1 and Via2 would leave Metal2 under its least area). Each port gets a pin, a Metal2 run over three grid points on one column.

Routing runs in two steps.

Negotiation finds a complete routing quickly. Each net gets a Steiner tree by the shortest-path heuristic: starting from its first terminal, the cheapest path to the nearest part not yet joined (a terminal, the pin or the BIAS track) is added until every part is in. The nets are routed in a fixed order, longest first, and every round rips up and reroutes all of them. An element costs more while another net uses it or an element closer than the spacing to it (the present cost, which grows by 1.6 times each round), and it keeps a history cost from every round in which it was contested, as in PathFinder (McMurchie and Ebeling, FPGA 1995). In a cell without mirror regions, A and B (``sa`` and ``sb``) and the header nodes are routed in one search as exact mirror images. Every tree of every round is kept as a candidate of its net. Negotiation stops at its first round with no contested element, and fails with the nets still in conflict, and a few of the contested places, when 200 rounds pass without one. The carry gate needs most of them (see the benchmark), because ``CLK_N`` crosses the lowest rows of the GG stage on its way to the other slice.

Selection is an ILP on CP-SAT. It has one boolean for each candidate, exactly one candidate for each net, the mirror equalities (below), and for every pair of elements closer than the spacing (an element with itself included) a constraint that no two nets hold them. The cost is the length of the chosen trees with vias weighted double. The clear round is the hint. The solver runs on one thread with seed 1 and a limit of 200,000 conflicts, and must end OPTIMAL: an answer that is only FEASIBLE when the count runs out is a timeout and stops the build with the cell, the status and the nets. After selection every net is walked again from its first terminal, so a part left out or a via with bare metal on one side is reported even if the solver said otherwise.

Candidates are whole trees, so the model stays small (a few dozen candidates for ``ubdiff_xor2_1``) and the proof is cheap. Both steps depend only on counts and on sorted orders, never on Python's string hashing, so a rebuild gives the same layout on any machine with the pinned OR-Tools and KLayout.

Mirror region
-------------

In a cell with one output stage, the stage's span from the lower VSS rail to the VDD rail is a mirror region, which runs from the outer diffusion contacts of the stage and lies symmetric about the stage's axis. The axis lies on a Metal2 track. Every wire in the region has its image:

.. list-table::
   :header-rows: 1

   * - Nets
     - In the region
   * - ``sa`` and ``sb``, ``hy`` and ``hn``, ``Y`` and ``Y_N``, ``xt`` and ``xf``
     - pairs, each wire the image of a wire of the other net
   * - ``CLK``, ``CLK_N``, BIAS, VDD, VSS
     - self-symmetric, each wire the image of a wire of the same net
   * - every other net
     - kept out of the region and one track clear of its sides

Negotiation routes only the left half. For every net with terminals left of the axis it routes a left part, and the part's image becomes the right part of the image net (of the net itself when it is self-symmetric, whose left part also reaches the axis to join its image). A part leaves the region on Metal2 upward over the VDD rail where its net goes on outside, to its pin, to the tree or to its other half. The outputs cross, so ``Y`` is drawn in the region as two parts, its own left part and the image of the left part of ``Y_N``, and the two are joined above the VDD rail, where ``Y`` and ``Y_N`` cross on different rows. BIAS needs no way out, because each half reaches the Metal3 track. Outside the regions every net is routed as before, and a net with no part in a region keeps a track clear of it. Selection gets an equality for every element in a region: the chosen candidates of a net hold the element exactly when those of its image net hold the element's image.

After drawing, ``symmetry.regions`` compares every Metal1, Via1, Metal2, Via2 and Metal3 shape inside each region with the image of its image net's shapes there, and names any other net with a shape in a region. A failure stops the build.

A cell with several slices (the carry gate) does not yet route with mirror regions, because negotiation with a region in every slice does not clear on it (design review, finding D6). It routes A and B and the header nodes of each stage as exact images, as before, and its outputs and clocks are not mirrored.

Benchmark
---------

``make bench`` places and routes every drawn logic cell and prints the width in sites, the rounds to a clear negotiation, the number of candidates, the selection status, the conflicts the selection used and the wall times. It is a benchmark, not a test. The table is its output on one core at commit a9cebd0, with the mirror region:

.. code-block:: none

   taskset -c 7 build/venv/bin/python -m ubdiff.bench ubdiff_xor2_1 ubdiff_pg8_1 ubdiff_phase_1 ubdiff_inv_1 ubdiff_buf_1

.. list-table::
   :header-rows: 1

   * - Cell
     - Sites
     - Rounds
     - Candidates
     - Selection
     - Conflicts
     - Placement (s)
     - Routing (s)
     - Whole build (s)
   * - ``ubdiff_xor2_1``
     - 25
     - 7
     - 48
     - OPTIMAL
     - 0
     - 2.0
     - 0.2
     - 2.3
   * - ``ubdiff_pg8_1``
     - 53
     - 167
     - 598
     - OPTIMAL
     - 0
     - 3.0
     - 36.0
     - 39.2
   * - ``ubdiff_phase_1``
     - 39
     - 3
     - 30
     - OPTIMAL
     - 0
     - 1.2
     - 0.2
     - 1.6
   * - ``ubdiff_inv_1``
     - 7
     - 2
     - 3
     - OPTIMAL
     - 0
     - 0.0
     - 0.0
     - 0.0
   * - ``ubdiff_buf_1``
     - 9
     - 2
     - 4
     - OPTIMAL
     - 0
     - 0.0
     - 0.0
     - 0.0

The goal for ``ubdiff_xor2_1`` is under 30 s of routing on one core. The whole build also holds the drawing of devices and shapes.

Status
------

Every drawn cell passes the kit's DRC, LVS, LEF, extraction, originality and abutment checks in ``signoff run``, which also gives each cell's area. For comparison, ``ubdiff_xor2_1`` is 25 sites by 7.56 um (90.72 um2) with 20 transistors and gives XNOR2 on ``Y_N`` as well, where the kit's ``sg13g2_xor2_1`` is 3.84 um by 3.78 um (14.52 um2, from its LEF) and needs ``sg13g2_xnor2_1`` (the same size) beside it for the second rail.
