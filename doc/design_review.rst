Design review
=============

Before design work the plan went to reviewers who had no part in it. Each finding below is a failing case they worked through, with the fix now in the plan and the test or run that covers it. Where the covering part is not built yet, the issue that builds it is named. No limit of the specification was changed.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The SKY130 netlist would hold about 2,500 devices if each 8-LSB source were eight 1-LSB units with five-segment stacks. ngspice then takes about 74 s to reach one operating point, so 123 linearity runs a kit take hours.
     - high
     - The unary source is one series stack and one cascode: three devices on SKY130 (W 1.0 um, two segments of L 16 um, cascode W 1.0 um by L 1.0 um). The simulated SKY130 netlist holds at most 800 devices, and the 40-sample Monte Carlo at the extreme corners is a study outside CI. The binary sources repeat the unary segment at the unary width, which takes 31 devices for the three of them on SKY130 against 13 in the plan's count, because a narrower source did not hold its ratio over the corners (see the unit source note).
     - ``tests/test_netlist.py`` (three devices in the SKY130 unary source); the device count and wall time of every block issue; the whole-block count with ``trimdac8`` (issue 5)
   * - 2
     - A 5% gradient along the 8-slot rows lets the ``raster`` sequence through the sequence check (INL peaks at -0.43 LSB), while along the columns it reaches -2.0 LSB.
     - high
     - The sequence check applies the gradient along the rows, the columns and the diagonal and fails on the worst.
     - not built yet: the sequence check and the ``raster_gradient`` fault (issue 4)
   * - 3
     - A 10 nA unit at the SKY130 minimum width (0.42 um) becomes an illegal 0.21 um device under the ``half_width_source`` fault, and ngspice stops instead of failing DNL. On SG13G2 half of 0.15 um is below the PCell minimum.
     - high
     - Every unary source is at least twice the kit's minimum width (1.0 um on both kits), so a source at half width is still a legal device.
     - ``tests/test_netlist.py`` (unary width at least twice the minimum); the ``half_width_source`` fault (issue 5)
   * - 4
     - A fault added before its target row passes cannot turn a pass into a fail, so the faults check fails and the verdict is FAIL.
     - medium
     - A fault is added to a kit's configuration in the same change that makes its target pass on that kit, and its pending row stands until then.
     - the landing of each fault (issues 3, 4 and 5)
   * - 5
     - Node D of the on cells and the long IOUT tracks put about 360 fF on IOUT, which gives about 610 ns of settling against 500 ns.
     - medium
     - IOUT, node D included, has a budget of 200 fF, and IOUT and IOUTB run across the source devices.
     - not built yet: the ``settling`` row and the extracted IOUT capacitance (issue 6)
   * - 6
     - The settling search could find a re-entry into the band after the next clock edge and report about 550 ns.
     - medium
     - The search window ends at the next falling CLK edge, and an output still outside the band there prints 1000 ns.
     - not built yet: the settling measurement and its tests (issue 6)
   * - 7
     - The SG13G2 mismatch model varies W by 4 nm (one sigma) on every device, which alone gives 2.7% at W 0.15 um.
     - medium
     - The mismatch budget takes every term of the kit's mismatch model, and no SG13G2 source is narrower than 0.3 um (the unary source is 1.0 um, the binary sources 0.5 um).
     - ``tests/test_netlist.py`` (source widths), the characterisation of ``doc/unit_source.md`` and its tests; the ``_mc`` linearity rows (issue 5)
   * - 8
     - The ring check asked for one polygon with one hole on the contact layer, so a correct guard ring of separate cuts failed.
     - low
     - One closed loop with one hole on the tap diffusion, ``li1`` (SKY130) and metal 1, and the contacts checked by their gaps along the loop.
     - not built yet: the ring check and the ``guard_ring_gap`` fault (issue 4)
   * - 9
     - A 12 um by 30 um slot in a 6 by 10 grid is about 22,000 um2 on SKY130 before the decoder, bias and guard ring, against the 20,000 um2 stretch row.
     - low
     - The budget gives the expected area (about 28,000 um2 on SKY130, 10,000 um2 on SG13G2). The stretch row stays and prints unmet until the slot shrinks.
     - the ``area`` stretch row, printed by signoff (issue 5)

Second review
-------------

A second reading of the plan and the specification gave three more cases, and each held. Cases 1 and 3 were checked with the shortest runs that show them. Case 2 was checked by reading the plan only, because ``lsb_cell`` is not built yet. The parts that would carry each case are not built yet, so the rule is written here and into the reason of the part's pending row, and the case comes in with that part.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Power is judged at the three locked corners only, and the plan's power budget was taken at ff and -40 C. At ff, 125 C and 1.98 V a minimum-length SKY130 inverter leaks 7.8 nA against 3 pA at -40 C (the leakage study of ``make characterise``, ``doc/characterisation/inverter_leakage_sky130.json``). About 215 inverter equivalents of latch, buffer and decoder would then add about 1.7 uA, 3.3 uW, and the block would reach about 11.8 uW against 10 uW. On SG13G2 the same inverter leaks 2.5 nA at ff, 125 C and 1.32 V, about 0.7 uW in all, inside its budget.
     - high
     - The power bench also runs at ff, 125 C and the highest VDD on both kits, as a binding row of our own configuration. SKY130 digital devices are drawn at L 0.25 um (0.21 nA an inverter in the same run) unless that row passes with shorter ones.
     - not built yet: the power bench and its row (issue 6), the digital cells (issues 3 and 4); the pending row of ``spec:power`` names the case
   * - 2
     - The binary cells have their own buffer sizing, but the crossing row binds only ``current_cell``. A 1-LSB driver that breaks before it makes at ``slow_hot`` would only be printed, and no other binding row sees it, since settling steps between codes 64 and 192 move unary cells only.
     - medium
     - The crossing bench also runs on ``lsb_cell``, each of its 1-, 2- and 4-LSB cells with its own source weight, and a binding row holds the worst of them to the same margin at every corner.
     - not built yet: ``lsb_cell`` and its crossing row (issue 3); the pending row of ``spec:crossing_margin`` names the case
   * - 3
     - The 40 mismatch samples bind only at ``tt``. With the same seeds, the current mismatch of the SKY130 unary source is 20% larger at ``fast_cold`` than at ``tt`` (0.838% against 0.699% of one source over 200 pairs, ``make characterise``), and 10% larger on SG13G2, so a sample at 0.45 LSB of DNL at ``tt`` can exceed 0.5 LSB at ``fast_cold`` unseen.
     - medium
     - The unit source budget of 0.88% now holds at every locked corner, which took the SKY130 source from two segments of L 14 um to two of L 16 um. The 40-sample study at ``slow_hot`` and ``fast_cold`` is held to the same DNL and INL limits, run on the block that is released, and is a release condition listed in pending until it passes.
     - the unit source study at every corner (``tests/test_characterise.py``); not built yet: the linearity bench (issue 5), and the pending rows ``study_mc_extremes`` name the case
