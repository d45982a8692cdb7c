Routed block
============

A library is only real once a router can use it, so every CI run places and routes a block that holds every row cell. The demonstrator ``cla8`` needs cells that are not built yet, so this block is a coverage block that ``ubdiff.block`` writes from the cell list. ORFS places and routes it from the installed flow, on a platform that the build writes from our own views, and ``signoff``'s routed check runs DRC and LVS on the result.

Platform
--------

``make lib`` (and ``make block``) writes the platform under ``build/platform/ubdiff/``. It is made of our views and a few scripts of our own. The kit's files are read where they are.

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - Item
     - Source
   * - technology LEF
     - the kit's ``sg13g2_tech.lef``, read in place under ``PDK_ROOT``
   * - cell LEF
     - our site and row cell LEFs from ``views/lef``, merged into one file
   * - Liberty
     - ``views/lib/ubdiff_typ.lib``
   * - GDS
     - ``build/gds``
   * - tracks
     - Metal1 to Metal5 on x = 0.24 + 0.48 k um (the pin tracks) and y = 0.42 k um, which holds BIAS at y = 2.10 um and 5.46 um
   * - taps
     - ``ubdiff_tap_1`` centred under every strap in every row, placed FIXED before the power grid
   * - power grid
     - Metal1 rails written with their nets (VSS every 7.56 um from the row edge, VDD 3.78 um above it), and 0.6 um Metal4 straps of VDD and VSS 27.84 um apart, joined to the rails by via stacks
   * - RC and layer map
     - the kit's ORFS ``setRC.tcl`` and GDS layer map, read in place

The rails are not follow-pins, because follow-pins would put VDD on the top edge of an R0 row, which is VSS on our site. The straps land only in taps. The tap is 2 sites wide and has no Metal2, and the via stack that the power grid draws into it has a 0.2 um by 0.72 um Metal2 pad, 0.52 um from the nearest pin track of the next cell, so the tap did not need to grow for 0.6 um straps.

The strap pitch is set by the widest cell. A row holds two segments of 56 sites between three taps, which takes the carry gate (53 sites), and every transistor is then within 13.4 um of a tap, under the kit's latch-up distance (LU.a, 20 um), which the platform writer checks.

Coverage block
--------------

``block/coverage`` holds the generated netlist, constraints, placement and ORFS configuration, each naming its generator in its first line. ``tests/test_block.py`` compares them with a fresh generation. Every logic row cell is placed twice, once in an R0 row and once in an MX row, and the tap and fill cells come in through the flow. Every input comes from a top-level pin and every output goes to one. ``CLK``, ``CLK_N`` and BIAS come from their own pins and reach all four dual-rail gates, across rows and past the cells that have no BIAS.

The phases and BIAS are marked dont-touch, so no clock tree, buffer or repair touches them, and ``make block`` checks after routing that these three nets join the same pins as in the netlist. The coverage instances are marked dont-touch too, after their supply pins are joined, because the floorplan's timing repair removed the two buffers. The rails of every dual-rail output are marked dont-touch as well, because a pair's rails must stay matched and because OpenROAD's ``repair_design`` spun for three minutes and then crashed (signal 11) on the carry gate's output nets, whose evaluation slews run past the library's largest transition (design review L14).

What the flow refused
---------------------

.. list-table::
   :header-rows: 1
   :widths: 45 55

   * - Refusal
     - Fix
   * - the floorplan's timing repair found no buffer (RSZ-0022)
     - ``ubdiff_inv_1`` and ``ubdiff_buf_1`` were added to the library, drawn and characterised on the static template
   * - detailed placement found no room for the carry gate, the phase generator and the XOR2 between taps 10 um apart
     - the strap and tap pitch follows the widest cell (two 56-site segments in each row)
   * - the power grid made no VSS rail and dropped the VSS strap as floating (PDN-0213, PDN-0200)
     - the Metal1 rails are extended to the boundary, so that the rails on the core's edges are kept
   * - global placement over-filled the core with port buffers (GPL-0301)
     - ports are not buffered in the coverage block
   * - the GDS merge found no layer map
     - ``PLATFORM`` names the kit, whose layer map the flow reads in place, and ``PLATFORM_DIR`` is ours
   * - the routed block failed LVS: every coverage instance had its supply pins open
     - the instances are marked dont-touch only after the global connection, which leaves untouchable instances out

Open points
-----------

- ``cla8`` is not built yet, so the routed block does not yet show the demonstrator's delay lines or its timing.
- The block is routed with the typical Liberty only.
