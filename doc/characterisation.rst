Characterisation
================

The Liberty and Verilog views of a dual-rail cell come from our own ngspice runs on the netlist that ``signoff extract`` writes (``build/extracted/CELL.spice``), with the kit's models at the typical corner (tt, 1.2 V, 25 C) and the slow corner (ss, 1.08 V, 125 C, worst-case RC). ``make lib`` runs it after extraction:

.. code-block:: none

   python -m ubdiff.characterise ubdiff_xor2_1 --corner typ
   python -m ubdiff.characterise ubdiff_xor2_1 --corner slow
   python -m ubdiff.characterise ubdiff_xor2_1 --views build/views

The first two write one record a cell and corner (``build/char/CORNER/CELL.json``), and the third writes ``build/views/lib/ubdiff_typ.lib``, ``ubdiff_slow.lib`` and ``build/views/verilog/CELL.v`` from them. ``make views`` copies the three files into ``views/`` for the commit, and ``signoff``'s rebuilt check compares the committed ones with fresh ones in every CI run. Each run is one ngspice process with one thread in its own folder, and a pool keeps the cores busy (``UBDIFF_JOBS`` sets its size).

How the cell is modelled
------------------------

A gate is written in Liberty as an ``ff`` whose ``clear`` and ``preset`` are both ``!CLK``, with ``clear_preset_var1`` and ``clear_preset_var2`` at H. ``Y`` is ``IQ`` and ``Y_N`` is ``IQN``, ``next_state`` is the function and ``clocked_on`` is ``CLK``. Both outputs are therefore high while ``CLK`` is low and take the function when it rises. A cell with several stages, such as the carry gate, has one ``ff`` group a stage, named after its output (``IQ_GG`` and ``IQN_GG``, ``IQ_PP`` and ``IQN_PP``), and its Verilog model one pair of outputs a stage.

.. list-table::
   :header-rows: 1
   :widths: 20 30 50

   * - Pin
     - Liberty
     - Meaning
   * - ``Y``, ``Y_N``
     - ``rising_edge`` on ``CLK``, fall tables only
     - evaluation: the rail whose side conducts falls
   * - ``Y``, ``Y_N``
     - ``preset`` on ``CLK``, ``negative_unate``, rise tables only
     - precharge: the low rail rises when ``CLK`` falls
   * - data rails
     - ``setup_rising`` (fall constraint) and ``hold_rising`` (rise constraint) on ``CLK``
     - a rail may fall until the setup before ``CLK`` rises, and must stay low for the hold after it
   * - ``CLK``, ``CLK_N``, ``BIAS``
     - capacitance only
     - Liberty makes no claim on the clock order (review finding 4)

Both precharge arcs are ``preset`` arcs, ``Y_N``'s too. OpenSTA takes ``clear`` to mean that the pin falls, and drops a ``clear`` arc that only has rise tables without a warning.

The Verilog model is behavioural, with the same clock behaviour. Its ``specify`` block takes the delays from the typical Liberty at a slew of 60 ps and a load of 2.5 fF (table point 1, 1), and the setups and holds at the first point of their tables (20 ps on both pins). Setups are negative, because a rail may still fall a little after ``CLK`` rises. Verilog allows a negative limit only in ``$setuphold``, whose hold is on the same data edge, so the model writes ``$setup`` with the negative value as it is. Icarus accepts it, because it does not run timing checks at all.

Static cells
------------

A static cell with a latch, such as the phase generator, is written with a ``latch`` group from its description (enable, data and preset) and the output functions as given there. Its runs are in ``ubdiff/characterise/static.py``: the delay and transition tables of every arc from CK and PRE over four slews and four loads from 10 to 150 fF (both outputs carry the same load, because each output's delay depends on the other through the feedback), recovery and removal of PRE's release against CK rising by bisection at the two constraint slews, the pin capacitances, three leakage states that the pins alone decide, and the energies. An input pin's internal power is what its edges cost while both outputs stay where they are, because ``signoff`` measures a pin's energy in such states. What an edge spends on moving the outputs goes to the internal power of the output that rises. The phase generator document gives the figures.

A gate with one input and no state (``ubdiff_inv_1``, ``ubdiff_buf_1``) gets the same tables from one run a table point, in which the input rises and falls. Its sense comes from its function, and its two leakage states are the input low and high. Every edge of its input moves the output, so the whole energy of an edge goes to the output's internal power and the input pin carries none.

Runs
----

A run drives the cell the way ``signoff``'s arcs check does at ``step_ns = 10``, one change every 10 ns, so that both see the same history:

.. list-table::
   :header-rows: 1

   * - Time (ns)
     - Event
   * - 0
     - precharge, every input rail high, ``CLK`` low, ``CLK_N`` high
   * - 10
     - ``CLK_N`` falls
   * - 20
     - the false rail of each input falls
   * - 30
     - ``CLK`` rises (the evaluation arcs are measured here)
   * - 40
     - the inputs return high
   * - 50
     - ``CLK`` falls (the precharge arcs are measured here), ``CLK_N`` stays low

Every edge is a straight ramp whose 20 to 80 % time is the slew. The edge that is measured takes the table's slew and every other edge 50 ps, as in ``signoff``'s runs. The output that is measured carries the table's load and every other output 1 fF. Delays run from 50 % to 50 %, and transitions are the 80 to 20 % (fall) or 20 to 80 % (rise) times of the output, with no derating. BIAS is held by a source at the operating point of the benches' fixture (0.164 V at tt, 0.105 V at ss, LVDCSL document, "Bias"). ``signoff`` runs the fixture itself.

.. list-table::
   :header-rows: 1

   * - Table
     - Index
   * - delay and transition
     - slews 20, 60, 150, 400 ps by loads 1, 2.5, 6, 15 fF
   * - setup and hold
     - ``CLK`` slew 20, 150 ps by data slew 20, 150 ps

For each arc we first run every legal vector at one table point (60 ps, 2.5 fF), one run a vector that measures both clock edges of every output falling in it, take the slowest vector of each output and edge, and sweep the whole table for that vector only.

Setups and holds are found on a grid of 256 steps over -0.4 to 1.0 ns (setup) and -0.3 to 1.2 ns (hold), between the 50 % points of the data rail and ``CLK``, with the cell at 2.5 fF. A run works when every output takes its value (the falling rail under 0.1 VDD and the other above 0.9 VDD before the inputs return, and never under 0.5 VDD) and the latest output is no more than 10 % later than with the rail settled early. The margin to that bound steers each search, and every search ends on the working grid point next to a failing one, which is where a bisection from both ends of the range would end.

Not every vector can set a rail's constraint. A late fall or an early return of a rail only matters in a vector where that rail's device, still on, changes which of the tree tops and VSS are joined, and vectors that leave the same devices conducting in the rail's trees act alike. ``ubdiff/characterise/screen.py`` finds these classes from the evaluation trees and ranks them by the conductance that the rail opens on the wrong side over the right side's. The XOR2 has two classes for each rail and the carry gate between 8 and 36. Then, at the first table point (20 ps on both pins):

#. The top class of the first rail is searched from both ends of the range, and the top class of every other rail from that value.
#. Every other class is screened with one run at the value found for its rail. Where some fail, the one with the least margin is searched, and the rest are screened again at its value. The ranking alone is not enough (design review L11).
#. The other three table points take the chosen vector. The two next to the first start from the rail's first value shifted as the first rail's moved, and the far corner from the sum of both shifts.

A setup that still works at the failing end of its range takes that end as a safe bound (design review L13). On the XOR2 the method gives every setup and hold that the full search over every vector gives, in about a third of its runs, which ``tests/test_characterise_crosscheck.py`` checks against the full search's result kept in ``tests/cases``.

Pin capacitance is the charge that the driver gives on a fall and on a rise, over the swing, averaged (BIAS: from its running level to VDD in precharge). Leakage is the power from every source at a DC operating point in the parked state (``CLK`` low, ``CLK_N`` high, every rail high).

Energies are taken from VDD and BIAS, less the parked leakage over the same time. An output's ``fall_power`` is the energy from 0.5 ns before ``CLK`` rises to 2.5 ns after it, in the evaluation run of its table point. Its ``rise_power`` is the energy from 0.5 ns before ``CLK`` falls to 2 ns after it, in the precharge run, less the C V\ :sup:`2` that charges the load. A data rail's energy is that of its own fall in the input window and of its own return while ``CLK`` is high, 0.5 ns before to 2.5 ns after each edge, in a run where the other inputs move half a step earlier. The current that keeps flowing while ``CLK`` stays high (review finding L3) is left out. For the XOR2 at tt it is about 18 fJ more between 2.5 and 10 ns after ``CLK`` rises, at 50 ps and 1 fF.

Simulator tolerances
--------------------

A, B and the open side of the tree float during parts of a cycle and move by charges well under a femtocoulomb. ``signoff``'s own deck for the precharge arc of ``Y`` at 20 ps and 15 fF (a maximum step of 0.5 ns) gives 252 ps with its tolerances (``chgtol=1e-16``, ``trtol=0.15``) and 213 ps with ngspice's defaults, and our deck with a 50 ps maximum step gave 233 ps with the defaults. Every characterisation deck therefore sets those two tolerances, with a maximum step of 0.2 ns. Against a maximum step of 50 ps, the XOR2's record at tt moved by at most 0.16 ps in delay, 0.5 ps in transition and 1.5 % in pin capacitance, and its setups and holds did not move (both records made with the code of commit c387b1f).

The precharge arc and the clock's high time
-------------------------------------------

While ``CLK`` is high, the node under the rail that stays high (B when ``Y`` has fallen) keeps creeping up through T2, so T3 is driven harder. When ``CLK`` falls, P1 has to pull ``Y`` up against T3 until ``CLK_N`` rises and clears B. The precharge delay therefore grows with the time ``CLK`` has been high. A probe that moved the ``CLK`` falling edge of the characterisation's own stimulus showed the delay growing from 3 to 40 ns of ``CLK`` high at both corners, but its script was not kept, so its figures are not given here. The Liberty tables hold ``CLK`` high for 20 ns, as ``signoff``'s arcs check does at ``step_ns = 10``. In a block clocked faster, precharge is quicker than the tables say, and the gap until ``CLK_N`` rises ends the fight in any case.

How ``signoff`` checks it
-------------------------

``signoff``'s logic check drives a dual-rail gate through our own vectors (``vectors`` in ``signoff/ubdiff.toml``): precharge, ``CLK_N`` low, the inputs, ``CLK`` high, the inputs back high, ``CLK`` low (not judged, because the low rail only reaches VDD once ``CLK_N`` has cleared A and B) and ``CLK_N`` high, for every legal vector. A ``legal`` expression that names ``CLK`` and ``CLK_N`` (``CLK ^ CLK_N``, or ``!(CLK & CLK_N)``) left ``signoff`` with a single step and no sequence to judge, and without such a term it drove ``CLK`` and ``CLK_N`` high together, which the gate does not allow. With ``vectors``, ``signoff`` does not simulate setups and holds. Our own cross-check stands in for them (below). It also does not simulate the capacitance of ``CLK_N`` and BIAS, for which no input sequence of its own shows a charge. ``python -m ubdiff.cli vectors CELL`` writes a cell's ``vectors`` entry, and a test keeps the configuration equal to it.

On the 16 inputs of the carry gate, the arcs check samples the side states and misses the slowest one for the falling ``PP`` and ``GG_N`` arcs (design review L12). Those items stand as ``tool:`` rows in ``signoff/pending``, and ``make sidestates``, part of ``make characterise``, runs every vector in which the output falls at the table points that ``signoff`` checks. It requires the table's delay and transition to be those of the slowest vector within 5 % or 2 ps.

Results
-------

The figures below come from the records of the clean-clone CI run at commit f71c1a0, on 2 cores beside another 2-core job on the same machine. The delays are at 60 ps and 2.5 fF for the slowest vector, the setups and holds at 20 ps on both pins for the worst rail, and the energy is that of a fall and a rise of the first output at 20 ps and 15 fF.

.. list-table::
   :header-rows: 1

   * - Figure
     - XOR2 typ
     - XOR2 slow
     - carry gate typ
     - carry gate slow
   * - runs
     - 245
     - 253
     - 1,810
     - 1,839
   * - wall time, 2 cores
     - 42 s
     - 43 s
     - 484 s
     - 470 s
   * - evaluation (``Y_N``, ``GG``)
     - 323 ps
     - 567 ps
     - 538 ps
     - 964 ps
   * - precharge (``Y_N``, ``GG``)
     - 159 ps
     - 196 ps
     - 183 ps
     - 210 ps
   * - worst setup
     - -77 ps (A)
     - -127 ps (A)
     - -61 ps (P0)
     - -94 ps (P0)
   * - worst hold
     - 263 ps (B_N)
     - 497 ps (B_N)
     - 409 ps (G3)
     - 807 ps (P2)
   * - capacitance of ``CLK``
     - 5.40 fF
     - 5.12 fF
     - 12.6 fF
     - 12.3 fF
   * - parked leakage
     - 0.22 nW
     - 0.26 nW
     - 0.54 nW
     - 0.54 nW
   * - energy of a cycle (``Y``, ``GG``)
     - 62.4 fJ
     - 42.9 fJ
     - 133.6 fJ
     - 85.1 fJ

Of the carry gate's runs at typ, 81 are probes, 128 table runs, 129 references, 1,436 setup and hold runs and 36 capacitance, energy and leakage runs.

Budget
------

Every run is one ngspice process, and a run costs 0.50 s of one core on the carry gate at either corner (20 setup decks at commit c387b1f, 2 workers on 2 free cores), of which ngspice's start-up and model reading are a fifth (design review D3). ``make bench`` prints the runs and wall time of each cell's characterisation and of each bench at both corners on 2 cores. The clean-clone CI run at commit e5066e1 took 56.7 minutes on 2 cores with nothing else on the machine: install 16 s, pytest 82 s, lib 1,227 s (of which the carry gate's characterisation 966 s), block 485 s and ``signoff run`` 1,592 s (arcs 1,533 s, spec 1,320 s and logic 966 s side by side). That leaves about 3 minutes of the hour, so the next cell needs a cheaper method first. Its run at commit 3faf0d9, beside other jobs on the machine's other cores, gave the table below. The lowest-supply bench fails at slow because the carry gate already evaluates some vectors the wrong way at the corner's own supply (``signoff/pending``, ``load_mismatch``), so it stops after its first supply.

.. list-table::
   :header-rows: 1

   * - Method
     - Cells
     - typ runs
     - typ wall time
     - slow runs
     - slow wall time
   * - characterisation
     - ``ubdiff_xor2_1``
     - 245
     - 43 s
     - 253
     - 36 s
   * - characterisation
     - ``ubdiff_pg8_1``
     - 1,810
     - 511 s
     - 1,839
     - 532 s
   * - characterisation
     - ``ubdiff_phase_1``
     - 123
     - 43 s
     - 123
     - 45 s
   * - characterisation
     - ``ubdiff_inv_1``
     - 19
     - 1 s
     - 19
     - 2 s
   * - characterisation
     - ``ubdiff_buf_1``
     - 19
     - 2 s
     - 19
     - 2 s
   * - spike bench
     - ``ubdiff_xor2_1``, ``ubdiff_pg8_1``
     - 680
     - 175 s
     - 680
     - 184 s
   * - mismatch bench
     - ``ubdiff_xor2_1``, ``ubdiff_pg8_1``
     - 255
     - 65 s
     - 111
     - 26 s
   * - symmetry bench
     - ``ubdiff_xor2_1``, ``ubdiff_pg8_1``
     - 6
     - 1 s
     - 6
     - 1 s
   * - vmin bench
     - ``ubdiff_xor2_1``, ``ubdiff_pg8_1``
     - 441
     - 114 s
     - 87
     - 24 s (fails)
   * - phase bench
     - ``ubdiff_phase_1``
     - 2
     - 7 s
     - 2
     - 7 s

Cross-checks
------------

``signoff``'s arcs check re-simulates every delay and transition table at one grid point and at sharp bends, the pin capacitances of A, A_N, B, B_N and ``CLK``, the leakage and the energies of every data rail and output. Every one of these items of ``ubdiff_xor2_1`` passed at both corners in the clean-clone CI run at commit f13d391. In that run the energy of a cycle of ``Y`` at tt, 20 ps and 15 fF is 61.14 fJ in our tables and 62.98 fJ in ``signoff``'s own simulation. Setups and holds are not re-simulated there, so ``tests/test_characterise_crosscheck.py`` runs the setup search of A for the schematic XOR2 at tt and then a deck of its own, spelled out in the test without the characteriser's stimulus code, at a four times finer step. With A falling 20 ps before the setup found, the output must be in time, and 30 ps after it the output must be late by more than the bound or wrong. A setup measured on the wrong edge of A should fail the first of these.

Open points
-----------

- The Liberty's energies leave out the current that flows while ``CLK`` stays high after the first 2.5 ns, which grows with the clock's high time as the precharge delay does.
- Only the first table point picks the vector of a constraint. Another vector can be worse at the other three points.
