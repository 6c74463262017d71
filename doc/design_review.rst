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


Review of the first cut
-----------------------

The landed first cut was read against the specification by reviewers who
had no part in it: one in the circuits, one in the benches and CI time, one
in the logic, tests and documents. They ran short decks of their own at one
corner each. Each row gives one of their cases with its fix and the run or
test that now covers it. Figures are from the schematic unless the row says
otherwise, and the crossings and sweeps named here are recorded in
"Corners, crossings and mismatch".

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 16
     - The whole circuit at slow_cold never finished (1.7 s of CPU per time
       point with 252 separate dark pixels), so the row at every corner
       was unshown, and CI took 39 minutes.
     - blocks
     - Each column's dark rows are one pixel instance whose devices carry
       the row count. With 127 separate instances the codes bench at
       typical gives the same codes (25, 128, 230, 255), and the 127-row
       leakage agrees (1.03 against 0.99 pA at typical, 0.1949 nA at
       fast_hot). Benches save only the vectors that their measures read,
       and the power bench clocks the logic cells through three short
       windows in place of a whole row.
     - ``top`` at three corners in CI; CI's wall time and CPU in the README
   * - 17
     - The P steering switch (0.5/0.13 um) lets P's current fall once INT
       nears 0.57 V at slow_cold, close above INT's peak at 200 nA, and the
       trip-point row does not guard it.
     - breaks
     - The P pair is widened to 1/0.13 um. The ``pcliff`` bench sweeps INT
       with P steered onto it from the column's double cascode and finds
       where P's current has fallen by 0.05 %, and the row ``p_cliff``
       holds that level at least 45 mV (3 sigma of the switch's threshold)
       above INT's peak at 200 nA. The first-cut size gave 71 mV in this
       bench at slow_cold (the reviewers' own deck had placed the cliff
       lower). The new size gave 104 mV at slow_cold; after V_M was
       re-centred about 20 mV higher for the comparator, it gives 85 mV at
       slow_cold (CI run of 4a87d31, core extracted) and 66 mV with ss
       devices and bcs MIM (crossings record).
     - ``pcliff`` (row ``p_cliff``), at the crossings too
   * - 18
     - The SI copy freezes about 0.1 % of sampling noise at every sample
       (0.35 to 0.47 LSB at 150 nA), and the noise row left the held cell
       out.
     - margin
     - The noise bench adds the cell's noise frozen at the end of its
       sample (.noise at the gate in the sampling state, referred through
       gm) and the auto-zero kT/C on INT. The cell was re-sized along the
       noise against settling line (M1 2/20 um, C_G 18.6 x 16.5 um, which
       fits the column). The minimum is flat: at 0.07 % settling the frozen
       copy error stays within 2 % of 0.094 % for M1 widths of 1.5 to
       2.5 um, so the term falls only from 0.375 to 0.359 LSB at typical
       on the schematic. In the CI run of 4a87d31, core extracted, it is
       0.355 LSB at typical and the total 0.364 (0.388 at fast_hot).
     - ``noise`` (row ``noise``, stretch), ``si_settle``
   * - 19
     - The SI droop row claimed three recorded attempts, and the records
       held one.
     - margin
     - Both named attempts were made at fast_hot. A smaller drain diffusion
       on the gate gave -0.044 to -0.059 % (no help). The switch well held
       at a replica of the gate level gave -0.002 % on the schematic and
       -0.008 % extracted (CI run of 4a87d31), so the row is met and kept.
     - ``si_hold`` (row ``si_droop``)
   * - 20
     - Logic and test checks that cannot fail: a never-resampled cell, a
       missing 255 clamp, a counter start off by three counts, a
       synchronous reset on the gated clock, a missing AZ lead, and a top
       bench that takes the first error or drops the sign.
     - blocks
     - ``refresh_tb`` counts every open interval to the end of the run and
       checks which cell follows each row. ``control_tb`` converts 200.5
       and 201.5 nA and expects 255 with the flag, and centres its window
       (plus or minus 0.5) on its model's offset of one count. The reset
       test drops rst_n with the clock still, and STROBE and AZ are checked
       at the rising edge. The top bench's worst pick is tested with the
       worst last and negative, in both orders.
     - each case is a patch that ``tests/test_logic_mutations.py`` and
       ``tests/test_top_measures.py`` apply to a copy: 245, 2, 10, 2251
       unknowns, 14 failures, and wrong worst errors
   * - 21
     - The loop bench left out the SI cell's own sampling loop and preset
       a passing 180 degrees.
     - margin
     - ``loops`` breaks the SI loop at the N/NF port pair, and a margin
       that cannot be read prints 0. The SI loop has 86 degrees at every
       corner in the CI run of 4a87d31 (core extracted), and the smallest
       margin of all loops is the second auto-zero loop's 80 degrees at
       typical.
     - ``loops`` (row ``stability``)
   * - 22
     - The comparator bench held INT through an ideal VCVS, and some PWL
       drives had no source resistance.
     - margin
     - The held copy of INT hangs from VTL through 10 kOhm lifted by a
       10 uA bench current, with an equal sink on VTL, and every PWL and DC
       control drive in the benches has a source resistance. The block
       benches of the comparator, the toggle (``steer``) and the P cliff
       still feed N, and the first two also P, from bench current sources
       in place of the SI cell and the cascode; the code and whole-circuit
       benches use the real blocks. The model's ramp runs feed N the same
       way, with the real cascode on P, and the agreement bench compares
       the model with the real blocks.
     - ``comparator``, ``steer``, ``pcliff``, ``ramp`` (in ``model``)
   * - 23
     - The photocurrent source sat inside the pixel subcircuit.
     - margin
     - The pixel brings its photodiode node out (PD), and the benches drive
       it from their own photocurrent source.
     - ``pixel``, ``pixel_hold``, ``top``
   * - 24
     - ``column_logic.sp`` claimed to map ``column_code.sv`` but has no
       clamp and no last-clock load.
     - margin
     - Its header says what it holds and what it leaves out, and that
       leaving them out overstates the switching (3.11 against 2.45 uW in
       a run of the cells alone).
     - ``power``
   * - 25
     - The gate-switch dummy is not half the switch.
     - margin
     - A half-size dummy overcorrects, because the sampling loop takes back
       most of the switch's charge as it opens (-0.208 against -0.169 % of
       copy error at slow_cold). The dummy stays at the minimum 0.15 um,
       with the switch at 0.5 um, and its comment says why.
     - ``si_copy``
   * - 26
     - The MIM area per column reaches the kit's recommended total per
       chip at about 7 columns, not 40, and the pixel current follows
       VDDPIX.
     - margin
     - Both are stated for arrays in the README.
     - ``pixel`` with ``--at vddpix``
   * - 27
     - The README called every figure schematic, but the logic rows are
       RTL.
     - margin
     - The results table marks the logic rows as RTL.
     - README
   * - 28
     - The code benches held only for their own currents at slow_cold:
       other currents stopped with "timestep too small" at the comparator's
       fall, and a failed read kept the previous row's bits.
     - blocks
     - The cause was the benches' relative tolerance of 1e-3, which let
       the solver keep its 10 ns step into the comparator's regenerative
       edge. They now run at 1e-4 with the default gmin. d_cosim's time
       reversal at clock edges, seen in the same sweep, was first avoided
       by an output delay of 10 ns (see case 33 for the product's delay).
       Every bit is preset to a failing value before each read.
     - ``make sweep`` (twelve currents at slow_cold and fast_hot, every run
       finishing); ``tests/test_bench_measures.py`` cuts a run short and
       expects the later rows to fail
   * - 29
     - At fast_hot the codes bench read its first row 1.6 LSB low.
     - margin
     - Converting 150, 110, 110 and 150 nA showed it was the first row
       after power-up, not the low end. The bench lacked the second
       column's SI cell, so the IREF line floated in its turns. The bench
       now has it, and the first row reads as the later ones.
     - ``make sweep`` (the order 150, 110, 110, 150 nA)


Found with the model
--------------------

The model's block runs at the extreme corners showed one case that no
reviewer had raised. Its figures are from ``make model-records`` at commit
4e4638b, with the core extracted.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - At slow_cold a current just below 100 nA converts to code 1 without
       the overflow flag. The comparator's first decision after STROBE
       falls, with INT below V_M, takes 26 ns there, and with the logic's
       1 ns it lands after the first synchroniser edge.
     - margin
     - STROBE now ends one clock before the fixed time, so the first stage
       has left its clamp before the fixed current starts. See case 34.
     - ``model`` bench (row ``first_transition``, code 1 at every corner)


Review of the drawn core, the model and the flow
------------------------------------------------

The drawn core, the benches, the logic, the model, the flow and the
documents were read by reviewers who had no part in them, with short
benches of their own on the drawn core. The figures in the last column are
from the runs named there, with the core extracted, unless a row says
otherwise.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 31
     - The extracted comparator has 2.04 fF from AZ to INT, whose risers ran
       0.6 um apart in one channel. AZ's whole swing reaches INT after the
       auto-zero opens, a constant -1.0 LSB on every code.
     - margin
     - AZ's first-stage gates have a riser of their own right of the first
       inverter, INT's riser runs between the VSS and VDD risers, and VSS
       and VDD tracks shield INT's tracks in the channels it shares. The
       extracted coupling is 0.018 fF (``signoff extract``).
     - ``comparator`` configuration (DRC, LVS, delay); ``codes`` at every
       corner
   * - 32
     - P carries about 27 fF that leave with it at the end of the fixed
       time, a -0.4 % gain error at every corner, 20 fF of it two wire
       estimates. Each fF on P costs about 0.04 LSB at code 230.
     - margin
     - The P steering pair and its break-before-make gates sit at the
       cascode's drain in ``col_cascode``, which is drawn and extracted. P
       is a short local node (3.2 fF of extracted wiring), and the long
       wire belongs to INT and VTL, which see it in both slopes.
     - ``col_cascode`` configuration (DRC, LVS, row ``p_cliff``); ``model``
       bench (row ``peak_loss``, at most 0.12 % at every corner)
   * - 33
     - The code benches ran the control through d_cosim with a 10 ns
       output delay, which adds 0.4 LSB to every code, while the product's
       flip-flops switch about 1 ns after the clock.
     - margin
     - d_cosim runs at 1 ns, with a solver breakpoint 0.5 ns after each
       clock edge so that no step has to be cut back to an edge. The
       agreement bench and the model records use the co-simulation's 1.3 ns
       (1 ns out, 0.3 ns from CMP through its wire and bridge).
     - ``codes``, ``top`` at every corner, ``agree``
   * - 34
     - Below the range the first decision after STROBE falls is Y1's
       recovery from the clamp, 26 to 29 ns at slow_cold, so 98 to
       100.45 nA read code 1 with no flag. The delay row was judged at one
       overdrive with an ideal P.
     - margin
     - STROBE ends one clock before the fixed time. The ramp bench carries
       copies at ideal codes -2, -0.5, 0.5 and 1.5, and the comparator
       bench judges its delay at the worst of six in-range codes (0.5 to
       250) on the drawn cascode. In the CI run of commit 76ec145 the copy
       at code 0.5 falls 6 ns (fast_hot) to 35 ns (slow_cold) into the fixed
       current, and the copy at -0.5 before the first synchroniser edge.
     - ``model`` bench (row ``first_transition``), ``comparator`` (row
       ``comparator_delay``); control bench (STROBE falls a clock before
       PSTEER, with a deliberate test bug that drops the lead)
   * - 35
     - Pixel retention is judged at 149 nA, where the darkest pixel droops
       most.
     - margin
     - Not taken up here. The pixel's storage gate and the darkest-pixel
       judgement are later work, and the row stays on the pending list.
     - ``pixel_hold`` (row ``pixel_retention``, open)
   * - 36
     - colmatch takes CMP's last fall with no window, so a column that never
       converts reads -256.78 and thirty of them pass.
     - margin
     - The fall is searched only in the fixed current, from 13.8 to 20.4 us.
       With no fall there the measure fails and the run is void.
     - stand-in tests of ``colmatch.sp`` (a CMP that falls once before
       STROBE, and a fall late in the fixed current)
   * - 37
     - A conversion near the top of the range at typical stopped with
       "timestep too small".
     - margin
     - The stop came from a 10 ns step into the comparator's regenerative
       edge, as case 28 of the first cut did, not from the dark rows'
       photodiode, which moved by under 10 pV. The codes bench takes steps of
       at most 5 ns. The dark rows' multiplier did not reach the pixel's
       photodiode and MIM, and now does.
     - ``make sweep`` at typical, slow_cold and fast_hot, with 100.2 and
       199.8 nA among its currents
   * - 38
     - CMP is low for 15 to 21 ns after AZ falls, and may still be low when
       NSTEER rises, so that N joins INT late.
     - margin
     - A latch in the comparator, set by AZ and reset by STROBE, holds CMP
       high from AZ until STROBE rises.
     - ``comparator`` (row ``cmp_ready``, CMP high before NSTEER at every
       corner)
   * - 39
     - As the datasheet read, one 190 nA VRST replica, 103 columns on a
       0.2 pF IREF track, or a long N each miss a row.
     - breaks
     - The datasheet states each load.
     - ``si_settle`` and ``top``, at the stated loads only
   * - 40
     - N crossed C_INT, 340 um; so estimated, the settling missed 0.1 % at
       slow_cold.
     - breaks
     - The toggle's N pair sits at the edge abutting the SI cell; N lies
       inside both cells' extractions.
     - ``si_settle`` (row ``si_settling``)
