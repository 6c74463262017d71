Design review
=============

The plan was reviewed before design work by reviewers who had no part in it,
and a second reading of the plan and the specification added five more
cases. Each row gives the failing case, its severity, the fix (or the reason
for none) and the bench or run that covers it. Severity is *blocks* (a
binding row fails), *breaks* (the function fails in a corner) or *margin*
(a budget is eaten).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The column line (0.3 to 0.5 pF) drains through the cascodes into INT
       after deselect at clock 256, about 60 fC against 2.5 fC per LSB.
     - blocks
     - P and N are separate nodes. P steers to VTL at clock 256 and the row
       stays selected, so the line never moves. The copy is taken with P on
       VTL.
     - ``codes``, ``top`` (full line load)
   * - 2
     - One clock of SAMPLE overlap corrupts the outgoing copy by 2 to 4 %.
     - blocks
     - Break-before-make at the gates: SAMPLE moves between cells on one
       clock edge, inside the outgoing cell's 50 ns sample-switch delay. A
       parking cell holds the IREF line.
     - ``si_copy`` (neighbour and parking cell), ``top``, logic bench
       (exactly one cell samples at any time)
   * - 3
     - Thin-oxide gates cannot hold the SI copy when hot.
     - breaks
     - M1 is sg13_hv_nmos, its gate switch and dummy sg13_hv_pmos, C_G a MIM,
       and each cell is sampled again at most every 2 ms.
     - ``si_hold`` (row ``si_droop``, still open at -0.060 %)
   * - 4
     - The auto-zero switch leaks from INT while the first stage is low.
     - blocks
     - The auto-zero switch is a T-switch whose midpoint is held at VTL.
     - ``comparator`` (row ``int_leak``), ``codes`` at fast_hot
   * - 5
     - Thin-oxide row selects leak 100 times the budget.
     - blocks
     - Thick-oxide row select, 1.6/2 um.
     - ``pixel`` (rows ``row_leak``, ``select_drop``); ``codes`` and ``top``
       carry 127 real deselected rows
   * - 6
     - The column's logic clocked at 40 MHz breaks the power limit.
     - blocks
     - The synchroniser is clocked only in the fixed current, the code
       register once a row.
     - ``power`` (with the column's logic as kit cells)
   * - 7
     - The first row after power-up meets a discharged column line.
     - breaks
     - At power-up the control selects the first row with P on VTL for 20 us.
     - ``top`` (from power-up), logic bench (pre-select length)
   * - 8
     - CI time runs over its aim.
     - margin
     - PWL conversions stop after the crossing, and mismatch rows run at the
       typical corner only.
     - CI's own duration
   * - 9
     - C_INT does not fit the stated height, and arrays pass the kit's MIM
       density guideline at about 40 columns.
     - margin
     - The plan quotes a core near 300 um; the datasheet is to state the MIM
       guideline for arrays.
     - not built yet (layout)
   * - 10
     - The thin-oxide pixel storage node cannot hold its level over a frame.
     - breaks
     - Taken up again as case 11.
     - ``pixel_hold``
   * - 11
     - The held level of a thin-oxide storage node drifts 53 mV/ms at
       fast_hot, while the whole 100 nA range is about 50 mV of storage
       voltage, so a global-shutter frame is lost within a few rows.
     - breaks
     - Every device on the storage node is thick oxide, with RST and SH driven
       to -1.0 V when on, and a 255 fF MIM holds the node. The current change
       over a 2.5 ms frame fell from 147 nA to 0.68 nA, still above one LSB.
     - ``pixel_hold`` (row ``pixel_retention``, open)
   * - 12
     - A pixel below 100 nA after a mid-range row reads as that row's code
       or 255, because the synchroniser holds a stale low.
     - breaks
     - Both synchroniser stages are preset to 1 on the last clock of the
       fixed time, so a comparator that has already fallen still shows a
       fall and the code clamps at 0 with the flag.
     - logic bench (50 nA straight after 150 nA gives code 0 with the flag)
   * - 13
     - One IREF line cannot serve 500 columns: with sampling between frames
       no time is left to convert.
     - blocks
     - One 4 us sample of the next cell follows every row conversion, so a
       row takes 19.4 us and a frame of 128 rows 2.48 ms. One IREF line
       serves at most 103 columns, which the control checks when it is
       built.
     - logic bench (``refresh_tb`` with 103 columns, longest refresh 1998 us)
   * - 14
     - A settling bench that starts from the settled value passes a cell
       that is too slow.
     - blocks
     - ``si_settle`` starts from a real hand-over from a neighbour whose held
       V_GS differs by about 2 mV, in both directions, and compares the held
       current after 4 us with a long sample.
     - ``si_settle`` (row ``si_settling``)
   * - 15
     - N returning to VTL while a neighbour samples pulls the IREF line.
     - blocks
     - The toggle has a third state: N leaves VTL while the SI cell's sample
       switch is closed (the cell's BUSY output), so VTL never reaches the
       IREF line.
     - ``si_copy`` (with the neighbour's toggle)
