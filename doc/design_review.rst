Design review
=============

The plan went to reviewers who had no part in it, twice before design work and once after the first cells. Each finding below is a failing case they worked through, with the fix now in the plan and the test or run that covers it. Where the covering part is not built yet, the issue that builds it is named (the issues were filed again after the third review, so the numbers below are the current ones). No limit of the specification was changed.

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
     - The unary source is one series stack and one cascode: three devices on SKY130 (W 1.0 um, two segments of L 16 um, cascode W 1.0 um by L 1.0 um). The simulated SKY130 netlist holds at most 1,200 devices (800 in the first plan, raised in the third plan because a static latch and two buffers take about 16 devices a cell), and the 40-sample Monte Carlo at the extreme corners is a study outside CI. The binary sources repeat the unary segment at the unary width, which takes 31 devices for the three of them on SKY130 against 13 in the plan's count, because a narrower source did not hold its ratio over the corners (see the unit source note).
     - ``tests/test_netlist.py`` (three devices in the SKY130 unary source); the device count and wall time of every block issue; the extracted SKY130 ``trimdac8`` holds 1,132 devices, but one linearity run takes 3 to 11 minutes instead of 30 s, so the linearity rows are not in CI yet (``doc/trimdac8.md``, issue 13)
   * - 2
     - A 5% gradient along the 8-slot rows lets the ``raster`` sequence through the sequence check (INL peaks at -0.43 LSB), while along the columns it reaches -2.0 LSB.
     - high
     - The sequence check applies the gradient along the rows, the columns and the diagonal and fails on the worst.
     - ``make check-sequence`` (part of ``make test``) and the ``raster_gradient`` fault on both kits: ``raster`` fails at -2.46 LSB along the columns of the built grid, and the built sequence passes at -0.24 LSB, after the last two segments of the segmented antisymmetric walk were started from their other end (``doc/sequences.md``)
   * - 3
     - A 10 nA unit at the SKY130 minimum width (0.42 um) becomes an illegal 0.21 um device under the ``half_width_source`` fault, and ngspice stops instead of failing DNL. On SG13G2 half of 0.15 um is below the PCell minimum.
     - high
     - Every unary source is at least twice the kit's minimum width (1.0 um on both kits), so a source at half width is still a legal device.
     - ``tests/test_netlist.py`` (unary width at least twice the minimum); not built yet: the ``half_width_source`` fault, whose target row ``dnl_min`` is not in sign-off while the linearity bench is not listed (issue 13)
   * - 4
     - A fault added before its target row passes cannot turn a pass into a fail, so the faults check fails and the verdict is FAIL.
     - medium
     - A fault is added to a kit's configuration in the same change that makes its target pass on that kit, and its pending row stands until then.
     - the landing of each fault: ``break_before_make`` came in with ``crossing_margin`` met on both kits (issue 11); the others come with issues 12, 13 and 15
   * - 5
     - Node D of the on cells and the long IOUT tracks put about 360 fF on IOUT, which gives about 610 ns of settling against 500 ns.
     - medium
     - IOUT, node D included, has a budget of 200 fF, and IOUT and IOUTB run across the source devices.
     - the ``settling`` row on both kits, met at every corner (worst 382 ns on SKY130, 370 ns on SG13G2), and the ``loading`` bench with the own stretch row ``iout_capacitance``: 171 fF on SKY130 and 123 fF on SG13G2 in a step, after the SG13G2 IOUT rail was moved away from IOUTB (``doc/trimdac8.md``, Dynamic rows)
   * - 6
     - The settling search could find a re-entry into the band after the next clock edge and report about 550 ns. Ending it at the falling CLK edge then hid that edge's kick on the held output, 1.45 LSB on SKY130.
     - medium
     - The search ends at the next rising CLK edge, with the new code held for that period, and an output still outside the band there prints 1000 ns. CLK, data and decoder lines are shielded from IOUT and node D.
     - ``checkercell/measure/settling.py`` searches up to the next rising CLK edge, fails when a measured code is not held, and prints 1000 ns when IOUT is still outside the band there; ``tests/test_settling.py`` holds these cases; the ``settling`` and ``settling_binary`` rows met on both kits with the falling edge judged (``doc/trimdac8.md``, The held output)
   * - 7
     - The SG13G2 mismatch model varies W by 4 nm (one sigma) on every device, which alone gives 2.7% at W 0.15 um.
     - medium
     - The mismatch budget takes every term of the kit's mismatch model, and no SG13G2 source is narrower than 0.3 um (the unary source is 1.0 um, the binary sources 0.5 um).
     - ``tests/test_netlist.py`` (source widths), the characterisation of ``doc/unit_source.md`` and its tests; the ``_mc`` linearity rows, measured outside CI (``doc/trimdac8.md``) and not in CI yet (issue 13)
   * - 8
     - The ring check asked for one polygon with one hole on the contact layer, so a correct guard ring of separate cuts failed.
     - low
     - One closed loop with one hole on the tap diffusion, ``li1`` (SKY130) and metal 1, and the contacts checked by their gaps along the loop.
     - ``make check-rings`` (``checkercell/checks/rings.py``, one loop with one hole on each conducting layer and contact gaps along the loop) and its tests; the ``guard_ring_gap`` fault, caught on both kits (``doc/unary_matrix.md``)
   * - 9
     - A 12 um by 30 um slot in a 6 by 10 grid is about 22,000 um2 on SKY130 before the decoder, bias and guard ring, against the 20,000 um2 stretch row.
     - low
     - The budget gives the expected area (about 28,000 um2 on SKY130, 10,000 um2 on SG13G2). The stretch row stays and prints unmet until the slot shrinks.
     - the ``area`` stretch row, printed by signoff: 38,528 um2 on SKY130 and 44,242 um2 on SG13G2, unmet

Second review
-------------

A second reading of the plan and the specification gave three more cases, and each held. Cases 1 and 3 were checked with the shortest runs that show them. Case 2 was checked by reading the plan only, because ``lsb_cell`` is not built yet. The parts that would carry each case are not built yet, so the rule is written here, each case stands in pending until its part passes it, and the case comes in with that part.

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
     - the power bench and the own row ``power_fast_hot`` of both configurations, met on both kits: 6.30 uW on SG13G2 and 9.57 uW on SKY130, where it first read 11.32 uW and came down by the gated switch buffer, lighter shields on the decoder lines and 40 nA internal bias branches (``doc/trimdac8.md``, Dynamic rows)
   * - 2
     - The binary cells have their own buffer sizing, but the crossing row binds only ``current_cell``. A 1-LSB driver that breaks before it makes at ``slow_hot`` would only be printed, and no other binding row sees it, since settling steps between codes 64 and 192 move unary cells only.
     - medium
     - The crossing bench also runs on ``lsb_cell``, each of its 1-, 2- and 4-LSB cells with its own source weight, and a binding row holds the worst of them to the same margin at every corner.
     - the own row ``crossing_margin_lsb`` of both configurations, met at all three corners on both kits, least margin 304 mV on SG13G2 at ``slow_hot`` (``doc/current_cell.md``)
   * - 3
     - The 40 mismatch samples bind only at ``tt``. With the same seeds, the current mismatch of the SKY130 unary source is 20% larger at ``fast_cold`` than at ``tt`` (0.838% against 0.699% of one source over 200 pairs, ``make characterise``), and 10% larger on SG13G2, so a sample at 0.45 LSB of DNL at ``tt`` can exceed 0.5 LSB at ``fast_cold`` unseen.
     - medium
     - The unit source budget of 0.88% now holds at every locked corner, which took the SKY130 source from two segments of L 14 um to two of L 16 um. The 40-sample study at ``slow_hot`` and ``fast_cold`` is held to the same DNL and INL limits, run on the block that is released, and is a release condition listed in pending until it passes.
     - the unit source study at every corner (``tests/test_characterise.py``); the linearity bench, written and run outside CI (issue 13); not built yet: the study at the extreme corners (issue 17); the pending rows ``study_mc_extremes`` name the case

Third review
------------

The first cells changed the plan. The binary sources repeat the unary segment, so they take 14 slots of one unary source's gate area, and the matrix grows to 6 by 8 active slots inside an 8 by 10 grid with its dummy ring. The changed sections of the plan went to one reviewer, and each finding below was worked with hand calculations and short runs before the plan took the fix. The reviewer also simulated the unit source again with decks written apart from ours and agreed with ``doc/unit_source.md`` within sampling spread (SKY130 unary sigma 0.743% against our 0.699% over 400 pairs, SG13G2 0.570% against 0.568%, compliance and the 1-LSB ratio within 4 mV and 0.01 points), as the review records. We have not run those decks ourselves.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 28 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Moving the 80 extreme-corner Monte Carlo runs a kit into CI rested on a claim that load times had fallen to a third, which did not hold at 1,000 devices (7.9 s against 7.5 s). A 1,008-device SKY130 deck takes about 30 s a run with its 257-point sweep, so the 160 runs would add about 80 CPU minutes, and the SG13G2 line of the CI table counted load time only.
     - medium
     - The 40-sample runs at ``slow_hot`` and ``fast_cold`` stay a study outside CI, run before every release and held by ``study_mc_extremes``. The CI table is rebased on 30 s a linearity run on both kits, about 57 minutes on 2 cores, and the levers that cut cost without touching a row are listed in the plan.
     - the timed linearity runs of the extracted block and the CI table rebased on them (``doc/trimdac8.md``): 3 to 11 minutes a run on SKY130 and 11 to 17 on SG13G2, so the 43 runs a kit do not fit CI and the linearity rows stay pending (issue 13); not built yet: the Monte Carlo study (issue 17)
   * - 2
     - The series links between the pieces of a binary source are slow, high-impedance nodes. The middle link of the SKY130 1-LSB stack has about 160 fF and 0.8 us, and 2.5 fF of CLK coupling moves the 1-LSB current by about 0.28 LSB at every edge, with 0.15 LSB left after 500 ns. No bench saw it, since settling steps between codes 64 and 192 with D[2:0] at 0 and linearity is a DC sweep.
     - medium
     - The links run in tracks of their own between VDD shields and cross CLK and the decoder lines at right angles, and the pieces of one source take neighbouring slots where the placement allows. A settling step between codes 63 and 191 is held to the same 500 ns.
     - the own row ``settling_binary`` of both configurations, met at every corner (worst 385 ns on SKY130, 376 ns on SG13G2); the links run on tracks of their own between VDD shields, and every switching line's coupling to an inner node of a binary source is at most 0.048 fF on SKY130 and 0.029 fF on SG13G2 (``doc/unary_matrix.md``, ``doc/trimdac8.md``)
   * - 3
     - The area estimate came from a 200 um2 slot that is not drawn. The working slot of 12 um by 30 um gives 28,800 um2 for the 80 slots and about 35,000 um2 for the block, against 21,000 um2 in the plan.
     - low
     - The plan gives both ends of the estimate until a slot is drawn, and the 20,000 um2 stretch row prints unmet until then.
     - the ``area`` stretch row, printed by signoff since ``trimdac8`` is laid out (38,725 um2 on SKY130, 50,354 um2 on SG13G2); the drawn slot of ``current_cell`` (issue 11)
   * - 4
     - The sequence check's held figures were those of the old 4 by 8 grid. On the 6 by 8 grid with binary pieces ``raster`` gave 2.26 LSB along the columns, 0.26 LSB along the rows and 1.10 LSB along the diagonal in one trial placement, so a test holding 2.1 LSB would fail or be loosened.
     - low
     - The tests compute the held figures from the placer's table of the built grid and keep a 4 by 8 case of their own.
     - ``tests/test_check_sequence.py`` works the held figures out from the placement table that the build writes, and keeps a 4 by 8 case of its own
   * - 5
     - The next release's floorplan did not follow the new matrix rule. 127 unary slots and 14 binary pieces need 141 active slots, more than a 16 by 8 matrix holds, and about 3,900 devices.
     - low
     - The plan restates the 10-bit floorplan and its cost, and the 10-bit block gets its own review before it is built.
     - the pending row ``release_trimdac10`` and that block's own review

The reviewer's quick Monte Carlo with the measured sigmas and binary ratio errors (2,000 sets of 40 samples) put the worst DNL of a 40-sample set at ``fast_cold`` on SKY130 at 0.39 LSB (median) and 0.47 LSB (99th percentile), against 0.5 LSB. The binary sources are therefore trimmed at ``tt`` until the carry from code 7 to code 8 is within 0.02 LSB with nominal devices. The trim of the segment at VDD of each binary source is in, and the sizing study puts the carry at -0.002 LSB on SKY130 and -0.006 LSB on SG13G2 at ``tt`` and within 0.06 LSB at every corner (``doc/unit_source.md``). The 40-sample sets themselves wait for the linearity bench (issues 13 and 17). The review also found that gradient cancellation with centrosymmetric binary pieces, the 1,200-device ceiling, the dummy-ring and guard-ring checks on the 8 by 10 grid and the need for reltol 1e-6 hold.
