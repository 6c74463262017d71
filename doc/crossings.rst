Corners, crossings and mismatch
===============================

These are the records that run outside CI, because they take longer than
CI's budget. Each gives the command and the commit that made it. The SI
cell, the toggle with C_INT and the comparator are simulated as extracted
from their drawn layouts; the pixel, the column cascode and the kit's cells
as schematics.

Codes over the range
--------------------

``make sweep`` converts twelve currents spread over 100 to 200 nA, none of
them the codes bench's own, at slow_cold and fast_hot, four to a run of the
codes bench from power-up. A fourth run at each corner converts 150, 110,
110 and 150 nA in that order, which tells the first row after power-up
apart from the low end of the range. Commit 4935567; every run finished.
Errors are against the ideal code of each current, clamped as the logic
clamps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Currents (nA)
     - Codes
     - Errors (LSB)
   * - fast_hot
     - 103.1, 128.1, 153.1, 178.1
     - 7, 71, 134, 198
     - -0.94, -0.94, -1.94, -1.94
   * - slow_cold
     - 103.1, 128.1, 153.1, 178.1
     - 8, 72, 136, 200
     - +0.06, +0.06, +0.06, +0.06
   * - fast_hot
     - 111.3, 136.3, 161.3, 186.3
     - 28, 92, 155, 219
     - -0.93, -0.93, -1.93, -1.93
   * - slow_cold
     - 111.3, 136.3, 161.3, 186.3
     - 29, 93, 157, 221
     - +0.07, +0.07, +0.07, +0.07
   * - fast_hot
     - 119.7, 144.7, 169.7, 194.7
     - 49, 113, 177, 240
     - -1.43, -1.43, -1.43, -2.43
   * - slow_cold
     - 119.7, 144.7, 169.7, 194.7
     - 51, 115, 178, 242
     - +0.57, +0.57, -0.43, -0.43
   * - fast_hot
     - 150, 110, 110, 150
     - 127, 25, 25, 127
     - -1.00, -0.60, -0.60, -1.00
   * - slow_cold
     - 150, 110, 110, 150
     - 128, 26, 26, 128
     - +0.00, +0.40, +0.40, +0.00

At slow_cold the errors lie within 0.6 LSB. At fast_hot they run from
-0.9 LSB at 103 nA to -2.4 LSB at 195 nA, which is a gain error of about
1.5 LSB over the range on top of an offset near -0.9 LSB. The comparator
fires 15 ns early there (0.6 LSB). The gain part has not been traced. One
suspect, not yet checked by a run, is the off-leakage of P's VTL switch,
which was widened with its INT partner to 1 um and sees INT's excursion
above VTL across it through the fixed time.
The first row after power-up reads as the later rows at both corners
(127 and 127 for 150 nA at fast_hot, 128 and 128 at slow_cold).

Crossings
---------

``make crossings`` runs each block's shortest bench once at slow_cold and at
three crossings of the specification's ranges, defined in
``crossings/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply
     - Temperature
     - MIM and resistors
   * - slow_cold
     - ss
     - 1.14 V
     - 0 C
     - wcs
   * - ff_hot_low
     - ff
     - 1.14 V
     - 85 C
     - bcs
   * - slow_cold_bcs
     - ss
     - 1.14 V
     - 0 C
     - bcs
   * - fast_hot_wcs
     - ff
     - 1.26 V
     - 85 C
     - wcs

The SI cell, toggle and comparator are their extracted netlists, the pixel,
the cascode and the kit's cells their schematics. The benches pixel, cascode,
si_copy and si_settle ran at commit 4935567; comparator and pcliff ran again
at commit 48ea88f, after the first run found the fault below.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - slow_cold
     - ff_hot_low
     - slow_cold_bcs
     - fast_hot_wcs
     - Limit
   * - si_settling (si_settle), %
     - 0.072
     - 0.065
     - 0.040
     - 0.091
     - at most 0.1
   * - copy_error (si_copy), %
     - -0.138
     - -0.072
     - -0.114
     - -0.085
     - -0.2 to 0.2
   * - select_drop (pixel), mV
     - 38.2
     - 21.8
     - 38.2
     - 17.5
     - at most 50
   * - row_leak (pixel), nA
     - 0.00005
     - 0.190
     - 0.00005
     - 0.191
     - at most 0.3
   * - cascode_rout (cascode), GOhm
     - 173
     - 34.7
     - 173
     - 54.8
     - at least 10
   * - cascode_linearity (cascode), %
     - 0.0004
     - 0.0018
     - 0.0004
     - 0.0011
     - at most 0.05
   * - p_cliff (pcliff), mV
     - 85.3
     - 243.2
     - 65.8
     - 322.4
     - at least 45
   * - trip_point (comparator), mV
     - 471.5
     - 441.3
     - 471.5
     - 487.6
     - 420 to 550
   * - comparator_delay (comparator), ns
     - 17.4
     - -9.1
     - 16.7
     - -17.5
     - -25 to 25
   * - int_leak (comparator), pA
     - 1.3
     - 33.4
     - 1.3
     - 46.5
     - at most 100

Every row is met at every crossing. Three things were found and mended on
the way there:

- Before the comparator was re-drawn, V_M was 414.9 mV at ff_hot_low, below
  the trip-point row's 420 mV (schematic, the first crossing run). The new
  first inverter and replica lift V_M by about 20 mV, and the row is kept at
  that crossing in this record.
- With the comparator extracted, its bench at ff_hot_low stopped with
  "timestep too small" on the input of the NSTEER buffer, a 2 ps node behind
  the bench's 1 kOhm source. The block benches now load each control line
  with its estimated 10 fF wire before the buffer, and the bench runs
  (commit 48ea88f).
- The settling at fast_hot_wcs (0.091 %) is the closest to its limit. The
  row itself is stated at slow_cold only, where it is 0.072 %.

Mismatch
--------

``make mismatch`` runs colmatch and si_copy with 30 fixed-seed samples each
at slow_cold and at fast_hot. si_copy ran at commit 4935567. colmatch ran
there too, but one sample (slow_cold, sample 6) stopped with "timestep too
small" on the NSTEER buffer's output behind the PWL phases' 100 ps edges
from 50 Ohm. The phases now have 1 ns edges, 1 kOhm sources and 10 fF of
wire, and colmatch was run again at commit 3b8a98c with
``signoff sim signoff/dualslope.toml colmatch --corner slow_cold,fast_hot
--samples 30``.

Sigma of the 30 samples at each corner:

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - slow_cold
     - fast_hot
     - Limit
   * - copy_sigma (si_copy), %
     - 0.0086
     - 0.0079
     - at most 0.15
   * - column_sigma (colmatch), LSB
     - 0.134
     - 0.135
     - at most 0.6 (stretch 0.4)

The copy errors of the samples lay between -0.151 and -0.118 % at slow_cold
and between -0.066 and -0.034 % at fast_hot. The column codes lay between
130.57 and 131.12 at slow_cold and between 125.93 and 126.55 at fast_hot.
Both rows hold with a wide margin, and the stretch row too.

The model against the sweep
---------------------------

``make model-records`` runs the model bench at slow_cold and at fast_hot
(its block runs on the extracted core, then the model over the ramp), and
converts each current of the sweep above with the model. The model takes
the co-simulation's control delay of 11.2 ns here, as the code bench has
it, instead of the product's 1 ns. Commit 4e4638b, on the sweep's records
of commit 4935567, whose circuits and layouts are the same.

.. list-table::
   :header-rows: 1

   * - Corner
     - Currents (nA)
     - Transistor codes
     - Model codes
   * - slow_cold
     - 103.1, 128.1, 153.1, 178.1
     - 8, 72, 136, 200
     - 8, 72, 136, 200
   * - slow_cold
     - 111.3, 136.3, 161.3, 186.3
     - 29, 93, 157, 221
     - 29, 93, 157, 221
   * - slow_cold
     - 119.7, 144.7, 169.7, 194.7
     - 51, 115, 178, 242
     - 51, 115, 178, 242
   * - slow_cold
     - 150, 110, 110, 150
     - 128, 26, 26, 128
     - 128, 26, 26, 128
   * - fast_hot
     - 103.1, 128.1, 153.1, 178.1
     - 7, 71, 134, 198
     - 7, 70, 134, 198
   * - fast_hot
     - 111.3, 136.3, 161.3, 186.3
     - 28, 92, 155, 219
     - 28, 91, 155, 219
   * - fast_hot
     - 119.7, 144.7, 169.7, 194.7
     - 49, 113, 177, 240
     - 49, 113, 176, 240
   * - fast_hot
     - 150, 110, 110, 150
     - 127, 25, 25, 127
     - 126, 24, 24, 126

All 16 codes agree at slow_cold. At fast_hot 10 agree and 6 are one count
low in the model, so the model sits a fraction of a count below the
transistors there. Its INL over the ramp, with the product's control delay,
is 0.42 LSB at slow_cold and 0.71 LSB at fast_hot, and no step falls.

The model traces the gain error that the sweep showed at fast_hot. The ramp
block run gives INT's offset against its ideal peak at six overdrives. It
grows from -0.34 mV two codes below the range to -0.85 mV at code 250 at
fast_hot (-0.26 to -0.59 mV at slow_cold), so the pixel's charge falls
short by about 0.48 % of the peak at fast_hot and 0.37 % at slow_cold. It
costs about 1.2 LSB over the range at fast_hot. A capacitance of about
26 fF on P, which follows INT up through the fixed time, would take that
share of the charge from the pixel current. P carries its 10 fF wire
estimate, the cascode's drain and the steering switches, so we take that to
be the cause, but no run has checked it on its own. On the same
runs the comparator fires 11 to 13 ns early on the ramp at fast_hot and 20
to 21 ns late at slow_cold.

Below the range the comparator's first decision after STROBE falls takes
26 ns at slow_cold (11 ns at fast_hot, 16 ns at typical). With the product's
1 ns of control delay that is more than a clock at slow_cold, so the model
converts a current just below 100 nA to code 1 without the flag there,
where 0 with the flag is wanted. The model's ramp starts at code 1 at
slow_cold for that reason (its first transition is to code 2).
