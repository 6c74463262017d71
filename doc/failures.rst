Design failures
===============

Each entry is a failure met while building the first cut and closing it over
the corners and in layout, with its cause and the fix. Figures are from the
schematic, at the bench and corner named, unless the entry says extracted.

Pixel
-----

Thin-oxide storage node drifts away
   With sg13_lv devices on the storage node the held level rose 53.4 mV/ms at
   fast_hot (38.5 mV/ms at typical), and a 147 nA pixel fell to 0 within the
   2.5 ms readout (``pixel_hold``). The cause is sg13_lv gate leakage into the
   storage node. Every device on the node is now sg13_hv, and RST and SH swing
   from -1.0 V (on) to VDDPIX (off) so that a thick-oxide switch still
   conducts at the storage level.

Thick-oxide storage still droops at fast_hot
   The first thick-oxide pixel drooped 2.0 mV/ms (5.8 nA over the frame),
   from drain-junction leakage of the two switches on the storage node
   (about 27 fA each). Sharing their drain diffusion and adding a 37 fF MIM
   gave 0.82 mV/ms (3.17 nA). A 255 fF MIM, the largest that leaves room for
   the photodiode in a 20 um pitch, gives 0.20 mV/ms and 0.73 nA at 148 nA
   (0.68 nA once the reset-level generator was strengthened). That is still
   above one LSB, so the row stays open (see the pending list).

Reset current low
   A plain diode replica in the reset-level generator gave 185.6 nA instead
   of 190 nA, because the replica sat at a much higher drain voltage than a
   selected pixel. A wide level shifter now gives the replica the pixel's
   drain voltage.

Select drop and leakage at the edge
   A 0.5/1 um thick-oxide select gave 49.2 mV at slow_cold and 0.224 nA of
   127-row leakage at fast_hot. At 1.6/2 um they are 38.2 mV and 0.19 nA.

Column cascode
--------------

Output resistance low at fast_hot
   The first cascode gave 5.6 GOhm at fast_hot, because the pixel
   transconductor sat at the edge of triode. A single thick-oxide triode drop
   in the bias branch moves the wrong way with the corner, so each branch now
   has a thick-oxide and a thin-oxide triode device in series, which holds
   the drop near 0.2 V at every corner.

Output resistance fell with the P pair in the block
   With the P steering pair moved into the cascode, the output resistance at
   P fell at fast_hot from 54.8 to 12.3 GOhm on the schematic (13.1
   extracted), still above 10 GOhm. Removing one device at a time in a copy
   of the cascode bench gave 48.3 GOhm without the INT switch that is on and
   54.8 without both, so it is that switch's gate leakage, which follows P's
   level by about 60 pA/V. That current always flowed into INT; the row now
   counts it.

SI cell
-------

Delay chain inverted
   The local delay had an odd number of stages, so the sample switch opened
   on the wrong edge. It now has an even number.

Copy error at slow_cold
   The copy error was -0.2 to -0.25 % at slow_cold, from three causes: the
   cascode node sat close to M1's saturation voltage, the gate switch waited
   for the whole 50 ns delay before closing, and the first copy started from
   a forced gate voltage. M1 and its cascode were widened, a short tap closes
   the gate switch about 9 ns after SAMPLE rises, and the bench starts from
   its DC solution.

Droop against settling
   A larger C_G lowers the droop but slows the sample: 26x26 um gave
   -0.048 % droop at fast_hot but 0.124 % settling error at slow_cold. At
   22x22 um settling is 0.037 % and the droop -0.060 %, which misses its
   limit. The cause is the switch well bias, 0.17 V above the held gate at
   fast_hot, whose junction leakage pushes the gate up.

A smaller cell for less frozen noise settled too slowly
   Halving M1 to 2/20 um (lower gm/Id) at the first-cut C_G of 22x22 um
   settled to only 0.171 % at slow_cold: the sampling loop slowed (unity
   gain at 151 kHz) and N's jump at hand-over grew with V_GS. The smaller
   C_G that followed, 18.6x16.5 um, fits the column and settles to 0.067 %.
   With M1 at 2/20 um the first-cut cascode bias also left the cascode node
   at 0.177 V, near M1's saturation voltage, and the copy read -0.278 % at
   slow_cold. The bias diode is now 3/32 um, which holds that node at
   0.23 V. Along the noise against settling line the minimum is flat: at
   0.07 % settling the frozen copy error stays within 2 % of 0.094 % for M1
   widths of 1.5 to 2.5 um.

The SI benches had no wire on N
   The column puts an estimated 10 fF on N, and the SI benches had none. With
   it, a size that had read 0.067 % settling read 0.0996 %. With the load on
   the cell's side of the copy ammeter, si_copy read -0.25 to -0.30 % for
   every size, because N follows INT and its wire's charging current was
   counted as copy; in the column that wire is part of C_INT. The benches
   then carried the wire on the toggle's side, and the cell was re-sized
   with it. Since N is drawn whole (see "N ran across C_INT"), its riser
   inside the SI cell is on the cell's side and counts in the copy figure
   again, about -0.05 % at slow_cold.

A half-size gate-switch dummy overcorrects
   With a 0.4 um switch, a 0.2 um dummy gave -0.208 % of copy error at
   slow_cold against -0.169 % with the 0.15 um one, because the sampling
   loop takes back most of the switch's charge while the switch opens. A
   0.3 um switch with an exactly half-size dummy gave -0.177 % at slow_cold
   and -0.191 % at fast_hot. The switch is now 0.5 um with the minimum dummy.

Droop from the switch well
   Two attempts at the droop were recorded at fast_hot. A smaller drain
   diffusion on the gate gave -0.044 to -0.059 %, no help. Holding the well
   of both switches at a replica of the gate level (a diode of M1's length
   fed by 0.3 uA, held by an 8x8 um MIM) gave -0.002 %, so the switches'
   junctions see almost no reverse bias.

Toggle and comparator
---------------------

Comparator delay on the slow ramp
   The first comparator took 42 ns at typical on the 0.39 mV-per-clock ramp,
   because the second inverter loaded the first stage. The second inverter
   was shrunk to 0.15/0.3 um, the output gate's switching point raised and
   the first inverter's current increased.

Early firing at fast_hot
   With an sg13_lv auto-zero switch on the second stage's input, that node
   drifted 50 mV during the fixed time and the comparator fired early. The
   switch is now thick oxide.

INT leakage
   The first inverter at 0.8/2 um lost 68 pA from INT at fast_hot, almost all
   gate leakage. At 0.6/1.5 um, the same W/L, it is 46 pA.

Loops closed inside blocks
   The auto-zero loops and the VTL replica close on nodes inside their
   blocks, so no bench could break them. Each loop now has a break-port pair
   that the column joins.

The drawn comparator missed its delay
   Extracted, the first-cut comparator took 22.8, 41.2 and 6.1 ns at typical,
   slow_cold and fast_hot on the 0.39 mV-per-clock ramp, against 8.4, 17.6
   and -0.2 ns on the schematic. With no wiring capacitance at all it took
   5.2 ns at typical, and 0.65 fF from vx to Y2 alone added 10.6 ns. Moving
   the AZ, Y2 and Y1 risers apart brought typical to 22.6 ns. A larger Cc
   did not help (9x9 um gave 23.5 ns against 23.45 ns at 7x7), because Y1's
   load grows as fast as vx's disturbances shrink, and neither did a larger
   second stage or a higher NOR trip. Most of the delay is how slowly Y1
   follows the ramp, and only more current in the first inverter shortened
   it: at 0.8/1.05 um and L = 1 um it draws 6.6 uA instead of 3.1 uA, and the
   VTL replica follows it. A VSS shield on Metal4 between vx and the Y2 risers,
   a T-switch on the second stage's auto-zero and a thick-oxide dummy on vx
   bring it to 2.1, 17.3 and -14.8 ns extracted. The column's power rose from
   13.9 to 22.6 uW with it.

Trip point below its range at the fast, hot, low-supply crossing
   With ff devices at 85 C and 1.14 V, V_M was 414.9 mV against 420 mV. The
   wider PMOS of the new first inverter and replica lifts V_M by about 20 mV,
   to 441 mV there.

The comparator bench lost its delay at fast_hot
   The bench took the delay from the time INT crossed V_M, but at fast_hot the
   comparator fired before that, cut N off INT, and INT never reached V_M; the
   bench printed 10242 ns. It now takes INT's level when CMP falls and extends
   INT's slope back to V_M.

CMP fell between AZ and STROBE
   The comparator's output NOR held CMP high only while AZ was high. AZ
   opens a clock before STROBE rises, and in that clock Y1 drifted above
   V_M and CMP fell about 10 ns after AZ, low until STROBE's clamp lifted it
   0.46 ns after NSTEER had risen at typical (0.35 ns at fast_hot; at
   slow_cold CMP did not drop). N then joined INT late. A latch of two NOR2
   gates, set by AZ and reset by STROBE, now takes AZ's place in the output
   NOR, and CMP is high at NSTEER's rise with 25.7 ns to spare at every
   corner (``comparator`` bench, core extracted). Drawn with its tracks in
   rows of their own, the latch made the block 3.8 um taller and the
   slow_cold delay 1.9 ns longer, because Y1's, vx's and Y2's risers grew.
   Its tracks now share rows with nets that end at least 1 um further left,
   at the old height. With the NOR's pull-up and hold device left at the
   left edge, hold's track crossed the vx and Y1 risers and the slow_cold
   delay grew to 24.8 ns, so they moved beside the latch. One arrangement of
   the shared rows (hold beside CMP, hold_b beside vw) stopped the comparator
   bench at typical with "timestep too small" on AZ's line; the one drawn
   runs at every corner, and the cause of the stop was not found.

Layout
------

The SI cell's delay chain slowed the sample
   Drawn first with the chain's stages in rows, the SI cell settled to
   0.145 % at slow_cold extracted, and to 0.092 % at its final sizes, against
   0.067 % on the schematic. The chain's nodes carried 9 to 29 fF of wiring,
   so the sample switch stayed on 80 ns after the hand-over instead of 49 ns.
   The outgoing neighbour then drew from IREF for longer, the gate dipped
   14 mV instead of 10 mV, and that dip settles with a time constant of about
   0.7 us. Removing the chain's wiring from the extracted netlist alone gave
   0.068 %. The chain's stages now stand upright, each NMOS under its PMOS
   with short Metal1 strips, which leaves 1 to 3 fF a node and 0.072 %.

The drawn SI cell's copy read 0.34 % low
   Extracted, si_copy at typical read -0.337 % against -0.035 % on the
   schematic, and the SI cell's layout alone caused it. Each 0.1 fF between
   the gate and the dummy's gate moves the copy by about -0.2 %, and each fF
   from the gate to N or NF by about -0.34 %. Moving the N riser away took
   the gate's coupling to N to zero but raised it to the dummy's gate
   (-0.318 %). A VSS shield on Metal4 beside the gate riser (-0.234 %) and
   the dummy placed beside the switch's gate contact (0.031 fF) bring it to
   -0.084 %. A later edit near the switches can undo this, so si_copy is
   rerun after any change there.

DRC traps met while drawing
   Minimum metal areas, a Via3 end cap, and shapes off the 5 nm grid, which
   every script now snaps to. pSD spacing between two comparator PMOS and
   ThickGateOx spacing around the SI cell's switches. Two n-wells joined in
   the SI cell, which left a notch in the generated buried layer (NBL.b); they
   now stand 0.69 um apart.

The column cascode's first compact layout failed DRC
   The first drawing of the column cascode with its P pair, 85 um tall,
   was clean. Folded to 48 um, with the two 40 um bias sinks standing
   upright beside the rows, it failed pSD.b (0.31 um between the pSD of
   PMOS only 0.52 um apart) and LU.a (PMOS more than 20 um from a well
   tap). Gaps of 0.72 um and a VDD rail at mid-height cleared both.

Moving AZ's riser was not enough
   With AZ's riser moved away from INT's but no VDD track beside INT in the
   upper gate channel, AZ still reached INT with 0.106 fF, because its track
   there ran over INT's. A VDD shield track brought it to 0.015 fF, and a VDD
   riser carried down beside INT's keeps Y1 from gaining 0.04 fF to INT.

N ran across C_INT
   The core put the SI cell at its bottom and the toggle's N pair above
   C_INT, so N's pins were 339.8 um apart, while every SI bench and the
   column netlist carried 10 fF on N, set for a 300 um core. One
   minimum-width Metal3 track of that length is 24.2 fF by the kit's
   maximum-corner Magic coefficients, and with it si_settle read 0.103 % at
   slow_cold against 0.1 % (cells of commit 61ca211). The toggle's N pair,
   its gates and its local gate now sit below C_INT at the edge that abuts
   the SI cell, whose N riser runs on to that edge. N is drawn whole inside
   the two cells' extractions (6.6 and 1.8 fF), and the settling reads
   0.062 % at slow_cold (CI run of commit 1cb9440).

INT's riser through the toggle's logic
   The first cut of that floorplan brought INT down from C_INT to the pair
   on a Metal4 riser across the logic rows' tracks. As extracted it put
   0.26 fF from NSTEER and 0.19 fF from BUSY on INT, and the steering
   injection at typical rose from 0.094 to 0.254 LSB, over its 0.25 LSB.
   INT now comes down on TopMetal1 over a Metal5 VSS plate that shields it
   from the logic, to an island in the corner, and the injection reads
   0.131 LSB. Most of the rise that remains comes from VTL, whose riser now
   runs the length of C_INT under its plate (43 fF in the toggle against
   7 fF). The old toggle with 36 fF added on VTL gave 0.128 LSB. All by
   ``signoff sim signoff/toggle.toml steer --corner typical``.

Column and benches
------------------

A cold SI cell cannot settle in one sample
   A PWL bench whose operating point failed left the column cell's gate near
   -0.1 V, and the converted code was meaningless. Charging C_G from 0 V with
   the 100 nA reference takes about 6 us, more than one 4 us sample. Benches
   without the logic now start each cell from a held copy (``.ic`` on its
   gate), and the logic benches start from power-up, where the control
   samples every cell twice, and later three times.

A node named ``v`` breaks every measure
   In the first co-simulation deck every ``.meas`` failed with "out of
   interval", because an output node was named ``v`` and ngspice then read
   ``v(x)`` as that vector. No node may be named ``v``.

Clock edges counted twice
   An ``adc_bridge`` with separate low and high levels hands Icarus an
   unknown between them, which counts as a clock edge. The pre-select then
   ended 1.3 us early. The bridges now use a single threshold.

The whole-circuit bench read every pixel 5 LSB low
   Its first version took the pixel current from each column's pixel rail.
   That rail also carries every lit pixel's photocurrent (0.3 to 1.3 nA,
   which after the shutter closes drains through the anti-blooming device to
   VRST), and none of it reaches the column line. The bench now reads the
   current on the column line at the converter's input, through a zero-volt
   ammeter, and the worst error at typical fell from 5.6 to 0.55 LSB.

Reset level not settled after power-up
   The reset-level generator's ideal 190 nA sink pulled VRST to -0.48 V
   before the rail was up, and with RST on it then had to pull every storage
   node (255 fF each, pushed up by the rail ramp through its MIM) back down
   with 190 nA. VRST stood at 0.31 V instead of 0.40 V when the shutter
   opened, and a reset pixel gave 387 nA. The bench's generator now has fifty
   replicas at 190 nA each, with its bias current following the rail, and
   VRST settles within 2 us of the ramp.

Transients stopped with "timestep too small"
   The whole-circuit bench at fast_hot stopped 1 ns after a row change, on
   the row-select buffer's output, and the code bench at slow_cold stopped on
   the comparator output at 91.5 us; later the code bench stopped at the
   comparator's fall at typical as well. The logic's outputs now rise in
   1 ns rather than 100 ps, each comparator reaches the logic through an
   estimated wire of 10 kOhm and 20 fF, and the benches that resolve codes
   run at ngspice's default relative tolerance of 1e-3 with a gmin of 1e-10.
   Either the wire or the gmin alone carried the failing run through with
   the same codes. Trapezoidal integration failed at once (0.7 us).

The power bench outran its time
   With the 40 MHz clock that the column's logic cells need, the power bench
   with 127 deselected rows did not finish within 25 minutes, and without
   the rows it still took 19 minutes in CI. The logic cells now sit on a rail
   of their own and are clocked for three windows of 40 clocks after the row
   (idle, the row's events, the rest of the fixed current), weighted by the
   time each state lasts in a row. The dark rows are back, as one multiplied
   instance. The bench takes under 5 minutes at typical and reads 13.86 uW
   against 13.76 uW before.

The whole circuit at slow_cold does not simulate
   With 256 pixels the whole-circuit run at slow_cold cost about 1.7 s of
   CPU per time point from the supply ramp on, against 40 ms at typical and
   10 ms with the deselected rows taken out, and did not reach its first row
   within 37 minutes of CPU. Holding every source at 0 V at 0 s makes the
   first operating point converge at once, but the run then stops at 0.69 us
   with "timestep too small". A 1e15 Ohm shunt on every node cut the cost per
   point only threefold. With the final settings of the code benches it ran
   on, but did not reach its first row within the bench's 30 minutes in CI.
   The cost was the 252 separate dark pixels. Each column's dark rows are
   now one pixel instance whose devices carry the row count (m). They draw
   no mismatch in these benches and see identical terminals, and the codes
   bench at typical gives the same four codes (25, 128, 230, 255) with 127
   separate instances as with the multiplied one, in 8.4 minutes against
   1.4. The 127-row leakage agrees within 4 % at typical (1.03 against
   0.99 pA) and within 0.03 % at fast_hot (0.1949 nA). The whole circuit at
   slow_cold now runs in under 3 minutes.

Reset-level sweep lost its handle
   Replacing the reset-level generator's current source by one that follows
   the rail broke the pixel bench, which raised the reset level by altering
   that source. The bench now raises it with a sink of its own on VRST.

Two power-up samples leave a cold cell 2 % low
   Once the benches' reference ramped with the rail, instead of pumping
   charge into every gate before power-up, the whole-circuit bench read three
   of its four conversions 5 LSB high. Only the conversion that used a copy
   refreshed between rows was right. From a cold gate the first 4 us sample
   only slews C_G (0.6 pC at 100 nA takes 6 us), and the second ends about
   2 % short. The control now samples every cell three times at power-up;
   the third sample starts within about 2 % and settles to about 0.01 %.

An unknown that was not there
   With 103 columns, Icarus's ``$isunknown`` on the 104-bit concatenation of
   the SAMPLE outputs reported an unknown on every clock although no bit was
   X or Z. The refresh bench now tests the XOR reduction of those bits, which
   is X exactly when one of them is.

The first row after power-up read low at fast_hot
   The codes bench read its first row 1.6 LSB low at fast_hot and the later
   rows within 0.4 LSB. Converting 150, 110, 110 and 150 nA in that order
   told the two causes apart: the first row read 125 for 150 nA (-3 LSB)
   and the third 26 for 110 nA, so it was the first row, not the low end.
   The control serves two columns, but the bench had only one column's SI
   cell. In the second column's sample turns nothing held the IREF line, it
   floated to the rail, and the last power-up sample of the first cell
   started from there. The bench now carries the second column's cell, and
   the same order reads 128, 26, 26 and 128. The whole-circuit bench always
   had both cells.

Time reversal in the co-simulation
   At slow_cold two of three sweeps of other currents printed "time reversal
   in Icarus Shim VPI" at a clock edge, so the run was void. d_cosim runs
   Icarus only on an accepted step and cannot step back. A step that crossed
   a clock edge could end up to 10 ns after it. Where the logic answered that
   edge more than its output delay back, d_cosim cut the step back to the
   edge, and if the shorter step was rejected once more it landed before the
   edge that Icarus had already passed. The first cut therefore ran with a
   delay of 10 ns, the longest step, so that no step was ever cut, but the
   control's outputs then reached the column 10 ns after each edge, against
   about 1 ns in the product, and every code read 0.4 LSB high. More Newton
   iterations (itl4 of 100) did not help.

   At 1 ns the codes bench stopped the same way at slow_cold on the first
   edge after reset (2.11 us). The accepted step from 2.106 us ended 1.2 ns
   past the edge, the cut step to 2.1103 us was shortened again, and the next
   try ended at 2.1095 us. A triangle from a pulse source, meant to put a
   breakpoint 0.5 ns after each edge, left the time points where they were.
   A sawtooth PWL that repeats every clock then put a breakpoint on each
   rising edge, so the logic answered an edge on the edge's own time point.
   The codes bench ran at every corner, but the whole-circuit bench stopped
   with "timestep too small" 1 ns after the edge that ends the power-up
   samples, at every corner. Without the sawtooth, or with a 2 ns delay, that
   run went through, so the stop came from the breakpoint on the edge with
   the outputs' ramp 1 ns after it. The sawtooth now puts its breakpoint
   0.5 ns after each rising edge. A step that crosses an edge still ends
   within d_cosim's 1 ns, so no step is cut, and both benches run at 1 ns at
   every corner. The slow_cold codes run took 2.9 minutes of CPU, against
   1.8 at 10 ns.

Timestep too small at the comparator's fall
   Converting 150 nA as the first row at fast_hot stopped at 58.09 us with
   "timestep too small" (1.25e-20 s, cause unrecorded), as the first cut had
   at slow_cold with other currents. The run is deterministic, so it was
   repeated with all nodes saved: the solver held its 10 ns maximum step
   until the comparator's second stage moved 0.1 V within one step, and no
   smaller step from the last accepted point converged. That point had been
   accepted at the codes benches' relative tolerance of 1e-3. More Newton
   iterations (itl4 of 50) still failed, while each of reltol 1e-4, the
   default gmin and a 1e12 Ohm shunt passed that case. The code benches now
   run at the configuration's reltol of 1e-4 with the default gmin, and
   every run of the sweep in the crossings record finishes.

The whole circuit stopped at a row change at fast_hot
   At the reltol of 1e-4 the whole-circuit bench stopped at fast_hot with
   "timestep too small" at 80.895 us, on the output of the row-select
   buffer, 10 ns after the clock edge that ends row 1. Each kit buffer drove
   the select gates of two pixels alone, with an edge of tens of ps. A row
   line in the array carries the select gates of every column, so each
   buffer (now a buf_4) drives an estimated row line of 2 mm of Metal2 with
   100 select gates (800 Ohm, 1 pF), and the run finishes at every corner.


The codes bench stopped near the top of the range at typical
   Of twenty sets of four currents run at typical, one (198.2, 192.6, 199.4
   and 194.8 nA) stopped at 100.01 us in its third row with "timestep too
   small". Run again with every node saved, the solver had taken its longest
   step, 10 ns, into the comparator's regenerative edge: the last accepted
   step took the second stage from 0.86 to 0.74 V, and no shorter step from
   there converged. The dark rows' photodiode, named where the stop was first
   seen, moved by under 10 pV across every comparator fall. The codes bench
   now takes steps of at most 5 ns, and that set finishes with the same codes
   on the other sets. A run takes about 45 % longer.

The dark rows had one photodiode and one MIM
   The dark rows are one pixel instance with a multiplier of 127 or 126.
   ngspice passed it to the kit's MOS and the plain capacitors, but not to the
   kit's photodiode and MIM, so each multiplied row had a single photodiode
   and storage MIM. The column-line leakage, which the check against 127
   separate instances compared, comes from the MOS and matched. The pixel
   now gives its photodiode and MIM m=1, and the multiplier reaches them.

Model, control flow and measures
--------------------------------

The agreement bench read codes of 0 and still ran
   The first agreement run composed the codes deck without the
   project's own includes, so the co-simulation's ``$ROOT`` stayed unset in
   the control's file. Icarus printed "Unable to open input file", the
   column converted with no control, and every code read 0. ngspice still
   exited 0. The bench now writes the project's includes into the deck with
   ``$ROOT`` set, and a run whose log says that a file could not be opened,
   or that the co-simulator's ports do not match, fails.

Codes below the range came out as 1 and 2
   The model first held the comparator delay of its smallest positive
   overdrive (code 1.5) for currents below 100 nA. With a starved first
   stage that delay was 38 ns, more than a clock after the control's
   1 ns, so 98 nA converted to 1 or 2 without the flag, and the model
   bench failed because its ramp never showed code 0. The ramp bench now
   carries a sixth copy 2 codes below the range, whose delay counts from
   the start of the fixed current. At typical it is 16.0 ns (model bench,
   core extracted), inside a clock with the product's control delay.

A current just below the range read code 1 at slow_cold
   The model read 98 to 100.45 nA as code 1 with no flag at slow_cold
   (design review, "Found with the model"). STROBE held Y1 at 0 V until the
   fixed current began, and with INT a fraction of an LSB below V_M the first
   stage took 26 to 29 ns to climb back, so CMP fell after the first
   synchroniser edge. STROBE now ends one clock before the fixed time. The
   first stage has then left its clamp before the fixed current starts, the
   ramp copies at ideal codes -2 and -0.5 fall 6 and 18 ns into the fixed
   current at slow_cold, and the model's first transition is to code 1 at
   every corner (``model`` bench, core extracted). The release lifts INT by
   up to about 0.3 mV where INT sits within a few mV of V_M, because Y1's
   swing couples back through the first stage, so the lowest ramp copies
   carry a small positive offset.

The ramp bench stopped at typical after the output latch went in
   In the first CI run with the comparator's output latch (commit f1623ed),
   the ramp block run at typical stopped at 10.40 us with "timestep too
   small" on the AZ buffer's internal node, as the code-64 copy's output
   NOR switched. The solver had walked up to the edge in equal 5 ns steps and
   took one into it. The run is deterministic; with steps of at most 4 ns it
   finishes at every corner, as with 2 ns (3.5 minutes against 2.1). The
   ramp bench now takes 4 ns steps. The cause of the stall at that node was
   not found.

CI over its CPU budget
   That same CI run used 152 core-minutes of CPU in sign-off, over the 150
   allowed. The planted fault of an unrouted BUSY reran the co-simulated
   codes bench at every corner, about 14 core-minutes, and the code benches
   had grown with the breakpoint at every clock edge and 5 ns steps. The
   fault now fails a row on the PWL column of colmatch (three runs of 16 s),
   which reads 136 LSB with it; the next CI run took 115 core-minutes in all.

CI over its budget again, with documents alone changed
   The CI run of commit 2730580, whose circuits, benches and figures are
   those of commit 76ec145, used 167 core-minutes of CPU in sign-off and
   34.0 minutes of wall time, where the run of 76ec145 had used 113 and
   23.4. The cause was not found. Nothing else of this project ran during
   it, and the CPU time of the same runs varies widely on this machine. By
   the file times of the run folders the whole-circuit bench, si_copy's 33
   mismatch runs and the code bench took the most. No fix is made yet, and
   a shorter copy bench for the mismatch samples is the planned one. The CI
   run of commit 1cb9440 used 108 core-minutes in sign-off and 23.5 minutes
   in all, within the budget, so the budget no longer stands in the pending
   list.

colmatch read a column that never converted
   colmatch took CMP's last fall over the whole run, so a CMP that fell
   once before STROBE and never on the ramp read -256.78, and thirty such
   samples would pass the sigma row. The fall is now searched in the fixed
   current alone, and with none there the measure fails and the run is void.

Three measures that read a broken run as good
   Stand-in tests of each bench's own measures found three that printed a
   passing figure from a broken input. The cascode bench took its 120 mV
   swing as a constant, so the three small-signal runs could all sit at one
   point if the swept source was missing; it now reads the swing from the
   source's levels. The comparator bench took the last fall of CMP over the
   whole run, so a fall in the auto-zero with none on the ramp gave about
   -5 ns, inside the row; it now looks only from the start of the fixed
   current. The loop bench read a margin of 238 degrees from a loop with
   positive feedback at low frequency; it now reads a margin only where the
   loop gain is positive there.

Clock tree fanout and the flow's run time
   In the first flow run (16 columns), the root clock buffer drove 16 loads
   against the library's fanout limit of 8, because the tree's levels were
   shorter than the 100 um buffer distance and collapsed onto the root. A
   branching-point distance of 10 um before the clock tree gives no fanout
   violation. The 16-column run took 7 minutes on 2 cores, 282 s of it in
   detailed routing, so the flow now takes 8 columns at 35 % utilisation.

Verilator stopped on a width
   Verilator refused the control bench's 34-bit concatenation assigned to
   its 64-bit unknown check. An explicit cast builds in both simulators,
   and Icarus prints the same lines as before.

The logic bench ran Verilator's bench under vvp
   The first ``make logic`` with Verilator handed its executable to vvp,
   which exited 1. The bench script now runs ``.vvp`` images under vvp and
   any other image as an executable, and a test covers each.

An unknown in the model bench that was not there
   Icarus's ``$isunknown`` on the concatenation of the model's code and
   flag reported 19 unknowns although both were known, as it had on the
   SAMPLE outputs of the control. The model bench tests each output on its
   own.

The ramp bench stopped at slow_cold
   With one control line from the bench's sources to the buffers of all six
   copies, and 200 ps edges, the ramp bench stopped at slow_cold with
   "timestep too small" on AZ's line 17 ns after AZ fell. With the logic's
   1 ns edges it still stopped there. Each copy now has its own 1 kOhm and
   wire estimate before its buffers, as each column has, and the run
   finishes.

A test that waited on a co-simulator that never started
   A test of the model bench ran ngspice on a deck whose d_cosim pointed at
   a missing Icarus image. It returned at once here, but in a CI run it
   hung for minutes after Icarus said it could not open the file. The log
   check is now tested on the lines that void a run, and the end-to-end test
   uses a missing include, which ngspice stops on at once. A real run that
   hangs this way is ended by its bench's time limit, which fails it.
