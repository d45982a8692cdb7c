Phase generator
===============

Every level of a block has one ``ubdiff_phase_1``. It turns the level's clock CK into the two phases that the dual-rail gates need, ``CLK`` (high during evaluation) and ``CLK_N`` (high during precharge), and it keeps them from overlapping at its own output pins. PRE forces the level into precharge.

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - Pin
     - Direction
     - Function
   * - CK
     - input
     - the level's clock, a delayed copy of the block clock
   * - PRE
     - input
     - high forces precharge at once; a release takes effect only while CK is low
   * - CLK
     - output
     - ``CK & !IQ``, where IQ is the retimed PRE
   * - CLK_N
     - output
     - ``!CK | IQ``

Operation
---------

When CK rises, ``CLK_N`` falls first. ``CLK`` rises only once ``CLK_N`` is low at the output pin, so the time from ``CLK_N`` falling to ``CLK`` rising is the input window in which the input cells of level 0 release their rails. When CK falls, ``CLK`` falls first and ``CLK_N`` rises only once ``CLK`` is low at its pin. Both orders are enforced by feedback from the output pins, so they hold whatever the two loads are.

PRE goes through a latch that is set by PRE and cleared only while CK is low (``IQ = PRE | CK & IQ``). An assertion therefore acts at once: ``CLK`` falls and ``CLK_N`` follows one gap later. A release during a CK-high phase leaves that phase in precharge, and the first evaluation comes at the next CK rising edge, so a level never starts with a runt evaluation.

The cell is built from nine static gates, described in ``cells/ubdiff_phase_1.yaml`` on the static template.

.. list-table::
   :header-rows: 1
   :widths: 18 12 40 30

   * - Gate
     - Type
     - Output
     - NMOS / PMOS width (um)
   * - hold, state
     - AOI21, INV
     - the PRE latch (``run`` is low while IQ is set)
     - 0.5 / 1.0
   * - enable
     - NAND2
     - ``stop``, low while CK is high and IQ is clear
     - 0.5 / 1.0
   * - clk_gate
     - NOR2
     - high when ``stop`` is low and ``CLK_N`` is low
     - 0.5 / 1.0
   * - clk_pre, clk_drive
     - INV, INV
     - ``CLK``
     - 2 / 3, then 5 / 8
   * - clkn_gate
     - AOI21
     - high when CK and ``run`` are not both high and ``CLK`` is low
     - 0.5 / 1.0
   * - clkn_pre, clkn_drive
     - INV, INV
     - ``CLK_N``
     - 2 / 3, then 5 / 8

The drivers are sized for the first level of the demonstrator (see the stated load below). The window is the delay of the feedback loop itself (``clk_gate``, ``clk_pre`` and ``clk_drive``), so it needs no delay chain. Sensing ``CLK_N`` before its driver would shorten the window, but then the order at the pins would depend on the two loads being alike.

Layout
------

The static template uses all four diffusion strips: NMOS and PMOS below VDD for the lower half and a second PMOS strip above VDD with the upper NMOS strip for the upper half. Each gate is assigned to a half in the description. A device wider than 1.0 um is split into equal fingers, and the fingers of one device are placed as one piece that shares its source and drain columns. The NMOS and PMOS devices of one gate input sit on the same column, as in any static gate. The cell is 39 sites wide (18.72 um by 7.56 um, 141.5 um2) with 58 transistors, and passes ``signoff``'s DRC, LVS, LEF, extraction and originality checks.

Testbench
---------

``benches/phase.py`` runs the extracted cell at both corners with a CK period of 5 ns. The delay between the demonstrator's levels is not settled, and with it its period, because the carry gate's ``CLK`` to ``GG`` at ss in the slow Liberty (characterisation document, "Results") is longer than the 0.8 ns that a level was planned to take. PRE is high at the start, is released 0.3 ns after a CK rising edge, is asserted 1.5 ns after a later CK rising edge (while ``CLK`` is high) and is released again 0.1 ns after the next CK falling edge, as design review finding 7 asks. The bench stops with an error on any missing, extra or runt pulse, so each release must leave exactly the expected CK-high phases in precharge.

The stated load is that of the first level of ``cla8``, the heaviest generator in the demonstrator. It has 17 dual-rail gates, whose pin capacitances are read from the committed typical Liberty, and 17 input cells on ``CLK_N``.

.. list-table::
   :header-rows: 1

   * - Load
     - ``CLK``
     - ``CLK_N``
     - Made of
   * - stated
     - 119.6 fF
     - 138.7 fF
     - 17 gates at 4.68 fF (``CLK``) and 3.81 fF (``CLK_N``), 17 input cells at 2.0 fF, 40 fF of wiring on each net
   * - light
     - 19.4 fF
     - 17.6 fF
     - the third level, 2 gates and 10 fF of wiring

The input cell pin and the wiring are estimates until ``ubdiff_in_1`` and the routed block exist.

The gaps are taken at 10 % of VDD on both signals, so a phase counts as off only once it is below the NMOS threshold by a wide margin. The window and the delay from CK are taken at 50 %, as the input cell's delay and the gates' setup are.

Results
-------

Figures from ``signoff sim signoff/ubdiff.toml phase`` at commit f13d391 on the extracted netlist, worst over both loads and every CK and PRE edge (the window at the stated load only).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, 1.2 V, 25 C
     - ss, 1.08 V, 125 C
     - Limit
   * - ``CLK`` rising minus ``CLK_N`` falling (``phase.gap_eval_ps``)
     - 166.6 ps
     - 269.8 ps
     - at least 10 ps
   * - ``CLK_N`` rising minus ``CLK`` falling (``phase.gap_precharge_ps``)
     - 161.8 ps
     - 260.3 ps
     - at least 10 ps
   * - CK rising to ``CLK`` rising over the period (``phase.clk_delay_frac``)
     - 0.105
     - 0.170
     - at most 0.25
   * - input window at the stated load (``phase.window_ps``)
     - 277.2 ps
     - 446 ps
     -

With the outputs swapped in the description, ``CLK`` rises 0.60 (tt) and 0.66 (ss) of a period after CK, and the polarity row fails (the ``phase_swap`` fault in the faults check of ``signoff run`` in a clean-clone CI run at commit f13d391).

The Liberty view has the latch as ``latch (IQ, IQN)`` with enable ``!CK``, data ``0`` and preset ``PRE``. CK has combinational arcs to both outputs, PRE a clear arc to ``CLK`` and a preset arc to ``CLK_N``, and PRE's release has recovery and removal limits against CK rising. Some values of the committed Liberty at a 60 ps input slew, which ``make lib`` at commit d8546ae rebuilt unchanged:

.. list-table::
   :header-rows: 1

   * - Arc or limit
     - tt, 30 fF
     - tt, 150 fF
     - ss, 30 fF
     - ss, 150 fF
   * - CK rising to ``CLK`` rising
     - 442 ps
     - 552 ps
     - 705 ps
     - 885 ps
   * - CK rising to ``CLK_N`` falling
     - 218 ps
     - 262 ps
     - 346 ps
     - 417 ps
   * - CK falling to ``CLK`` falling
     - 217 ps
     - 260 ps
     - 338 ps
     - 408 ps
   * - PRE rising to ``CLK`` falling
     - 308 ps
     - 351 ps
     - 492 ps
     - 562 ps
   * - recovery of PRE falling (20 ps CK and PRE slews)
     - 157 ps
     -
     - 248 ps
     -
   * - removal of PRE falling (20 ps slews)
     - -131 ps
     -
     - -201 ps
     -

A release between the removal and the recovery limit (131 to 157 ps ahead of CK at tt) may give a late first evaluation. The input pins load CK with 9.6 fF and PRE with 3.0 fF at tt. The leakage is 1.4 nW at tt and 7.0 nW at ss with CK parked low.

In Liberty, the energy of an edge that moves an output belongs to that output's internal power, and the input pin carries only what an edge costs with both outputs still. We give the whole energy of an edge to the output that rises, because it is the one that draws charge from VDD, and none to the one that falls.

Open points
-----------

- The window is longer than the input cell needs at ss (design review, finding 1), and it adds to the demonstrator's latency once.
- No minimum CK pulse width is stated in Liberty yet, although a CK high phase shorter than the CK-to-``CLK`` delay gives no evaluation at all.
- An assertion of PRE while ``CLK`` is still rising cuts that pulse short. The gates then evaluate partly before they precharge, which is harmless while the block is being reset, but the bench does not run that case.
