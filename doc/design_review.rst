Design review
=============

ubdiff builds each dual-rail cell as an evaluation NMOS tree under the LVDCSL output stage, and runs the demonstrator block as three clocked levels fed by phase generators on CK, CK plus d and CK plus 2d. The plan was reviewed before any design work. Each finding was worked as a concrete failing case and the plan was changed to fix it. Every finding is kept here with the test or run that covers it, and a row says "not covered yet" until that test or run exists.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The input cell releases its rails only when ``CLK_N`` falls, 10 ps before ``CLK`` rises, but needs about 120 ps at ss. Level 1 samples too early, so the rail that should stay high drops to 0.46 VDD and a late input latches the wrong value.
     - high
     - The phase generator leaves an input window from ``CLK_N`` falling to ``CLK`` rising that covers the input cell and the level-1 setup at ss. The window counts in the demonstrator's delay.
     - The phase bench prints the window at the stated load: 277 ps at tt and 446 ps at ss (``signoff sim signoff/ubdiff.toml phase`` at commit of the phase generator, see the phase generator document). At ss it must cover the input cell, about 120 ps (the figure above, an estimate until ``ubdiff_in_1`` exists), plus the XOR2's setup of A falling against ``CLK``, which is -0.12 to -0.15 ns in the slow Liberty. The bound is therefore under 10 ps, and the window is 326 ps longer than the input cell alone. Still planned: levels 0 and 1 at ss over every vector of ``ubdiff_and2_1`` and ``ubdiff_xor2_1``, and the routed setup slack row.
   * - 2
     - ``cin`` went from its input cell straight to level 3. It was sampled 2d after ``a`` and ``b``, so a new ``cin`` could race into the previous pattern's ``c4`` and ``c8``.
     - medium
     - ``cin`` passes through an ``ubdiff_and2_1`` with one input tied true at levels 1 and 2.
     - Not covered yet. Planned: the block bench with ``cin`` toggling between patterns, and the block function row.
   * - 3
     - ``CLK`` and ``CLK_N`` swapped are still a legal non-overlapping pair. Both gap rows pass, and the planted swap fault could never be caught.
     - high
     - A phase polarity row requires ``CLK`` to rise within a quarter period of CK rising. A swap made only in the gates is stopped by the build's function check of the description, and ``signoff``'s logic check would see it too. A swap made in the whole description (gates and output functions) leaves every view consistent, so only the polarity row can see it.
     - The ``phase_swap`` fault swaps the outputs in the whole description, rebuilds the cell and fails the polarity row (0.60 of a period at tt and 0.66 at ss where 0.25 is the limit, in ``signoff run``'s faults check). ``tests/test_static.py::test_swapped_drivers_fail`` and ``test_swapped_outputs_pass`` cover the two kinds of swap in the function check.
   * - 4
     - A gate still evaluates correctly with 100 ps of clock overlap, so a Liberty constraint for the non-overlap fails ``signoff``'s arc check, and ``signoff`` does not time a block built from cells.
     - medium
     - Liberty makes no claim on the clock order. Our own timing check of the routed block measures both gaps at every gate's pin pair.
     - Not covered yet. Planned: the block timing check at both corners, with one path compared against a transistor-level run.
   * - 5
     - Timing-driven placement in ORFS removes buffers whose Liberty function is a plain buffer. The delay lines vanish, d drops to zero and all levels evaluate together.
     - medium
     - The delay-line buffers are marked dont-touch before global placement. The block timing check measures d.
     - Not covered yet. Planned: the buffer count of the netlist against the placed database, and d from the block timing check.
   * - 6
     - On standby exit the gates can evaluate before BIAS has settled (about 4 ns with 48 headers). The headers are the only pull-up while ``CLK`` is high, so the high rail floats down to 0.47 VDD.
     - high
     - The bias cell drives READY, and the reset synchroniser holds PRE until READY and reset have been high for two CK edges.
     - Not covered yet. Planned: the block bench, which starts with a standby exit, and the block function row.
   * - 7
     - One shared PRE fed all three phase generators. Its release gave late or runt first evaluations (a false vector read as true), and an assertion while ``CLK`` is high was outside the gap rows.
     - medium
     - Each generator retimes PRE on its own clock. The gap rows take the worst case over CK and PRE edges.
     - The phase bench releases PRE at CK rising plus 0.3 ns and at CK falling plus 0.1 ns and asserts it while ``CLK`` is high, at the stated and a light load. It stops on any missing, extra or runt ``CLK`` pulse, so the release at CK rising plus 0.3 ns must leave that CK-high phase in precharge. Both gap rows pass at both corners (least gap 162 ps at tt). The Liberty's recovery and removal of PRE against CK rising are re-simulated by ``signoff``'s arcs check.
   * - 8
     - Wider tree devices dropped the spike to 0.43 VDD and failed the 5:1 load ratio. A tree built as two networks from its tops failed at 2:1. A spike row measured at equal loads missed a dip to 0.465 VDD at 1.5:1.
     - medium
     - Trees are rooted at VSS with one device for each shared literal, and a structure check enforces it. The spike figure is the worst over load ratios from 1:5 to 5:1. Wider trees are no longer used as a remedy.
     - The structure check is covered by ``tests/test_logic.py``. The levers run of the sizing study (LVDCSL document, "Sizing") moved the tree width alone at ss over every legal vector and every ratio from 1:5 to 5:1. The carry gate's lowest high rail went from 0.684 VDD at 0.4 um to 0.612 VDD at 0.5 um, and at 0.8 um 80 of its 567 cases evaluated the wrong way.
   * - 9
     - A B-side device moved off its mirror position finds no free column at the 0.51 um contacted pitch, so the build stopped in the router before the symmetry check ran. A failed build does not count as a catch.
     - medium
     - The symmetry check runs on the placement, before routing. The fault is a command fault that expects the symmetry message.
     - ``tests/test_place.py::test_device_off_its_mirror`` moves each of T2, T6 and T8 one column in the placement of ``ubdiff_xor2_1`` and gets the symmetry message. The command fault ``b_off_mirror`` (``tests/faults/b_off_mirror.patch``, T8 one column off) runs in every ``signoff run`` and is caught by the placement's symmetry message, with the build stopping before routing.
   * - 10
     - At the starting sizes the carry gate evaluates its kill-then-generates vector the wrong way at ss. B shares charge with three open chain nodes and stalls below threshold while T1 lifts A.
     - high
     - Sizing starts at ss with all 81 legal vectors at the lightest load and in both mismatch orders. A sweep of 288 sizings of this vector at ss found 108 that are correct with the high rail above 0.5 VDD at 1 fF and 5 fF. If sizing cannot fix the gate, the stage is changed and reviewed again.
     - The sizing study (LVDCSL document). At the chosen sizes every one of the carry gate's 81 vectors is correct at tt and ss at every ratio from 1:5 to 5:1 on schematic netlists with the template's junctions, and the kill-then-generates vector is now the one with the lowest high rail (0.684 VDD at ss). The ``spike`` and ``mismatch`` benches run in CI on the extracted ``ubdiff_xor2_1`` and ``ubdiff_pg8_1``. The extracted carry gate fails at ss (finding R6), so the proof is not met yet.
   * - 11
     - The CI budget could not hold the transistor-level runs. 100 patterns on the block take 33 to 60 minutes, and a naive characterisation of the carry gate takes about 20 minutes per corner on one core.
     - high
     - The 100-pattern comparison runs outside landing CI with its results committed, and CI runs a short block bench. Characterisation sweeps the tables only for each arc's slowest state, with small tables.
     - Not covered yet. Planned: the step times printed by every CI run, and a 10-pattern block run timed on 2 cores.
   * - 12
     - With 17 row cells ``signoff`` lays only 500 of the 595 abutment junctions, so full abutment could not be claimed.
     - medium
     - The first release has 15 row cells (465 junctions). A larger library is complete only in a release run, and every run states how many junctions it laid.
     - Not covered yet. Planned: the abutment note in ``signoff``'s ``report.json``.
   * - 13
     - The plan said that a floating power-down gate settles near VSS. In the models gate tunnelling holds it at 0.7 to 0.9 V and the switch leaks 0.1 to 2.5 uA. The fault is still caught, but the stated mechanism was wrong.
     - low
     - The mechanism is now stated as found in the models.
     - Not covered yet. Planned: the fault's run, which prints the standby current.
   * - 14
     - A 1 um diode PMOS reaches a BIAS near 0.4 V only at 20 to 50 uA. With BIAS at 0.6 to 0.7 V the high rail fell to 0.63 VDD at ss.
     - medium
     - The sizing study sizes the diode device and the reference current together and states the running current.
     - Partly. The sizing study puts BIAS at 0.105 V at ss (0.164 V at tt), which a 1 um diode reaches at 87 uA (136 uA at tt) into the benches' 1.2 kohm fixture. BIAS at 0.3 V still passes at ss with a lower high rail, and BIAS at 0 V fails one case. The bias cell's own bench comes with that cell (``todo:cell:ubdiff_bias_1``).

Second review
-------------

A second review of the plan found five more cases, none of them simulated yet. Their rules are planned, and every one stays open in ``signoff/pending`` under the row of the part that carries it until that part is built.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Planned rule
     - Covered by
   * - 1
     - The block's ``ready`` output stays high through standby, because the synchroniser that carries READY is not clocked while CK is parked.
     - medium
     - ``ready`` is cleared asynchronously when standby is entered or READY falls, and set again only through the synchroniser.
     - Not built yet. Open under ``todo:cell:ubdiff_sync2_1``, ``todo:cell:ubdiff_rstsync_1`` and ``ubdiff:spec:block_function``.
   * - 2
     - On PRE release the generators of the later levels can start evaluating one cycle before level 1 does.
     - medium
     - PRE is released in level order. A generator releases only after the generator of the level before it has released.
     - Not built yet. Open under ``ubdiff:spec:block_function``.
   * - 3
     - The next level can sample a high rail that is still in its spike.
     - high
     - The level delay d is counted from the recovery of the rail that stays high, so the next ``CLK`` rises only after that rail is back above its threshold.
     - Not built yet. Open under ``todo:check:block_timing`` and ``ubdiff:spec:block_setup_slack``.
   * - 4
     - The block setup slack is computed with the load of one rail only and ignores the load on the opposite rail.
     - medium
     - The timing check takes each input's arrival at the heavier of the two rail loads of the driving gate.
     - Not built yet. Open under ``todo:check:block_timing`` and ``ubdiff:spec:block_setup_slack``.
   * - 5
     - The differential termination between a rail pair can pull down the high rail of the gate that drives it.
     - medium
     - The termination's resistance has a lower bound at which the high rail still meets the spike depth row at ss, and the spike bench includes the termination as a load.
     - Not built yet. Open under ``todo:cell:ubdiff_term_1``.

Found while building
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - B1
     - Mirror images cannot be used for the outputs or the clocks. Two nets that are mirror images of each other and both cross the centre line would meet on it, so routing them as exact images is infeasible.
     - medium
     - Only nets that stay on one side are routed as images (A and B, and the header nodes). Placement puts the A side of every mirror pair left of the centre.
     - ``tests/test_place.py::test_only_one_sided_nets_are_mirrored`` and ``test_mirror_pairs_and_sides``.
   * - B2
     - On one thread, CP-SAT found no first solution for the first routing ILP of ``ubdiff_xor2_1`` (one flow for every terminal over the whole grid) in 12 minutes, and SCIP in its place had not finished after 25 minutes.
     - high
     - The router was redesigned and reviewed again (R1 to R5 below). Negotiation finds a complete routing, and a CP-SAT ILP selects one whole-net candidate for each net and must prove it OPTIMAL. The flow model is gone. ``ubdiff_xor2_1`` now routes in 5 rounds with 43 candidates and a selection that proves OPTIMAL in 0 conflicts (``make bench`` at commit e1e8894).
     - ``tests/test_route.py``, ``tests/test_draw.py`` and the ``make bench`` table in the layout document. Repeatability is covered by ``tests/test_draw.py::test_same_layout_under_two_hash_seeds`` and by ``signoff``'s rebuilt check of the committed LEF.

Found in the sizing study
-------------------------

These cases came out of the sizing study (LVDCSL document). They change sizes and figures, not the plan's stage or clocking, and the study's own runs cover them.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L1
     - The inputs fall in the input window, after ``CLK_N`` has fallen, when A, B and the open tree float. Their falling gates couple the open side's nodes below VSS before ``CLK`` rises (XT of the carry gate's generate tree at -0.19 V at ss with the starting sizes, -0.17 V with the chosen ones), so the open side takes more charge from the rail that stays high than the review's decks showed (their inputs fell while ``CLK_N`` was still high). At the plan's starting sizes 422 of the carry gate's 567 cases at ss evaluated the wrong way, not only the kill-then-generates vector.
     - high
     - Every bench drives the inputs in the input window. The chosen sizes (T1 and T2 at 0.3 um, T7 and T8 at 0.8 um, T3 and T4 at 0.5 um, P3 and P4 at 1.0 um, tree devices at 0.4 um, BIAS near 0.1 V at ss) are correct in every case at tt and ss.
     - The study's coupling run, its levers run and the schematic runs of every cell at both corners (LVDCSL document, "Runs").
   * - L2
     - Both keeper extremes fail. With BIAS at 0 V, or with T7 and T8 at 1.0 um, ``PP_N`` of the carry gate stays high at 1:5. With T1 and T2 at 0.2 um, ``GG`` stays high in 7 cases at 5:1.
     - medium
     - BIAS comes from a reference near 0.1 V at ss instead of a switch, and T1 and T2 stay at 0.3 um.
     - The levers run of the study (LVDCSL document, "Runs").
   * - L3
     - Once a gate has evaluated, B (or A) reaches only VDD less an NMOS threshold through T2 (or T1), so P3 (or P4) stays weakly on. Its header feeds a current into the low rail against T3 (or T4), up to 7.0 uA a gate on the schematic netlists and 11.2 uA on the extracted XOR2 at ss, averaged from 0.9 to 1.15 ns after ``CLK`` rises. It is a slow tail, not a static current. ``signoff``'s DC operating points of the evaluated XOR2 at tt draw 7 to 14 nW in all, and B keeps creeping up through T2 for tens of nanoseconds (see L7).
     - low
     - None for now. The current decays while ``CLK`` is high and the headers are off in standby, so the standby rows are not affected. The figure is stated with each cell's results.
     - The held current of the ``spike`` bench report and the study's schematic runs.
   * - L4
     - The lowest working supply of ``ubdiff_xor2_1`` at ss is 1.10 times twice the larger model threshold, over the stretch bound of 1.0. At tt it is 0.99.
     - low
     - None. The row is a stretch goal and stays a listed miss with its figure.
     - The ``vmin`` bench on the extracted cell in every CI run.
   * - L5
     - The falling rail has a slow tail. The extracted XOR2 at ss reaches VDD/2 483 ps after ``CLK`` but 0.1 VDD only after 910 ps. That tail, not a wrong evaluation, ends the mismatch search and the lowest supply. The carry gate's mismatch limit at ss is 5.05 on its schematic netlist, where all four bits propagate and ``PP_N`` falls under the heavy load, 1 % over the row, and extraction cost the XOR2 a third of its ratio.
     - high
     - None yet. The drawn carry gate is judged on the mismatch row as soon as it is extracted. Wider T3 and T4 (more charge into VSS at precharge entry) and a later sample (a longer evaluation in the phase generator's timing) are the levers to try. Neither has been run against the tail yet.
     - ``tests/test_mismatch_crosscheck.py`` and the study's report run at ss. The extracted carry gate comes with that cell.
   * - L6
     - The three benches do not fit the CI budget once the carry gate is in the library. The study's report run, the same bench code on the three schematic cells, took 2,930 runs and 631 s on 6 workers at ss and 1,958 runs and 414 s at tt, about 1.3 s of one core a run. On 2 cores that is 31 and 21 minutes, against 22 minutes for the whole of ``signoff run`` in the plan's budget. The carry gate takes 2,754 of the runs at ss (567 spike, 1,215 mismatch, 972 lowest supply).
     - high
     - The lowest supply is now searched with the slowest vectors first, stopping a supply at its first wrong batch, with every vector run at the supply that is reported (481 runs at tt on the carry gate and the XOR2, where a full search took about 1,000). With the carry gate in the spike, mismatch and vmin benches, a clean CI run on 2 cores took 25 min for ``signoff run`` (1,476 s in the spec check) and 35 min in all at c358c9a, inside the 60 minutes. The spike bench's 1,296 carry-gate runs are now the largest part, and nothing was skipped to make room.
     - The run counts and times of the study's report runs at 1869b16 (LVDCSL document, "Runs").

Found in characterisation
-------------------------

These cases came out of the characterisation of ``ubdiff_xor2_1`` (characterisation document). They change how the cell is modelled and measured, not its circuit.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - L7
     - The precharge delay grows with the time ``CLK`` has been high, because B (or A) creeps up through T2 (or T1) and T3 (or T4) fights P1 (or P2) harder until ``CLK_N`` rises. A probe that was not kept showed it growing from 3 to 40 ns of ``CLK`` high.
     - medium
     - The Liberty tables hold ``CLK`` high for 20 ns, as ``signoff``'s arcs check does at ``step_ns = 10``, and the document states the spread. Faster clocks precharge sooner than the tables say.
     - ``signoff``'s arcs check at both corners.
   * - L8
     - With ngspice's default charge and truncation tolerances the floating nodes are integrated too coarsely. ``signoff``'s own deck for one precharge point gives 213 ps with the defaults and 252 ps with its tolerances.
     - medium
     - Every characterisation deck sets ``chgtol=1e-16`` and ``trtol=0.15``.
     - ``signoff``'s arcs check at both corners.
   * - L9
     - A ``legal`` expression that names ``CLK`` and ``CLK_N`` leaves ``signoff``'s logic check with one step, and without one it drives both clocks high together, which the gate does not allow.
     - medium
     - The logic check runs on our own vectors in the phase generator's clock order. ``signoff`` then does not simulate setups and holds, so our own cross-check of a setup found by bisection stands in.
     - ``signoff``'s logic check, and ``tests/test_characterise_crosscheck.py``.
   * - L10
     - The characterisation method did not fit the carry gate. The full constraint search over every vector in which a rail falls needs about 14,700 runs a corner, some 2 hours a corner on 2 cores.
     - high
     - The screened method (characterisation document, "Runs"): the vectors in which a rail's late fall or early return can change which side of a stage conducts, found from the trees and merged into classes, the top class searched from a guess, every other class screened with one run at that value, and the other table points searched from predicted values on the same grid. Its run counts, in the characterisation document, are well above the few hundred a corner that the plan aimed at.
     - ``tests/test_characterise_crosscheck.py::test_screened_constraints_against_the_full_search`` (the XOR2 against the full search, every value equal), the search tests in ``tests/test_characterise.py`` and ``tests/test_screen.py``, and ``signoff``'s logic, liberty and arcs checks of ``ubdiff_pg8_1`` in CI.

Found in the symmetry work
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - A1
     - The wires of A and B of ``ubdiff_xor2_1`` were exact mirror images, and so were their devices, but the nets around them were not. ``CLK_N`` coupled 583 aF to B and 172 aF to A, and the outputs 657 aF (``Y_N`` to A) against 531 aF (``Y`` to B). B was 4.4 % heavier than A at tt and 4.2 % at ss, over the row's 2 %.
     - medium
     - The output stage's span is a mirror region (layout document, "Mirror region"). On the XOR2 built with it, A is 4.673 fF and B 4.671 fF at typ, 0.04 % apart, and 0.04 % at slow too (``signoff sim signoff/ubdiff.toml symmetry`` at commit a9cebd0). The carry gate is not routed with mirror regions yet (D6) and stays at 6.52 % on its GG stage, so the row stays pending.
     - The ``symmetry`` bench at both corners in every CI run, and the layout mirror checks of every build (``tests/test_symmetry.py``).

Review of the placement and routing redesign
--------------------------------------------

The redesign of placement and routing was reviewed again against the requirements, the plan, the landed code and the probe figures.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 32 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - Alone in its strip, the carry gate's 14-device generate tree stopped FEASIBLE at 31 columns with a proved bound of 9, although 31 is its least width. Pairwise ordering cannot prove a pigeonhole bound.
     - high
     - The width solve carries a lower bound for each strip from its diffusion graph (one break for each extra chain, one column less for each bare node). The tree, now with its three kill nodes bare, ends OPTIMAL at 28 columns in about 3 s. A cell with more than one output stage is placed in slices (stage block, then its tree alone), each model OPTIMAL.
     - ``tests/test_place.py::test_carry_tree_alone`` and the bound's own tests in the same file; ``tests/test_pg8.py`` places the whole carry gate in slices and its generate tree alone.
   * - R2
     - On the grid the tree's inner nodes are far larger than the sizing sweep assumed. The open side of the kill-then-generates vector holds about 6.4 um2 of junction against under 0.5 um2 in the sweep, which pushes that vector toward the wrong value.
     - high
     - A series node that joins exactly two devices is bare diffusion at one column. The sizing study uses the template's junction areas, and the 81-vector run on the extracted carry gate is the proof.
     - ``tests/test_pg8.py::test_bare_node_junction_is_under_half_a_shared_one`` (0.14 against 0.33 um2 at 0.4 um in Magic's extraction). The 81-vector run on the extracted carry gate is the spike bench in every CI run. At ss some of its vectors miss the sample (finding R6), so the proof is not met yet.
   * - R3
     - The stage block cannot hold P3 and P4 at 1.2 um (the frame check stops at the gate contact row), and a fixed stage has no room for fingers.
     - medium
     - A device wider than its strip is drawn as repeated fingers, mirror-paired, and the stage is generated from each cell's sizes.
     - ``tests/test_pg8.py::test_wide_devices_as_fingers_pass_drc_and_lvs`` builds the XOR2 with P3 and P4 at 1.2 um as two mirror-paired 0.6 um fingers each and runs ``signoff``'s DRC and LVS on it.
   * - R4
     - Limits by count do not make layouts repeatable across solver versions. OR-Tools 9.10 and 9.15 placed xor2 OPTIMAL at 25 columns in different places, and the router's constraint order depended on Python's string hashing.
     - medium
     - OR-Tools and KLayout are pinned to exact versions, checked when the tool starts and named in the first line of every generated view. Sets are sorted wherever they order constraints, nets or shapes.
     - ``tests/test_versions.py`` (a made-up OR-Tools version), ``tests/test_draw.py::test_same_layout_under_two_hash_seeds`` and ``signoff``'s rebuilt check of the committed LEF.
   * - R5
     - Accepting FEASIBLE from selection lets a timeout through, an answer held when the count runs out.
     - medium
     - Selection must end OPTIMAL. Whole-net candidates keep the model small, and the clear round is the hint. The counts are 200 negotiation rounds and 200,000 conflicts. ``ubdiff_xor2_1`` uses 5 rounds and 0 conflicts and ``ubdiff_pg8_1`` 167 rounds and 0 conflicts (``make bench`` at commit e1e8894, see the layout document).
     - ``tests/test_route.py::test_selection_stopped_at_its_count_fails`` and ``test_selection_proves_the_least_cost``.
   * - R6
     - With 30 ps clock ramps the extracted carry gate misses the sample at ss in 11 of 81 vectors at 1:1. Under ``ubdiff_phase_1`` more miss, and the XOR2 misses 1:5.
     - high
     - None yet.
     - The spike and mismatch benches.

Review of the synchroniser and the first block
----------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - ``cla8`` cannot be the first routed block. It needs the input, AND2, output, bias and reset cells, so ``signoff``'s routed check would stay open until all of them exist, and ``cla8`` would never use the next release's drives.
     - high
     - The tool writes a coverage block from the cell list, with every logic row cell in an R0 and an MX row, inputs and outputs on pins, and BIAS and the phases across rows. It is the routed block of every CI run, and ``cla8`` stays the demonstrator.
     - ``tests/test_block.py::test_every_logic_cell_in_an_r0_and_an_mx_row`` and ``test_committed_coverage_is_the_generated_one``; ``signoff``'s routed item in every CI run (routed block document).
   * - S2
     - Power-strap via stacks land on the cells' own Metal2 at the VDD rail. The outputs, clocks and tree tops cross y = 3.78 um on Metal2, the power grid drops its stacks wherever no fixed instance stands, and a 2.2 um strap covers about seven XOR2 columns, so some row shorts a signal to VDD.
     - high
     - Power comes down only into taps, placed FIXED under 0.6 um Metal4 straps before the power grid. The Metal1 rails are written with their nets, not as follow-pins. The tap keeps its 2 sites, because the stack's Metal2 pad is 0.2 um wide and 0.52 um from the next cell's nearest pin track.
     - ``signoff``'s routed DRC and LVS of the coverage block (4 rows, 3 straps in each row).
   * - S3
     - Clock-tree synthesis buffers ``CLK`` (a Liberty clock pin) but not ``CLK_N``, so ``CLK`` falls a buffer delay late at every gate while ``CLK_N`` rises on time, and the precharge gap at the pins goes negative.
     - medium
     - Every phase and BIAS net is dont-touch from the block's constraints on, with no clock tree or repair on them. Our own timing check owns the block's timing.
     - ``make block`` compares the pins on ``CLK``, ``CLK_N`` and BIAS in the netlist and in the final database, and stops when they differ (``tests/test_block.py`` for the comparison itself). The routed non-overlap row waits for ``cla8``.

Found in the repair of documents and tests
------------------------------------------

A fresh clone built every committed view byte for byte, but a reading of the documents against the build and a set of planted changes in a scratch copy found the following.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - Q1
     - The package list in ``pyproject.toml`` left out ``ubdiff.characterise``, so a plain install had no characteriser, and the test that should have seen it only read the list back.
     - medium
     - setuptools finds the packages itself.
     - ``tests/test_package.py``, which runs setuptools' ``build_py`` on a copy of the sources and compares the packages with the source tree.
   * - Q2
     - Three planted changes left the unit tests passing: the supply search over twice the smaller threshold, the A/B percentage without its sign, and a push-out bound ten times looser. The A/B measurement and its entry point had no test.
     - medium
     - Tests with unequal values in both orders and a case just past each bound. The A/B bench runs in a test on a hand-written netlist with known capacitors, which also found that a subcircuit opening with a capacitor line was read as having more ports (fixed).
     - ``tests/test_vmin.py::test_ratio_is_over_the_larger_threshold``, ``tests/test_abcap.py::test_measure_hand_capacitances`` and the other ``main`` tests there, ``tests/test_characterise.py::test_push_out_bound`` and ``test_constraint_judge_reads_every_falling_output``.
   * - Q3
     - A random draw of 8 mutants (seed 20261223) left one alive: the static Liberty writer giving an input pin's ``rise_power`` the fall energy. ``signoff``'s arcs check judges the sum of the two, so it passed.
     - medium
     - A writer test compares each input pin's rise and fall energy with the record.
     - ``tests/test_liberty.py::test_input_energy_of_each_edge``, for the static and the dual-rail writers.
   * - Q4
     - T7 gated by ``Y`` instead of ``Y_N`` in the output-stage template is accepted by the build with its function check, and ``signoff extract`` matches the layout to the rebuilt schematic. After the inputs return high while ``CLK`` is high, both outputs of the XOR2 end near 0.89 V at tt, where one must be high and the other low (``signoff run --only logic`` on a patched copy of commit d8546ae).
     - medium
     - Planted as the ``stage_swap`` fault, aimed at ``signoff``'s logic check, whose vectors return the inputs high before ``CLK`` falls.
     - The ``stage_swap`` fault in the faults check of every ``signoff run``. Since the mirror region (commit a9cebd0) the build refuses the swap before ``signoff``'s logic check sees it, because ``Y`` and ``Y_N`` are no longer images in the region.
   * - Q5
     - The documents held figures that were wrong (the kit's XOR2 area, the router's rounds and candidates, a coupling sum), claims that went beyond what was run, and figures from probes whose scripts were not kept.
     - low
     - Each figure left names the command and commit that made it. Figures from probes that cannot be rerun were removed, and each comparison says what it was made against.
     - A reading of the layout, LVDCSL, characterisation, phase generator and design review documents and the README against the build and the clean-clone CI run at commit f13d391.


Found in the dense columns work
-------------------------------

The dense columns (plan, Template, "Device columns") were built on the branch ``dense-columns``, kept as ``probes/dense_columns.patch``, and did not route. Placement at the rule gaps works: the gap table from the kit's rules is 0.51 um across a contact, 0.395 um across a bare node, 1.02 um across a diffusion break and 0.585 um from the cell side to the first gate, and every model ends OPTIMAL. Routing on the columns that placement gives never clears. The router package and the template interface landed on ``main`` without the new placement, and every drawn cell is unchanged.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D5
     - Negotiation on the dense ``ubdiff_xor2_1`` ends its 200 rounds in conflict at every width tried: 204 elements at 14 sites (its least width), 154 at 15, 308 at 17, 146 at 20 and 158 at 24 sites, against 7 rounds to clear on the landed placement at 25 sites with the same router. Neither the width, nor a local dead end, nor the wire cost explains it. No pair of terminals has every exit of one too close to every exit of the other, even at 14 sites, and flat wire costs fail the same way (223 and 260 elements at 14 and 17 sites). After 40 rounds at 24 sites the clashes left are spread over both halves of the cell, and BIAS leaves its gates in the lower strip for a Metal1 row of the upper half, which points at the entries of BIAS and of the pins on a grid whose columns can lie 15 nm apart. The placement also found three drawing rules that the plan leaves out: a wider device beside a narrower one across a shared contact must stop 0.07 um (Gat.d) short of the narrower gate, the lower NMOS strip's contacts must stop M1.b short of a 0.28 um gate pad, and the side gap needs pSD.c and pSD.d (0.18 um) against a neighbour without pSD or with its own.
     - high
     - Blocked. The cause is not found, so the dense columns stay off ``main`` until a reviewed change of the grid or the frame routes the XOR2. The carry gate's pending rows and the wiring figures stay as they were.
     - ``probes/dense_route.py`` in ``probes/dense_columns.patch`` (the branch ``dense-columns`` at commit 849bbbe, to be applied on commit 54dad3d), which prints the widths, the model times and the negotiation at each width; its ``dead_pairs``, ``clashes`` and ``flat_costs`` give the other figures.
   * - D2
     - The mirror region's first rules contradicted each other: a crossing of ``Y`` centred on the axis is its own image, so the pair rule made it a wire of ``Y_N`` too.
     - high
     - Each output is drawn in the region as two parts, its own left part and the image of the other output's left part, joined above the VDD rail (layout document, "Mirror region").
     - ``tests/test_symmetry.py::test_every_wire_in_the_region_has_its_image`` on the drawn XOR2, the region check in every build, and the ``symmetry`` bench.
   * - D6
     - Negotiation with a mirror region in each slice of ``ubdiff_pg8_1`` does not clear. With the router of commit a9cebd0 it ends its 200 rounds with 118 elements in conflict at the cell's 53 sites, and with 99 and 92 when the slices' trees are widened to make the cell 57 and 65 sites. The clashes left lie in the upper half around the GG tree (``P2`` against ``gg_xt``, ``gg_n2`` against ``gg_xf``, ``GG`` against ``GG_N``), where the four output parts, the tree tops, the clocks and the input pins of each slice all have to be joined. Two changes made on the way helped without clearing it: joining each self-symmetric clock across its axis inside the region, and routing the outside parts longest first. The landed router already needed 167 of its 200 rounds on this cell.
     - high
     - Open. A cell of several slices routes without mirror regions, as before, and ``ab_cap_match`` stays pending on the carry gate. A fix needs more room above the stages (the pins of the outputs and clocks inside the region, on the axis or as image pairs, or a second free row in the upper half), which changes the frame and is reviewed before it is built.
     - ``probes/region_pg8.py SPARE``, which builds the carry gate with a region in each slice and SPARE more sites in each tree, and prints the negotiation's end.


Found in the verification budget work
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 30 20

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - D3
     - The budget could not be met by the plan's methods, and one of them rests on a wrong premise. ngspice's start-up with the kit's OSDI models takes 0.01 s. The 0.10 to 0.12 s that every deck pays is the reading of the MOS corner library, and ngspice reads it again for every deck sourced in one session, so one process for a batch of decks saves nothing (16 carry-gate decks took 9.4 to 9.8 s one process a run and 9.4 to 10.1 s as one batch on one core).
     - high
     - The batch was built, gave bit-identical tables, and was not adopted. It is kept as ``probes/batch_decks.patch``. What cut the time instead: characterisation decks at a largest step of 0.2 ns (characterisation document, "Simulator tolerances"), the screened constraint method (row L10), and the mismatch search running the slowest vectors first and stopping at the first failing batch. The characterisation document gives the measured budget.
     - ``probes/ngspice_startup.py`` for the start-up figures, ``make bench`` rows for each method, and the CI step times in the closing note of the issue.
   * - L11
     - A ranking of the classes by the wrong side's conductance over the right side's misses the worst vector. With only the three highest-ranked classes of each rail and kind run, 32 of the carry gate's other classes were worse at typ, some by far: the setup of ``G3_N`` came out at -400 ps (the end of the range) against -105 ps, and the hold of ``P3`` at 280 against 350 ps, which is not on the safe side.
     - high
     - Every class is screened. A class that fails at the value found is not searched at once, because most of the failures share one worst class; the one with the least margin is searched, and the others are screened again at its value.
     - ``probes/screen_all.py ubdiff_pg8_1 typ`` on a record of commit c387b1f (the ranked method), which printed the 32 classes, and ``tests/test_characterise.py::test_the_least_margin_is_searched_first``.
   * - L12
     - ``signoff``'s arcs check holds each delay to the slowest side state that it finds, and on the 16-input carry gate its search misses the slowest one. It held the ``PP`` fall table (397.9 ps at tt, 60 ps and 6 fF, P3..P0 = 1110) to 293 ps, the delay of P3..P0 = 1000, and the ``GG_N`` fall table the same way. Our own deck with the benches' BIAS fixture instead of a source gives 397.8 ps for the same vector.
     - medium
     - The four items stand in ``signoff/pending`` as ``tool:`` rows. ``make sidestates`` runs every vector in which the output falls at the points that ``signoff`` checks and requires the table to be the slowest within 5 % or 2 ps.
     - ``make sidestates`` in every CI run, and ``tests/test_sidestates.py``.
   * - L13
     - A late fall of ``G3_N`` can stop mattering once the GG stage has latched, so its setup search in the vector chosen first still worked at the failing end of the range (-0.4 ns) and had no value.
     - low
     - A setup search that works at its failing end takes that end as a safe bound, and the characteriser prints it. A hold search that works at its failing end is still an error. The carry gate's final ``G3_N`` setup comes from a worse class at -105 ps, so no table holds the range end today.
     - ``tests/test_characterise.py::test_setup_that_works_at_the_failing_end``.
   * - L14
     - The evaluation slews of the dual-rail outputs run past the library's largest transition of 0.4 ns, which is also the top of every table's slew index. In the records of the clean-clone CI run at commit f71c1a0, the XOR2's falling outputs take 284 to 530 ps at tt and 525 to 971 ps at ss (20 to 80 %), and the carry gate's 306 to 754 ps at tt and 724 to 1,490 ps at ss. A cell driven by such an output is timed beyond its tables. With the carry gate in the Liberty, OpenROAD's ``repair_design`` in the coverage block spun for three minutes and then crashed with signal 11. The same run with the carry gate's transition tables divided by three, or with its output nets marked dont-touch, ends at once.
     - high
     - The coverage block marks the dual-rail outputs dont-touch (routed block document). The slow edge itself is open. It comes from the output stage's regeneration, and a fix (a stronger T3 and T4, or an output inverter) changes the stage, so it is reviewed and rerun through the sizing study before it is built. No ``signoff`` item fails on it today, so it has no row in ``signoff/pending``.
     - ``tests/test_block.py::test_dual_rail_outputs_are_left_alone``, ``make block`` in every CI run, and the transition tables in the Liberty.
   * - L15
     - The searches trust that a verdict changes once over the range, and a hold of the carry gate breaks that. In one class of ``P2`` at tt (P3..P0 = 0010, G3..G0 = 0001) a return of the rail from 391 to 432 ps after ``CLK`` rises, just before the slow ``GG`` stage's output crosses, pushes that output out by more than 10 % (by 0.15 ps past the bound at 391 ps and 6.3 ps at 432 ps), and a return from 438 ps on does not. The hold in the Liberty, 391 ps from another class, is 47 ps short. The screening probe, run again on the record of the screened method, found this one class worse than the chosen vector, which the characteriser's own screening had not.
     - high
     - Open. A hold must be the earliest return after which every later return works, so a search needs either a check of the grid points above its result or a judge that is monotone by construction, for example one that compares the output's whole fall with the reference. No ``signoff`` item simulates the carry gate's constraints, so the miss has no row in ``signoff/pending``, and the Liberty's hold of ``P2`` at tt is not to be trusted until it is fixed.
     - ``tests/test_characterise.py::test_hold_with_a_second_failing_window``, a listed miss (xfail), and ``probes/screen_all.py ubdiff_pg8_1 typ``.

