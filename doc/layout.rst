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

With these rules ``ubdiff_xor2_1`` is 25 sites (12.0 um) wide. Without the side rule it was 21 sites, but A and B then crossed the centre line.

Routing
-------

``ubdiff/route.py`` routes on a grid of Metal1 and Metal2 points: the routing columns by the twelve routing rows. Metal1 never crosses the VDD rail. Every wire segment, via and via pad is an element, and each element belongs to at most one net. Two elements of different nets closer than the layer's space in the rule table may not both be used, and an element too close to a fixed shape of another net (a rail, a contact column, a gate contact) is left out for that net. Each net is connected by one unit of flow from its first terminal to every other terminal over directed copies of its wires. A via needs a wire on both of its metals, to meet the least metal areas. Each port gets a pin, a Metal2 run over three grid points on one column, tried in turn over the net's own terminals. BIAS reaches its Metal3 track through a Via2 on row y = 2.10 um.

A and B (``sa`` and ``sb``) and the header nodes (``hn`` and ``hy``) are routed as exact mirror images. The outputs are not, because they cross from one side to the other. Two nets that are mirror images of each other and both cross the centre line would have to meet on it.

The ILP is solved with SCIP through OR-Tools, on one thread with a fixed seed and a limit of 20,000 branch-and-bound nodes. CP-SAT, the solver the plan named, did not find a first solution for the whole XOR2 model in 12 minutes on one thread, and it took up to 100 s to prove a single net optimal. SCIP proves a single net in about a second. Nets are routed in groups (a net with its mirror image, or a net alone), the longest first. A group that fails is moved to the front once, and if it fails again it is merged with the earlier groups whose area it shares. Any solver status other than OPTIMAL or FEASIBLE stops the build with the cell, the nets and the status. After the last group every net is walked again from its first terminal, so that a net left open is reported even if the solver said otherwise.

Status
------

The tap cell (2 sites) and the fill cell (1 site) pass the kit's DRC, LVS, LEF and abutment checks in ``signoff run``. ``ubdiff_xor2_1`` is placed and checked for symmetry, but its routing does not complete yet. In the build the groups fail in turn and merge until one group holds most of the nets, which SCIP does not finish. One earlier run, with the pins in the free band above VDD and before the contact columns of two devices of unequal width were fixed, did route the cell in about 9 minutes. That layout, with the contact fix applied to the devices but its old wires, was clean in the kit's DRC deck except for the latch-up rules of a cell without taps, and it passed ``signoff run --only drc,lvs,lef,original,abutment``. Its layout items stay open in ``signoff/pending`` until the build itself routes the cell.
