Dual-slope column converter for IHP SG13G2
==========================================

This IP converts the current of a five-PMOS global-shutter pixel into an
8-bit code, one converter per column of a machine-vision image sensor, on a
1.2 V rail in IHP SG13G2 (sg13_lv and sg13_hv MOS, cap_cmim). The selected
pixel drives 100 to 200 nA down its column. The column integrates that
current minus a copy of a shared 100 nA reference on a 6.4 pF MIM capacitor
for 256 clocks of 40 MHz, then counts the clocks that the copy alone takes
to bring the capacitor back to the comparator's trip point. The code is
256 (I_pix / I_REF - 1). Codes clamp at 0 and 255 with an overflow flag.

Its main figure is column-to-column matching, since any spread shows as
fixed-pattern noise. Every column copies the same master reference into a
switched-current (SI) cell, and the same cell samples and delivers, so its
transistor's mismatch cancels. The capacitor and the comparator's trip point
serve both slopes, so they drop out of the code as well. There is no trim.

Block diagram
-------------

::

   VDDPIX
     |
   [pixel x 128 rows] --COL--> [col_cascode, P pair] --+--> INT   (fixed time)
     (row select low)           (TESTI, TEST)           +--> VTL   (reset, fixed current)
   IREF 100 nA, 0.2 pF --[si_cell]--> N --+--> INT  (fixed time, fixed current until CMP falls)
     parking si_cell on the same line     +--> VTL  (otherwise, unless BUSY)
   [toggle]: N steering, VTL replica, C_INT 6.4 pF on INT
   [comparator]: auto-zeroed inverter chain on INT --> CMP --> code register (control)

A row conversion has three phases. During reset the comparator's first
inverter is shorted, which charges INT to its trip point V_M, while P and N
rest on VTL, a replica of that inverter. In the fixed time P and N move onto
INT, and I_pix minus I_copy charges C_INT. Then P returns to VTL and N alone
discharges INT until the comparator falls, which also returns N to VTL.
The column line never moves, because the row stays selected throughout.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 10 60

   * - Pin
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.14 to 1.26 V analog rail and ground
   * - VDDPIX
     - supply
     - pixel array rail, equal to VDD
   * - IREF
     - in
     - 100 nA master reference on a line of at most 0.2 pF, which counts
       the track and the IREF load of every column on it (see Columns per
       IREF line)
   * - VRST
     - in
     - pixel reset level, from replicas of the transconductor at 190 nA
       that settle every storage node of the array within the global reset
       (see Reset level)
   * - RST, SH, AB
     - in
     - pixel global reset, shutter and anti-blooming: -1.0 V on, VDDPIX off
   * - SEL[r]
     - in
     - row select, low selects
   * - SAMPLE, AZ, STROBE, PSTEER, NSTEER, TEST
     - in
     - control from the logic, each through a kit buffer in the column
   * - TESTI
     - in
     - test current onto the column line while TEST is high
   * - CMP
     - out
     - comparator output, to the control's synchroniser
   * - CODE[7:0], OVERFLOW
     - out
     - each column's code and flag, from the control

Timing
------

The counter clock is 40 MHz. One row takes 776 clocks (19.4 us), so a
128-row frame reads out in 2.48 ms.

.. list-table::
   :header-rows: 1

   * - Phase
     - Clocks
     - Time
     - Control
   * - SI sample of the next cell
     - 160
     - 4.0 us
     - SAMPLE of that cell; the next row is selected
   * - Reset
     - 96
     - 2.4 us
     - AZ (opens one clock before the fixed time); P and N on VTL
   * - Fixed time
     - 256
     - 6.4 us
     - PSTEER and NSTEER; STROBE ends one clock early
   * - Fixed current
     - 264
     - 6.6 us
     - NSTEER until CMP falls

STROBE clamps the comparator's first stage through the fixed time and is
released one clock before it ends, so the stage has left its clamp when the
fixed current starts. A current below the range then falls before the
first synchroniser edge and reads 0 with the flag. The comparator's output
is held high by a latch from AZ until STROBE rises, so N joins INT on
NSTEER's edge. The control's outputs follow each clock edge by about 1 ns.

At power-up the control selects the first row with P on VTL for 20 us,
which charges the column line, and then samples every SI cell three times,
because the first sample from a cold gate only slews its capacitor. After
that one 4 us sample of the next cell follows every row, and a parking cell
holds the IREF line whenever no column cell samples.

What changed from the 0.5 um, 3.3 V design
------------------------------------------

The column follows "A Locally-Adaptive Imager" (P. M. Acosta Serafini, MIT,
1998), Sections 2.2 and 3, which was built in a 0.5 um, 3.3 V process.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Then
     - Now
     - Why
   * - 1 uA reference
     - 100 nA
     - power, and a capacitor that fits the pitch at 1.2 V
   * - 6.55 MHz counter clock
     - 40 MHz
     - row time, with one SI sample per row
   * - 22 pF MOS capacitor
     - 6.4 pF cap_cmim
     - linear, and the 120 mV swing still holds at the bcs corner
   * - comparator trip near 1 V
     - inverter chain re-centred near 0.47 V
     - the lower NMOS threshold, and headroom for P and N
   * - thin-oxide SI cell
     - sg13_hv_nmos memory transistor, sg13_hv_pmos switches, MIM on the
       gate
     - a thin-oxide gate leaks percents of the copy within a frame when hot
   * - thin-oxide pixel
     - every pixel device sg13_hv
     - the storage node must hold its level through a 2.5 ms readout
   * - switches driven between the rails
     - RST, SH and AB driven to -1.0 V when on
     - a thick-oxide PMOS switch has no gate drive at the storage level
       (0.26 to 0.6 V) from a 0 V gate
   * - sampling between frames
     - one 4 us sample after every row
     - one IREF line then serves up to 103 columns within a 2 ms refresh

Electrical characteristics
--------------------------

Every figure below comes from the CI run (``.ci/run``) on a clean clone of
commit 1cb9440, which runs ``signoff run signoff/dualslope.toml``. The
corners are typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.14 V, 0 C, MIM and
resistors wcs) and fast_hot (ff, 1.26 V, 85 C, bcs). *Worst* is the value
furthest toward the limit over the corners run, at the corner named. The
source says what was simulated. "Extracted core" means that the SI cell,
the column cascode with its P pair, the toggle with C_INT and the
comparator are their netlists extracted from the layout, with the pixel and
the kit's cells as schematics. N is drawn whole and extracted with the SI
cell and the toggle, which abut. The other wires between the four blocks are
not drawn. They are the column netlist's estimates, each a capacitance to
VSS set for a core shorter than the 498.5 um drawn, and every figure on the
extracted core rests on them. Several fall short of their routes in the
drawn core. The route below is the pin-to-pin length in the floorplan, with
the control entering at the bottom edge from its buffers and CMP running
down to the synchroniser there. The track figure takes one isolated
minimum-width (0.2 um) Metal4 track of that length at the kit's
maximum-corner Magic coefficients (9.736 aF/um2 area and 31.977 aF/um
fringe per edge, 65.9 aF/um), which is a lower bound for a real route:

.. list-table::
   :header-rows: 1

   * - Net
     - Estimated wire
     - Route in the drawn core
     - Isolated track
   * - SAMPLE after its buffer
     - 15 fF
     - 5 um
     - 0.3 fF
   * - NSTEER after its buffer
     - 15 fF
     - 141 um
     - 9.3 fF
   * - AZ and STROBE, each after its buffer
     - 15 fF
     - 410 um
     - 27 fF
   * - PSTEER after its buffer
     - 15 fF
     - 457 um
     - 30 fF
   * - TEST after its buffer
     - 10 fF
     - 457 um
     - 30 fF
   * - INT and VTL, from the toggle's top to the comparator and cascode
     - 10 fF
     - about 60 um
     - 4 fF
   * - CMP, from the comparator to the toggle and the synchroniser
     - 10 fF
     - 441 um
     - 29 fF
   * - BUSY, from the SI cell to the toggle
     - none
     - 130 um
     - 8.6 fF

So AZ, STROBE, PSTEER, TEST and CMP carry between a third and a little over
half of even an isolated track, and BUSY carries nothing. The figures have not been run with
the route values. The pin positions are those of the layouts of commit
1cb9440.

"Co-simulated control" means the control's RTL in Icarus through d_cosim,
with its outputs 1 ns after each clock edge as the product's flip-flops give
them. "Model" means the real-number model with its figures from block runs
on the extracted core at that corner. Mismatch rows are the sigma of 30
fixed-seed samples at typical.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 12 26

   * - Parameter
     - Limit
     - Worst
     - Corner
     - Source
   * - Code error at 110 nA
     - within ±3 LSB
     - -0.6 LSB (to +0.4)
     - typical
     - extracted core, co-simulated control
   * - Code error at 150 nA
     - within ±3 LSB
     - +1.0 LSB (to 0)
     - slow_cold
     - extracted core, co-simulated control
   * - Code error at 190 nA
     - within ±3 LSB
     - +0.6 LSB (to -0.4)
     - slow_cold
     - extracted core, co-simulated control
   * - Whole circuit, worst code error, two columns and two rows
     - 3 LSB
     - 1.34 LSB (0.47 at typical)
     - fast_hot
     - extracted core, co-simulated control
   * - INL over 100 to 200 nA, end-point line
     - 1 LSB
     - 0.12 LSB (0.112 typical, 0.107 slow_cold)
     - fast_hot
     - model
   * - DNL, end-point line
     - none
     - 0.088 LSB
     - slow_cold
     - model
   * - Falling code steps over the ramp
     - 0
     - 0
     - all
     - model
   * - First code transition
     - code 1
     - code 1
     - all
     - model
   * - Share of INT's peak lost as it grows, codes 64 to 250
     - within ±0.12 %
     - 0.098 % (0.045 to 0.060 elsewhere)
     - fast_hot
     - extracted core, ramp block run
   * - Model against transistor codes at 110, 150 and 190 nA
     - 1 LSB
     - 1 LSB
     - typical
     - model and extracted core
   * - Column-to-column code sigma at 150 nA
     - 0.6 LSB (stretch 0.4)
     - 0.061 LSB
     - typical
     - extracted core
   * - Sigma of the copied reference
     - 0.15 %
     - 0.0072 %
     - typical
     - extracted core
   * - SI copy error after a hand-over
     - within ±0.2 %
     - -0.165 % (to -0.103)
     - slow_cold
     - extracted core
   * - SI settling at the end of the 4 us sample
     - 0.1 %
     - 0.062 %
     - slow_cold
     - extracted core
   * - SI copy droop over 2 ms
     - within ±0.05 %
     - -0.0088 %
     - fast_hot
     - extracted core
   * - Integrating swing at 200 nA
     - 120 mV
     - 109.4 mV
     - fast_hot
     - extracted core
   * - Column power
     - 25 uW
     - 22.53 uW
     - typical
     - extracted core, own logic cells as transistors
   * - Input-referred noise, an estimate from .noise
     - 0.7 LSB rms (stretch)
     - 0.387 LSB rms
     - fast_hot
     - extracted core
   * - Smallest phase margin of the feedback loops
     - 60 deg
     - 78.2 deg
     - typical
     - extracted core
   * - Bias start-up after the supply ramp
     - 20 us
     - 1.71 us
     - slow_cold
     - extracted core
   * - Comparator trip point V_M
     - 420 to 550 mV
     - 471.5 mV (to 487.6)
     - slow_cold
     - extracted core
   * - Comparator delay on the 0.39 mV-per-clock ramp, worst of six codes from 0.5 to 250
     - within ±25 ns
     - 21.9 ns (to -12.6)
     - slow_cold
     - extracted core
   * - CMP high again after AZ opens, before NSTEER rises
     - at least 0 ns
     - 25.7 ns
     - fast_hot
     - extracted core
   * - INT leakage with the first stage low
     - 100 pA
     - 46.5 pA
     - fast_hot
     - extracted core
   * - Margin of P's current above INT's peak at 200 nA
     - at least 45 mV
     - 85.0 mV
     - slow_cold
     - extracted core
   * - Crossing at 150 nA under PWL control, one sample from a preset gate
     - within ±6 LSB
     - +3.8 LSB (to -0.4)
     - slow_cold
     - extracted core
   * - Pixel current change over a 2.5 ms frame
     - within ±0.39 nA
     - 0.68 nA, missed
     - fast_hot
     - schematic
   * - Row select drop at 200 nA
     - 50 mV
     - 38.2 mV
     - slow_cold
     - schematic
   * - Leakage of 127 deselected rows
     - 0.3 nA
     - 0.191 nA
     - fast_hot
     - schematic
   * - Output resistance of the column cascode with its P pair
     - at least 10 GOhm
     - 13.1 GOhm
     - fast_hot
     - cascode extracted, pixel schematic
   * - Pixel current change over P's 120 mV swing
     - 0.05 %
     - 0.0046 %
     - fast_hot
     - cascode extracted, pixel schematic

The noise figure is an estimate, because ngspice has no periodic noise
analysis: it weights the column's .noise over the fixed time by the
dual-slope window and adds the SI cell's noise frozen at the end of its
sample and the auto-zero kT/C on C_INT. The pixel retention row stays open
after three recorded attempts, as the application notes explain.

In the code bench 200 nA reads 255 with the flag at typical and slow_cold,
and 255 without it at fast_hot, where its crossing falls in count 255
itself. The codes of that run for 110, 150 and 190 nA are 25, 128 and 230
at typical, 26, 129 and 231 at slow_cold, and 25, 128 and 230 at fast_hot.

The control
-----------

The control's self-checking benches pass in Icarus and Verilator with no
failure, and its reset test in Icarus finds no unknown output. Taken
through the kit's OpenROAD flow with 8 columns, at 40 MHz with a 5 % derate
at the slow and fast Liberty corners, it routes with no violation, and its
worst setup slack is 4.58 ns (slow) and hold slack 0.091 ns (fast), from the
same CI run. The routed block has 767 standard cells on a 30,714 um2 core.

Plots
-----

.. figure:: plots/transfer.png

   Model codes over the ramp at typical with the transistor codes of the
   code bench at each corner (top), and the model's INL against the
   end-point line (bottom).

.. figure:: plots/column_spread.png

   Codes of 30 columns under mismatch at 150 nA, typical, extracted core.

.. figure:: plots/si_settling.png

   SI settling error at the end of the 4 us sample, after a neighbour that
   sampled 3 nA high or low, at slow_cold, extracted core.

.. figure:: plots/comparator_delay.png

   Comparator delay from the model's ramp block runs against the ideal
   code at INT's peak. The points below code 0 are decisions after STROBE's
   release with INT already below V_M, counted from the start of the fixed
   current, so a negative delay falls in the fixed time's last clock.

.. figure:: plots/core.png

   The drawn core: SI cell at the bottom, the toggle with C_INT, the
   comparator, and the column cascode with its P pair at the top, 20 um
   wide and 498.5 um tall.

The plots are made by ``make plots REPORT=<run folder>`` (``scripts/plots.py``
and ``layout/core_plot.py``) from the run folder of that CI run.

Application notes
-----------------

Pixel drive rail
   RST, SH and AB are on at -1.0 V and off at VDDPIX, so the sensor's row
   driver needs a -1.0 V rail and drivers that can swing below ground. Those
   drivers are not part of this IP. The benches drive these lines from
   ideal levels through 1 to 2 kOhm.

Reset level
   With RST on, every storage node of the array (255 fF each) hangs on VRST,
   and VRST must settle them all at the reset level within the global reset.
   At power-up the rail ramp lifts each node through its MIM, and that
   charge has to be pulled back before the shutter opens. A single replica
   of the transconductor at 190 nA is too weak for this. With it, VRST and
   the storage nodes are still moving when the shutter opens, and a reset
   pixel then reads far above the range (Design failures, "Reset level not
   settled after power-up"). The benches drive VRST from fifty replicas in
   parallel at 190 nA each (9.5 uA in all), with an 80 x 80 um MIM from VRST
   to ground. The largest load that drive has been simulated with is the
   whole-circuit bench's two columns of 128 pixels.

Columns per IREF line
   Every SI cell must be sampled again within 2 ms, and one cell is sampled
   per row of 19.4 us, so one IREF line serves at most 103 columns (1.998
   ms). The line's 0.2 pF counts its track and the IREF load of every column
   and of the parking cell. Each SI cell puts 0.55 fF of wiring on IREF
   (Magic's extraction by ``signoff extract signoff/si_cell.toml si_cell``,
   SI cell as drawn in commits 76ec145 and 1cb9440), and its sample switch's
   source adds about 0.35 fF (an estimate from the kit's zero-bias junction
   and overlap parameters for the drawn source of 0.204 um2 and 1.88 um).
   That makes about 0.9 fF a column. A line therefore serves the fewer of
   103 columns and as many as fit in 0.2 pF with its track, and 103 columns
   with their parking cell leave about 0.1 pF for the track. With 103
   columns on a track that is 0.2 pF by itself (0.29 pF in all), the SI
   settling at slow_cold comes to 0.097 %, with almost no margin left
   (si_settle with a 0.29 pF line, cells of commit 1cb9440, run outside CI).
   A wider array uses several lines, each with its own 100 nA reference and
   parking cell.

SI settling and N
   N runs from the SI cell's cascode to the toggle's N pair inside the two
   cells. The toggle abuts the SI cell's top edge and their N risers meet
   there, so N's wiring is extracted with them (6.6 fF in the SI cell and
   1.8 fF in the toggle, ``signoff extract`` on commit 1cb9440). The
   settling figure holds with three SI cells on the 0.2 pF IREF line (the
   cell under test, a neighbour and the parking cell). It reads 0.062 % at
   slow_cold against 0.1 % (extracted core, CI run of commit 1cb9440), and
   0.083 % at the fast_hot_wcs crossing (``signoff sim
   crossings/crossings.toml si_settle --corner fast_hot_wcs`` on the same
   commit). A block placed between the SI cell and the toggle would add wire
   on N. Each fF there costs about 0.0022 % at slow_cold (si_settle with 10
   and 24.2 fF on N, cells of commit 61ca211).

SI copy error and N
   The copy bench reads the copy through an ammeter at the SI cell's N pin
   while INT falls, so N's wiring inside the SI cell draws part of the
   current there and counts as copy error. In the column N joins INT
   through the fixed time and the fixed current, so that wiring adds to
   C_INT in both slopes and drops out of the code, and the bench's figure
   is pessimistic by that share (an analysis, not simulated apart). With N
   drawn up to the toggle, the copy error at slow_cold reads -0.165 % (CI
   run of commit 1cb9440) against -0.137 % before. On the cells of commit
   61ca211, 4.45 fF added on the SI cell's side of the ammeter moved it
   from -0.137 % to -0.201 % (``signoff sim signoff/dualslope.toml si_copy
   --corner slow_cold --samples 0``).

Frame time
   A 128-row frame reads out in 2.48 ms at 40 MHz. The pixel's storage node
   must hold its level for that long after the global shutter closes.

SI droop
   A copy held for 2 ms moves by -0.0001 % at typical, -0.0040 % at
   slow_cold and -0.0078 % at fast_hot, against 0.05 % (``si_hold``, SI cell
   extracted; run with ``signoff sim signoff/dualslope.toml si_hold --corner
   typical,slow_cold,fast_hot`` from the working tree just before commit
   4e4638b, with the SI cell drawn as at commit 76ec145 and 10 fF on N). In
   the CI run of commit 1cb9440, with N drawn up to the toggle, it moves by
   -0.0088 % at fast_hot.

Pixel retention
   The stored level of a pixel at 148 nA droops by 0.0017 mV/ms at
   typical, 0.0074 mV/ms at slow_cold and 0.18 mV/ms at fast_hot
   (``pixel_hold``, schematic, the same command and working tree; the CI run
   of commit 76ec145 gives the same 0.68 nA at fast_hot). Over a 2.5 ms
   readout its current moves by 0.007, 0.033 and 0.68 nA. At fast_hot that
   is more than one LSB (0.39 nA), a row that stays open: the current moves
   about 0.27 nA/ms there, so one LSB is reached after about 1.4 ms, the
   first 74 rows of a frame. At typical and slow_cold the whole frame holds
   within a tenth of an LSB. The leakage comes from the junctions of the
   switch drains on the storage node.

MIM area
   A column holds 4,740 um2 of MIM in its core (C_INT 4,256, C_G 307, the
   two well and bias holds 128, the comparator's coupling 49) and 21,760 um2
   in its 128 pixels, summed from the drawn blocks (the column cascode holds
   none) and the pixel schematic, whose MIM is unchanged since commit
   51581a9. The kit's recommended total MIM area per chip (rule MIM.gR,
   174,800 um2) is therefore reached at about 7 columns, and any wider
   array exceeds it.

VDDPIX against VDD
   The pixel current follows VDDPIX: at 193 nA it moves 0.18 nA (0.45 LSB)
   for 10 mV of VDDPIX above VDD, with VRST made from VDDPIX (``pixel``
   with ``--at vddpix=1.19,1.2,1.21``, typical, schematic, commit 6af094f).
   The two rails should be one supply, or track within a few mV.

Bottom of the range
   STROBE is released one clock before the fixed time ends. A current below
   100 nA then makes the comparator fall before the first synchroniser edge,
   and the code is 0 with the flag; the model's first transition is to
   code 1 at every corner (model bench, core extracted, CI run of commit
   1cb9440). Code 0 always carries the flag, so 100.0 to 100.39 nA also
   reads as underflow. When INT sits within a few mV of V_M at STROBE's
   release, the first stage's swing lifts INT by up to about 0.3 mV, which
   shows as a small positive offset of the lowest codes.

Gain and offset
   The P steering pair sits at the cascode's drain, so little charge leaves
   INT with P at the end of the fixed time: INT's offset falls by 0.045 to
   0.098 % of the peak's rise from code 64 to code 250 over the corners
   (ramp block runs of the same CI run), against about 0.4 % when the pair
   sat in the toggle. Taken from code 1.5 instead, the fall is 0.105 to
   0.146 %, the most at fast_hot, because the lowest codes also carry the
   positive offset of STROBE's release. AZ's coupling onto INT is 0.018 fF after extraction.
   The code errors at 110, 150 and 190 nA lie within -0.6 and +1 LSB at
   every corner at the product's control delay.
