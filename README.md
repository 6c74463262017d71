# Dual-slope column converter for IHP SG13G2

This IP is an 8-bit current-mode dual-slope column converter with its
five-PMOS global-shutter pixel, for machine-vision image sensors in IHP
SG13G2 on a 1.2 V rail. The selected pixel drives 100 to 200 nA down its
column. Each column integrates that current minus a copy of a shared 100 nA
reference onto a 6.4 pF MIM capacitor for 256 clocks of 40 MHz, then counts
the clocks that the copy alone takes to bring the capacitor back to the
comparator's trip point. The code is 256 (I_pix / I_REF - 1), so 100 to
200 nA spans codes 0 to 255. Codes clamp at 0 and 255, and the column's
overflow bit is raised at code 0 and above code 255.

The main figure is column-to-column matching. Every column copies the same
master reference into a switched-current (SI) cell, and the same cell both
samples and delivers, so the mismatch of its transistor cancels. The
capacitor and comparator drop out of the code because the same capacitor and
the same trip point serve both slopes.

The circuit follows the column architecture of "A Locally-Adaptive Imager"
(P. M. Acosta Serafini, MIT, 1998), Sections 2.2 and 3, moved from a 0.5 um,
3.3 V process to sg13_lv and sg13_hv MOS at 1.2 V. What changed, and why:

| Then | Now | Reason |
|---|---|---|
| 1 uA reference | 100 nA | power and capacitor size at 1.2 V |
| 6.55 MHz counter clock | 40 MHz | row time |
| 22 pF MOS capacitor | 6.4 pF cap_cmim | linear, and 120 mV of swing at the bcs corner |
| comparator trip near 1 V | inverter chain re-centred near 0.45 V | lower NMOS threshold, headroom of P and N |
| thin-oxide SI cell | sg13_hv_nmos memory transistor, sg13_hv_pmos switches, MIM on the gate | a thin-oxide gate leaks percents of the copy within a frame when hot |
| thin-oxide pixel | every pixel device sg13_hv, RST, SH and AB driven to -1.0 V when on | the storage node must hold its level over a 2.5 ms frame; the row driver needs a negative rail |
| sampling between frames | one 4 us sample after every row | one IREF line serves at most 103 columns; a row takes 19.4 us and a 128-row frame 2.48 ms |

## Block diagram

```
 VDDPIX
   |
 [pixel x 128 rows] --COL--> [col_cascode, P pair] --+--> INT    (fixed time)
   (row select low)           (TESTI, TEST)           +--> VTL    (reset, fixed current)
 IREF 100 nA, 0.2 pF --[si_cell: sample switch]--> N --+--> INT  (fixed time, fixed current until CMP falls)
   parking si_cell on the same line                    +--> VTL  (otherwise, unless BUSY)
 [toggle]: N steering, VTL replica, C_INT 6.4 pF on INT
 [comparator]: auto-zeroed inverter chain on INT --> CMP --> code register (rtl/)
```

| Block | File | Contents |
|---|---|---|
| pixel | `spice/pixel.sp` | five thick-oxide PMOS (reset, shutter, anti-blooming, transconductor, row select), p+/n-well photodiode with its node out as PD for the photocurrent, 255 fF storage MIM |
| col_cascode | `spice/col_cascode.sp`, `layout/col_cascode.py` | two lv PMOS cascodes with their own bias branches, the P steering pair with its break-before-make gates at the cascode's drain, thick-oxide test-current switch |
| si_cell | `spice/si_cell.sp`, `layout/si_cell.py` | sg13_hv_nmos memory transistor (2/20 um) with cascode and C_G (18.6 x 16.5 um MIM), hv PMOS gate switch and dummy whose well follows a replica of the gate level, sample switch with a 50 ns local delay, BUSY out |
| toggle | `spice/toggle.sp`, `layout/toggle.py` | steering of N (with a third state while BUSY), VTL replica, C_INT as four stacked MIM quarters |
| comparator | `spice/comparator.sp`, `layout/comparator.py` | auto-zeroed first inverter with a T-switch on INT, STROBE clamp, AC-coupled second stage auto-zeroed through a T-switch, output held high by a latch from AZ until STROBE rises |
| column | `spice/column.sp` | joins the blocks, with a kit `sg13g2_buf_1` on every control input |
| control | `rtl/`, `flow/` | SI sample sequencing, shared counter, each column's gated synchroniser and code register; taken through the kit's OpenROAD flow |
| model | `model/column_model.sv` | real-number SystemVerilog model of one column, with its figures from block runs |

### Ports of the column slice

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V analog rail and ground |
| VDDPIX | supply | pixel rail, equal to VDD |
| IREF | in | 100 nA master reference on a line of at most 0.2 pF, counting the track and every column's IREF load |
| VRST | in | pixel reset level, from replicas of the transconductor at 190 nA that settle every storage node of the array within the global reset |
| RST, SH, AB | in | global reset, shutter and anti-blooming: -1.0 V on, VDDPIX off |
| SEL[r] | in | row select, low selects |
| SAMPLE, AZ, STROBE, PSTEER, NSTEER, TEST | in | control from the logic, each through a kit buffer |
| TESTI | in | test current onto the column line while TEST is high |
| CMP | out | comparator output, loaded by a kit flip-flop |
| INT | out | integrating node, for benches |

### Timing at 40 MHz

| Phase | Clocks | Control |
|---|---|---|
| SI sample of the next cell | 160 | SAMPLE of that cell; the next row is selected |
| Reset | 96 | AZ (opens one clock early), P and N on VTL |
| Fixed time | 256 | PSTEER, NSTEER, STROBE (ends one clock early) |
| Fixed current | 264 | NSTEER until CMP falls |

At power-up the control selects the first row with P on VTL for 20 us, then
samples every SI cell three times: the first sample from a cold gate only
slews C_G. The parking cell samples whenever no column cell
does, and SAMPLE moves from one cell to the next on a single clock edge.

## Layout

The SI cell, the column cascode with its P pair, the toggle with C_INT and
the comparator are drawn by one KLayout script each (`layout/`), from the
kit's PCells, in a 20 um column. From the bottom edge up, the core is the SI
cell, the toggle, the comparator and the column cascode, mirrored so that
the column line from the pixel array enters its top edge. The toggle's N
pair sits below C_INT at the edge that abuts the SI cell, and the SI cell's
N riser runs up to that edge, so that N is drawn whole inside the two cells
and extracted with them. INT comes down to the pair on TopMetal1 over a
Metal5 VSS plate that shields it from the toggle's logic. C_INT's four
quarters are stacked under one Metal5 plate on VSS, the comparator's first
inverter and the VTL replica are mirrored against each other across the rail
they share, and M1 and C_G sit away from the switching nets. The P steering
pair sits at the cascode's drain, so P is about 3 um of wire, and INT and
VTL leave the cascode on Metal4 between VSS tracks. In the comparator, AZ's
first-stage gates have a riser of their own, INT's riser runs between the
VSS and VDD risers, and supply tracks shield INT's tracks wherever a control
line shares their channel. `make gds` writes the layouts to `build/gds/`.
Each block has its own analog configuration (`signoff/si_cell.toml`,
`signoff/col_cascode.toml`, `signoff/toggle.toml`,
`signoff/comparator.toml`) with DRC, LVS and one row of its own, and the
main configuration simulates all four as extracted.

| Block | Width (um) | Height (um) | MIM (um2) | Analog configuration |
|---|---|---|---|---|
| si_cell | 20.0 | 134.4 | 435 | DRC clean, LVS match, si_settling 0.062 % at slow_cold |
| col_cascode with the P pair | 18.9 | 48.0 | 0 | DRC clean, LVS match, P switch margin 85.0 mV at slow_cold |
| toggle with C_INT | 20.0 | 271.0 | 4,256 | DRC clean, LVS match, steering injection 0.18 LSB at slow_cold |
| comparator | 19.1 | 45.2 | 49 | DRC clean, LVS match, delay 21.9 ns at slow_cold |

The column pitch is 20 um and the drawn core is 498.5 um tall, more than the
300 um first planned, because C_INT alone takes 229 um and no device sits
under a plate. The figures are from the CI run named under Results (the
`width_um` rows and the recorded heights of each block's configuration; the
core's height is the sum of the four blocks' heights).

![The drawn core: SI cell at the bottom, then the toggle with C_INT, the comparator, and the column cascode at the top](doc/plots/core.png)

The picture is made by `layout/core_plot.py`, which `make plots` runs.

## The column model

`model/column_model.sv` is a real-number model of one column, written as the
dual-slope equations. INT starts at V_M plus an offset, charges with the
pixel current less the copy I_REF (1 + e_copy) for 256 clocks on C_INT, and
the copy alone brings it back. The comparator falls a delay after INT meets
V_M, and a two-stage synchroniser and the shared counter, which starts at
minus their latency, give the code with its clamp and flag, as the control
does. The copy and the pixel current may follow INT's level by a slope.

The model bench (`scripts/model_bench.py model`) takes these figures from
block runs at the corner, on the extracted core:

| Figure | Block run | What it gives |
|---|---|---|
| e_copy, and the copy's slope with INT | `si_copy` | the SI cell's copy delivered into its toggle after a hand-over |
| C_INT | `ramp` | the slope of INT under an ideal 100 nA |
| comparator delay and INT offset | `ramp` | eight columns' cascode, toggle and comparator at ideal codes -2, -0.5, 0.5, 1.5, 8, 64, 160 and 250 |

The offset and delay are interpolated between the eight points, so the model
carries the comparator's decisions on both sides of code 0 and the offset
that grows with INT's peak. STROBE ends a clock before the fixed time, so a
copy below the range may decide before the fixed current starts, and its
delay is then negative. The bench also prints the share of INT's peak lost
as it grows, from the offsets of the copies at codes 64 and 250, which is
where charge leaving INT with P would show. In the ramp runs the pixel
current enters the column line from a bench source, and N carries an ideal
100 nA in place of the SI cell, as in the comparator bench, so that the
copy's own error stays with the SI cell's run. The bench then runs the model
in Icarus over 98 to 202 nA in steps of 0.025 nA (15.6 points per LSB) and
prints the INL against the end-point line through the first and last code
transitions, the DNL against the same line, the first transition, and the
steps in which the code falls. The agreement bench (`agree`) converts 110,
150 and 190 nA on the transistor column with the co-simulated control,
makes its own block runs, and compares the model's codes at the
co-simulation's control delay of 1.3 ns: the control's outputs follow each
clock edge by the product's 1 ns, and CMP reaches the synchroniser 0.3 ns
after it crosses, through its wire and bridge.

`tb/column_model_tb.sv` checks the model itself: ideal figures give
256 (I_pix / I_REF - 1), floored by the counter, at six chosen currents; a
copy 0.2 % high moves the code at 190 nA by -486 e; one clock of delay moves
every code by one; and currents outside 100 to 200 nA give 0 or 255 with
the flag. `make logic` runs it with the control's benches, and
`tests/test_model_mutations.py` applies four deliberate test bugs to copies
of the model (a late counter start, the copy error's sign, no comparator
delay, no flag at full scale), each of which fails it.

## The control through the flow

`flow/run.sh` takes the control through the stock OpenROAD flow for
sg13g2_stdcell, with the slow and fast Liberty corners and a 5 % derate at
each, at 40 MHz. It runs with 8 columns, because every column is the same
code register on the shared counter and 16 columns took 7 minutes on 2
cores, so the fanout of the shared nets at 103 columns is not timed. In the
CI run of commit 1cb9440 named under Results, the routed block had 767
standard cells (155 sequential, 70 clock buffers and 166 buffers from
repair) and 4,479 fillers, with 14,864 um2 of cells on a 30,714 um2 core
(48 %). The worst setup slack was 4.58 ns at the slow corner, set by the
5 ns bound on the asynchronous `cmp` inputs, and the worst hold slack
0.091 ns at the fast corner, on output ports. The violations figure counts routing DRC errors
after detailed routing, antenna nets and pins, and max slew, capacitance and
fanout violations. The control's benches also run in Verilator; Verilator
is two-state, so the reset test on unknown outputs rests on Icarus.

## Results

The table below is the one that `signoff run signoff/dualslope.toml` wrote
in the CI run (`.ci/run`) on a clean clone of commit 1cb9440, with an empty
HOME and a copy of the shared documents beside it. *Where* names the corner
of the worst value, and the mismatch rows are the sigma of 30 fixed-seed
samples at typical. In every transistor row the SI cell, the column cascode
with its P pair, the toggle with C_INT and the comparator are their netlists
extracted from the layout, joined by the column netlist's wire estimates
(listed in the datasheet under "Electrical characteristics"), and the pixel
and the kit's cells are schematics. N has no estimate, because its whole
route lies inside the SI cell and the toggle, which abut. The estimates on
AZ, STROBE, PSTEER, TEST and CMP fall short of their routes in the drawn
core, and BUSY carries none, so the figures that rest on them are not yet
what a drawn column would give (the datasheet lists each route). signoff
calls such a mixed run "on the schematic", so the last column says which it
is. The SI settling row rests on a 0.2 pF IREF line that carries three SI
cells, where an array adds about 0.9 fF a column (datasheet, "Columns per
IREF line"). The co-simulated rows (codes, whole circuit, agreement) run the
control at the product's 1 ns output delay. The INL, falling-step and
first-transition rows come from the model with its figures from block runs
on that same core. The logic rows are RTL in Icarus and Verilator (with the
column model's own bench), and the flow rows the routed control. The one row
that is missed, pixel retention, stands in `signoff/pending` after three
attempts. The four planted faults were caught: the unrouted BUSY in the
column at every corner (the PWL column's crossing 136 LSB above ideal, read
as above the range), the missing synchroniser preset (20 failures, 10 in
each simulator), the missing via under Y1 in the comparator's LVS, and a
comparator whose first inverter is sized at the switches' minimum widths
(the model's INL 1.17 to 1.74 LSB over the corners). The goals that hold the
three code rows within 1.5 LSB at every corner passed.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status | Netlist |
|---|---|---|---|---|---|---|---|---|
| Code error at 110 nA | at least -3, at most 3 | -0.6 | LSB | typical | -0.6 | 0.4 | met on the schematic | core extracted |
| Code error at 150 nA | at least -3, at most 3 | 1 | LSB | slow_cold | 0 | 1 | met on the schematic | core extracted |
| Code error at 190 nA | at least -3, at most 3 | 0.6 | LSB | slow_cold | -0.4 | 0.6 | met on the schematic | core extracted |
| Integrating swing at 200 nA | at most 120 | 109.41 | mV | fast_hot | 89.821 | 109.41 | met on the schematic | core extracted |
| Sigma of copied-reference error | at most 0.15 | 0.0072276 | % | typical, sigma of 30 samples | 0.0072276 | 0.0072276 | met on the schematic | core extracted |
| Column-to-column code sigma at 150 nA | at most 0.6 | 0.061386 | LSB | typical, sigma of 30 samples | 0.061386 | 0.061386 | met on the schematic | core extracted |
| Column-to-column code sigma at 150 nA (stretch) | at most 0.4 | 0.061386 | LSB | typical, sigma of 30 samples | 0.061386 | 0.061386 | met on the schematic (stretch) | core extracted |
| SI cell settling error at the end of the 4 us sample phase | at most 0.1 | 0.062368 | % | slow_cold | 0.062368 | 0.062368 | met on the schematic | core extracted |
| INL over the full ramp (model) | at most 1 | 0.1213 | LSB | fast_hot | 0.1071 | 0.1213 | met | model, block runs on the core extracted |
| Code steps that fall as the pixel current rises, over the full ramp (model) | at most 0 | 0 |  | typical | 0 | 0 | met | model, block runs on the core extracted |
| Column power | at most 25 | 22.532 | uW | typical | 22.532 | 22.532 | met on the schematic | core extracted |
| Model against transistor codes | at most 1 | 1 | LSB | typical | 1 | 1 | met on the schematic | model and core extracted |
| Input-referred column noise, estimated from .noise | at most 0.7 | 0.38737 | LSB | fast_hot | 0.33836 | 0.38737 | met on the schematic (stretch) | core extracted |
| Whole circuit, worst code error against the measured pixel current | at most 3 | 0.46682 | LSB | typical | 0.46682 | 0.46682 | met on the schematic | core extracted |
| Whole circuit, worst code error against the measured pixel current | at most 3 | 1.3436 | LSB | fast_hot | 0.46682 | 1.3436 | met on the schematic | core extracted |
| Smallest phase margin of the feedback loops | at least 60 | 78.195 | deg | typical | 78.195 | 86.184 | met on the schematic | core extracted |
| Bias start-up after the supply ramp | at most 20 | 1.71 | us | slow_cold | 1.43 | 1.71 | met on the schematic | core extracted |
| Self-checking bench failures | at most 0 | 0 |  | typical | 0 | 0 | met | RTL (model in Icarus) |
| Unknown outputs after reset | at most 0 | 0 |  | typical | 0 | 0 | met | RTL |
| Routing and DRC violations of the control | at most 0 | 0 |  | typical | 0 | 0 | met | routed gates |
| Worst setup slack of the control | at least 0 | 4.5833 | ns | typical | 4.5833 | 4.5833 | met | routed gates |
| Worst hold slack of the control | at least 0 | 0.0908 | ns | typical | 0.0908 | 0.0908 | met | routed gates |
| SI copy error after a hand-over, delivered into the toggle | at least -0.2, at most 0.2 | -0.1648 | % | slow_cold | -0.1648 | -0.10266 | met on the schematic | core extracted |
| SI copy droop over a 2 ms hold | at least -0.05, at most 0.05 | -0.0087914 | % | fast_hot | -0.0087914 | -0.0087914 | met on the schematic | core extracted |
| Pixel current change over a 2.5 ms frame readout, within one LSB | at least -0.39, at most 0.39 | 0.6795 | nA | fast_hot | 0.6795 | 0.6795 | missed on the schematic | schematic |
| Row select drop at 200 nA | at most 50 | 38.185 | mV | slow_cold | 17.468 | 38.185 | met on the schematic | schematic |
| Leakage of 127 deselected rows into the column line | at most 0.3 | 0.19121 | nA | fast_hot | 4.9125e-05 | 0.19121 | met on the schematic | schematic |
| Output resistance of the column double cascode | at least 10 | 13.067 | GOhm | fast_hot | 13.067 | 149.61 | met on the schematic | cascode extracted, pixel schematic |
| Pixel current change over the 120 mV swing of P | at most 0.05 | 0.0046426 | % | fast_hot | 0.00040603 | 0.0046426 | met on the schematic | cascode extracted, pixel schematic |
| Margin from INT's peak at 200 nA up to the level where P's current into INT has fallen by 0.05 %, 3 sigma of the switch's threshold | at least 45 | 85.025 | mV | slow_cold | 85.025 | 303.37 | met on the schematic | core extracted |
| Comparator trip point V_M, for the headroom of P and N | at least 420, at most 550 | 471.52 | mV | slow_cold | 471.52 | 487.57 | met on the schematic | core extracted |
| Comparator delay on the 0.39 mV-per-clock ramp | at least -25, at most 25 | 21.949 | ns | slow_cold | -12.578 | 21.949 | met on the schematic | core extracted |
| First code transition of the model over the full ramp, from code 0 with the flag to code 1 | at least 1, at most 1 | 1 |  | typical | 1 | 1 | met | model, block runs on the core extracted |
| Share of INT's peak lost as the peak grows, ramp copies at ideal codes 64 and 250 (charge leaving with P) | at least -0.12, at most 0.12 | 0.098 | % | fast_hot | 0.04477 | 0.098 | met | core extracted (ramp block run) |
| Crossing at 150 nA with the logic's timing as PWL and one sample from a preset gate, against the ideal 128 clocks | at least -6, at most 6 | 3.8212 | LSB | slow_cold | -0.3576 | 3.8212 | met on the schematic | core extracted |
| Time by which CMP is high again after AZ opens, before NSTEER rises, worst of six ramp copies | at least 0 | 25.696 | ns | fast_hot | 25.696 | 25.863 | met on the schematic | core extracted |
| Current that INT loses with the first stage held low, a quarter of an LSB | at most 100 | 46.493 | pA | fast_hot | 1.2833 | 46.493 | met on the schematic | core extracted |

The whole-circuit bench of that run (`top`, typical) converted these pixel
currents, measured on each column line over its fixed time:

| Column | Row | Pixel current (nA) | Code | Error (LSB) |
|---|---|---|---|---|
| 0 | 0 | 168.2 | 174 | -0.47 |
| 1 | 0 | 125.5 | 65 | -0.38 |
| 0 | 1 | 115.2 | 39 | +0.03 |
| 1 | 1 | 149.6 | 127 | +0.09 |

The code errors at 110, 150 and 190 nA lie between -0.6 and +1 LSB at every
corner, and the model's INL is at most 0.12 LSB. The agreement row reads
1 LSB, at its limit: the transistors give 25, 128 and 230 at 110, 150 and
190 nA, and the model 26, 128 and 231.

The whole CI run took 23.5 minutes on 8 cores, of which sign-off took 22.2.
Its simulations, DRC, LVS, the model and the flow used 108 core-minutes of
CPU (6,407 s user and 54 s system), and the whole run, with the build and
the tests, 109. On a 2-core machine that comes to about an hour, an estimate
from these figures that was not run, inside CI's 120-minute limit. The CPU
time varies widely from run to run on this machine. The CI run of commit
2730580, whose circuits and figures were those of commit 76ec145, took 34.0
minutes on 8 cores and 167 core-minutes of CPU in sign-off, over CI's 30
minutes and 150 core-minutes, while the run of 76ec145 itself took 23.4
minutes and 113 core-minutes. By the file times of the 2730580 run's
folders, which are not CPU counters, the whole-circuit bench took about
3,750 s, si_copy's 33 mismatch runs about 2,480 s and the code bench about
2,170 s.

## Notes for arrays

- The core holds 4,740 um2 of MIM in a column (C_INT 4,256, C_G 307, the
  two well and bias holds 128, the comparator's coupling 49), and the 128
  pixels of a column another 21,760 um2. The kit's recommended total MIM
  area per chip (rule MIM.gR, 174,800 um2) is therefore reached at about 7
  columns.
- The pixel current follows VDDPIX: at 193 nA it moves 0.18 nA (0.45 LSB)
  for 10 mV of VDDPIX above VDD, with VRST made from VDDPIX as in the
  benches (`signoff sim signoff/dualslope.toml pixel --corner typical
  --at vddpix=1.19,1.2,1.21`, schematic, on the pixel of commit 6af094f).
- One IREF line serves the fewer of 103 columns, because every cell is
  sampled again within 2 ms, and as many columns as fit in its 0.2 pF
  together with its track. The datasheet's "Columns per IREF line" gives
  the load of a column.
- VRST must settle every storage node of the array within the global reset,
  which a single replica at 190 nA does not do. The datasheet's "Reset
  level" gives the drive that the benches use.

## Running it

Two commands do all the set-up on a fresh machine of this kind (ngspice with
d_cosim, Icarus Verilog, the IHP kit under `PDK_ROOT` and `signoff` on the
PATH):

```
make run     # the whole circuit at typical: prints the pixel currents and codes
make test    # the tests of the project's own measurements and scripts
```

From a clean clone of commit 76ec145 with an empty HOME on this 8-core
machine, `make run` drew the four cells and ran the whole circuit in 3.7
minutes, and its last line was "Not a sign-off. Schematic of sg13g2_buf_1,
sg13g2_buf_4, pixel, sg13g2_dfrbp_1; runs in
build/signoff/dualslope.sim.top/spec" (its rows met, worst error 0.47 LSB).
`make test` then took 65 s, and its last line was "200 passed in 63.93s".

`make codes CORNER=slow_cold` runs one bench at one corner; every deck bench
has such a target. `make logic` runs the self-checking benches of the
control (Icarus and Verilator) and of the column model, `make flow` takes
the control through the OpenROAD flow, and `make gds` draws the core.
`make plots REPORT=<run folder>` draws the datasheet's plots from the run
folder of one `signoff run signoff/dualslope.toml`. Four longer records run
outside CI, and their results are in "Corners, crossings and mismatch" in
`doc/`:

```
make -j 2 sweep     # sixteen currents, to within an LSB of both ends, at three corners
make crossings      # each block's shortest bench at the crossings of the ranges
make mismatch       # colmatch and si_copy with 30 samples at slow_cold and fast_hot
make model-records  # the model at the same three corners against the sweep's codes
```

## Sign-off

The project needs `signoff`, the team's sign-off tool, which runs every bench
of `signoff/dualslope.toml` at the corners and with the mismatch samples that
its rows name, and holds each figure to the specification's limits
(`signoff/dualslope.limits.toml`, a copy of the locked limits). Only its last
line `SIGNOFF PASS` is signed off. While rows stay open the verdict is
`SIGNOFF OPEN`, and every open item is listed with its reason in
`signoff/pending`, which CI prints. CI (`.ci/run`) installs what it uses,
builds the control and the layouts, runs the tests and then `signoff run`
on each configuration: `signoff/dualslope.toml` for the whole specification,
and one analog configuration for each drawn block.

## Documents

`doc/datasheet.rst` is the IP's datasheet, for a designer who places it. The
design review of the plan and of the first cut, a row per finding with the
run that covers it, the notes on design failures met so far, each with its
cause and fix, and the records of the sweep, the crossings, mismatch and the
model against the sweep are in `doc/` too.
