Corners, crossings and mismatch
===============================

These are the records that run outside CI, because they take longer than
CI's budget. Each gives the command and the commit that made it. The drawn
blocks are simulated as extracted from their layouts, and the pixel and the
kit's cells as schematics. In the records of commit 76ec145 the drawn blocks
are the SI cell, the column cascode with its P pair, the toggle with C_INT
and the comparator; the older records name their commit, at which the
column cascode was still a schematic.

Codes over the range
--------------------

``make -j 3 sweep`` converts sixteen currents spread over 100 to 200 nA,
none of them the codes bench's own and two of them within an LSB of the
ends of the range (100.2 and 199.8 nA), at typical, slow_cold and fast_hot,
four to a run of the codes bench from power-up. A fifth run at each corner
converts 150, 110, 110 and 150 nA in that order, which tells the first row
after power-up apart from the low end of the range. The control runs at
the product's 1 ns delay, and the core is extracted. Commit 76ec145; all 15
runs finished, in 19.2 minutes of wall time and 56 core-minutes. Errors are
against the ideal code of each current, 256 (I_pix / I_REF - 1), clamped
as the logic clamps.

.. list-table::
   :header-rows: 1

   * - Corner
     - Currents (nA)
     - Codes
     - Errors (LSB)
   * - typical
     - 100.2, 133.4, 166.6, 199.8
     - 0, 85, 170, 255
     - -0.51, -0.50, -0.50, +0.00
   * - slow_cold
     - 100.2, 133.4, 166.6, 199.8
     - 1, 86, 171, 255
     - +0.49, +0.50, +0.50, +0.00
   * - fast_hot
     - 100.2, 133.4, 166.6, 199.8
     - 0, 85, 170, 255
     - -0.51, -0.50, -0.50, +0.00
   * - typical
     - 103.1, 128.1, 153.1, 178.1
     - 8, 72, 136, 200
     - +0.06, +0.06, +0.06, +0.06
   * - slow_cold
     - 103.1, 128.1, 153.1, 178.1
     - 9, 73, 137, 201
     - +1.06, +1.06, +1.06, +1.06
   * - fast_hot
     - 103.1, 128.1, 153.1, 178.1
     - 8, 72, 135, 199
     - +0.06, +0.06, -0.94, -0.94
   * - typical
     - 111.3, 136.3, 161.3, 186.3
     - 29, 93, 157, 221
     - +0.07, +0.07, +0.07, +0.07
   * - slow_cold
     - 111.3, 136.3, 161.3, 186.3
     - 30, 94, 158, 222
     - +1.07, +1.07, +1.07, +1.07
   * - fast_hot
     - 111.3, 136.3, 161.3, 186.3
     - 29, 93, 156, 220
     - +0.07, +0.07, -0.93, -0.93
   * - typical
     - 119.7, 144.7, 169.7, 194.7
     - 50, 114, 178, 242
     - -0.43, -0.43, -0.43, -0.43
   * - slow_cold
     - 119.7, 144.7, 169.7, 194.7
     - 51, 115, 179, 243
     - +0.57, +0.57, +0.57, +0.57
   * - fast_hot
     - 119.7, 144.7, 169.7, 194.7
     - 50, 114, 178, 242
     - -0.43, -0.43, -0.43, -0.43
   * - typical
     - 150, 110, 110, 150
     - 128, 26, 26, 128
     - +0.00, +0.40, +0.40, +0.00
   * - slow_cold
     - 150, 110, 110, 150
     - 129, 26, 26, 129
     - +1.00, +0.40, +0.40, +1.00
   * - fast_hot
     - 150, 110, 110, 150
     - 128, 25, 25, 128
     - +0.00, -0.60, -0.60, +0.00

Every error lies between -0.94 and +1.07 LSB. The codes at a corner move
together by whole counts, so most of each error is the fraction of a count
that the floor of the ideal code leaves: slow_cold reads a count higher than
typical over the whole range, and fast_hot a count lower from about 150 nA
up in two of the sets. 100.2 nA reads code 0, which carries the flag, at
typical and fast_hot, and code 1 at slow_cold; 199.8 nA reads 255 at every
corner. The first row after power-up reads as the later rows at every
corner.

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
  row itself is stated at slow_cold only, where it is 0.072 %. With N drawn
  from the SI cell straight into the abutting toggle (commit 1cb9440),
  ``signoff sim crossings/crossings.toml si_settle --corner fast_hot_wcs``
  gives 0.083 % there, and the CI run of that commit 0.062 % at slow_cold.
  The other benches and crossings were not run again on that commit.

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

``make model-records`` runs the model bench at typical, slow_cold and
fast_hot (its block runs on the extracted core, then the model over the
ramp), and converts each current of the sweep above with the model. The
model takes the co-simulation's control delay of 1.3 ns here, the product's
1 ns at the logic's outputs and 0.3 ns from CMP through its wire and bridge,
as the code bench has it. Commit 76ec145, on the sweep's records of the same
commit; the runs took 5.7 minutes of wall time and 8.7 core-minutes.

.. list-table::
   :header-rows: 1

   * - Corner
     - Currents (nA)
     - Transistor codes
     - Model codes
   * - typical
     - 100.2, 133.4, 166.6, 199.8
     - 0, 85, 170, 255
     - 1, 86, 171, 255
   * - typical
     - 103.1, 128.1, 153.1, 178.1
     - 8, 72, 136, 200
     - 8, 72, 136, 200
   * - typical
     - 111.3, 136.3, 161.3, 186.3
     - 29, 93, 157, 221
     - 29, 93, 157, 221
   * - typical
     - 119.7, 144.7, 169.7, 194.7
     - 50, 114, 178, 242
     - 50, 114, 178, 242
   * - typical
     - 150, 110, 110, 150
     - 128, 26, 26, 128
     - 128, 26, 26, 128
   * - slow_cold
     - 100.2, 133.4, 166.6, 199.8
     - 1, 86, 171, 255
     - 1, 86, 171, 255
   * - slow_cold
     - 103.1, 128.1, 153.1, 178.1
     - 9, 73, 137, 201
     - 9, 73, 137, 201
   * - slow_cold
     - 111.3, 136.3, 161.3, 186.3
     - 30, 94, 158, 222
     - 30, 94, 158, 222
   * - slow_cold
     - 119.7, 144.7, 169.7, 194.7
     - 51, 115, 179, 243
     - 51, 115, 179, 243
   * - slow_cold
     - 150, 110, 110, 150
     - 129, 26, 26, 129
     - 129, 26, 26, 129
   * - fast_hot
     - 100.2, 133.4, 166.6, 199.8
     - 0, 85, 170, 255
     - 0, 85, 170, 255
   * - fast_hot
     - 103.1, 128.1, 153.1, 178.1
     - 8, 72, 135, 199
     - 7, 71, 135, 199
   * - fast_hot
     - 111.3, 136.3, 161.3, 186.3
     - 29, 93, 156, 220
     - 28, 92, 156, 220
   * - fast_hot
     - 119.7, 144.7, 169.7, 194.7
     - 50, 114, 178, 242
     - 50, 114, 178, 242
   * - fast_hot
     - 150, 110, 110, 150
     - 128, 25, 25, 128
     - 127, 25, 25, 127

All 20 codes agree at slow_cold. At typical 17 agree, and the three that
differ are one count high in the model, all in the set whose ideal codes
sit half a count above a whole one (0.51, 85.50 and 170.50), where a small
offset decides the count. At fast_hot 14 agree and 6 are one count low in the
model. No code differs by more than one count. The model's INL over the
ramp, with the product's control delay, is 0.10 LSB at typical, 0.091 LSB at
slow_cold and 0.078 LSB at fast_hot, no step falls, and its first transition
is to code 1 at every corner.

The ramp block runs give INT's offset against its ideal peak at eight
overdrives. From code 64 to code 250 it falls by 0.061 % of the peak's rise
at typical, 0.044 % at slow_cold and 0.098 % at fast_hot. A model bench run
at fast_hot with the P pair still in the toggle, and two 10 fF wire
estimates on P, gave 0.42 % on the same two copies (working tree before the
pair moved, not committed as such). Taken from the copy at code 1.5 to the
one at 250, the fall is 0.115 % at typical, 0.105 % at slow_cold and
0.146 % at fast_hot, above 0.12 % there, because the low copies also carry
the positive offset of STROBE's release; the ``peak_loss`` row reads the
two upper copies for that reason. The lowest copies carry a positive offset of up to 0.36 mV at
fast_hot, from the first stage's swing when STROBE is released with INT
within a few mV of V_M. On the same runs the comparator fires 9 to 13 ns
early on the ramp at fast_hot and 18 to 22 ns late at slow_cold. Below the
range it now decides before the first synchroniser edge at every corner:
two codes below the range it falls 7 ns after the fixed current starts at
slow_cold and 12 ns before it at fast_hot, because STROBE is released a
clock before the fixed time ends.
