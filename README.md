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
 [pixel x 128 rows] --COL--> [col_cascode] --P--+--> INT    (fixed time)
   (row select low)           (TESTI, TEST)     +--> VTL    (reset, fixed current)
 IREF 100 nA, 0.2 pF --[si_cell: sample switch]--> N --+--> INT  (fixed time, fixed current until CMP falls)
   parking si_cell on the same line                    +--> VTL  (otherwise, unless BUSY)
 [toggle]: steering, VTL replica, C_INT 6.4 pF on INT
 [comparator]: auto-zeroed inverter chain on INT --> CMP --> code register (rtl/)
```

| Block | File | Contents |
|---|---|---|
| pixel | `spice/pixel.sp` | five thick-oxide PMOS (reset, shutter, anti-blooming, transconductor, row select), p+/n-well photodiode, 255 fF storage MIM |
| col_cascode | `spice/col_cascode.sp` | two lv PMOS cascodes with their own bias branches, thick-oxide test-current switch |
| si_cell | `spice/si_cell.sp` | sg13_hv_nmos memory transistor with cascode and C_G, hv PMOS gate switch and dummy, sample switch with a 50 ns local delay, BUSY out |
| toggle | `spice/toggle.sp` | steering of P and N (N has a third state while BUSY), VTL replica, C_INT |
| comparator | `spice/comparator.sp` | auto-zeroed first inverter with a T-switch on INT, STROBE clamp, AC-coupled auto-zeroed second stage, output with a hold during reset |
| column | `spice/column.sp` | joins the blocks, with a kit `sg13g2_buf_1` on every control input |
| control | `rtl/` | SI sample sequencing, shared counter, each column's gated synchroniser and code register |

### Ports of the column slice

| Port | Direction | Use |
|---|---|---|
| VDD, VSS | supply | 1.14 to 1.26 V analog rail and ground |
| VDDPIX | supply | pixel rail, equal to VDD |
| IREF | in | 100 nA master reference on a 0.2 pF line |
| VRST | in | pixel reset level, from a replica of the transconductor at 190 nA |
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
| Fixed time | 256 | PSTEER, NSTEER, STROBE |
| Fixed current | 264 | NSTEER until CMP falls |

At power-up the control selects the first row with P on VTL for 20 us, then
samples every SI cell three times: the first sample from a cold gate only
slews C_G. The parking cell samples whenever no column cell
does, and SAMPLE moves from one cell to the next on a single clock edge.

## Results

The table below is the one that `signoff run signoff/dualslope.toml` wrote in
the CI run (`.ci/run`) on a clean clone of commit 512ea5f, which took 39
minutes on 8 cores. Every figure comes from the schematic, because no block
is drawn yet. *Where* names the corner of the worst value, and the mismatch
rows are the sigma of 30 fixed-seed samples at typical. Rows that are not
measured or missed stand in `signoff/pending` with their reasons: the model,
agreement and flow rows have no bench yet, the whole circuit at slow_cold did
not finish within its 30 minutes, and SI droop and pixel retention missed
after three attempts each.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Code error at 110 nA | at least -3, at most 3 | -1.6 | LSB | fast_hot | -1.6 | -0.6 | met on the schematic |
| Code error at 150 nA | at least -3, at most 3 | 0 | LSB | typical | 0 | 0 | met on the schematic |
| Code error at 190 nA | at least -3, at most 3 | -0.4 | LSB | typical | -0.4 | -0.4 | met on the schematic |
| Integrating swing at 200 nA | at most 120 | 109.49 | mV | fast_hot | 89.836 | 109.49 | met on the schematic |
| Sigma of copied-reference error | at most 0.15 | 0.0081745 | % | typical, sigma of 30 samples | 0.0081745 | 0.0081745 | met on the schematic |
| Column-to-column code sigma at 150 nA | at most 0.6 | 0.099298 | LSB | typical, sigma of 30 samples | 0.099298 | 0.099298 | met on the schematic |
| Column-to-column code sigma at 150 nA (stretch) | at most 0.4 | 0.099298 | LSB | typical, sigma of 30 samples | 0.099298 | 0.099298 | met on the schematic (stretch) |
| SI cell settling error at the end of the 4 us sample phase | at most 0.1 | 0.037051 | % | slow_cold | 0.037051 | 0.037051 | met on the schematic |
| INL over the full ramp (model) | at most 1 |  | LSB |  |  |  | not measured |
| Code steps that fall as the pixel current rises, over the full ramp (model) | at most 0 |  |  |  |  |  | not measured |
| Column power | at most 25 | 13.759 | uW | typical | 13.759 | 13.759 | met on the schematic |
| Model against transistor codes | at most 1 |  | LSB |  |  |  | not measured |
| Input-referred column noise, estimated from .noise | at most 0.7 | 0.052627 | LSB | fast_hot | 0.047076 | 0.052627 | met on the schematic (stretch) |
| Whole circuit, worst code error against the measured pixel current | at most 3 | 0.34406 | LSB | typical | 0.34406 | 0.34406 | met on the schematic |
| Whole circuit, worst code error against the measured pixel current | at most 3 |  | LSB |  |  |  | not measured |
| Smallest phase margin of the feedback loops | at least 60 | 89.706 | deg | fast_hot | 89.706 | 91.007 | met on the schematic |
| Bias start-up after the supply ramp | at most 20 | 1.11 | us | slow_cold | 1.07 | 1.11 | met on the schematic |
| Self-checking bench failures | at most 0 | 0 |  | typical | 0 | 0 | met |
| Unknown outputs after reset | at most 0 | 0 |  | typical | 0 | 0 | met |
| Routing and DRC violations of the control | at most 0 |  |  |  |  |  | not measured |
| Worst setup slack of the control | at least 0 |  | ns |  |  |  | not measured |
| Worst hold slack of the control | at least 0 |  | ns |  |  |  | not measured |
| SI copy error after a hand-over, delivered into the toggle | at least -0.2, at most 0.2 | -0.12749 | % | slow_cold | -0.12749 | -0.10642 | met on the schematic |
| SI copy droop over a 2 ms hold | at least -0.05, at most 0.05 | -0.060425 | % | fast_hot | -0.060425 | -0.060425 | missed on the schematic |
| Pixel current change over a 2.5 ms frame readout, within one LSB | at least -0.39, at most 0.39 | 0.6793 | nA | fast_hot | 0.6793 | 0.6793 | missed on the schematic |
| Row select drop at 200 nA | at most 50 | 38.185 | mV | slow_cold | 17.468 | 38.185 | met on the schematic |
| Leakage of 127 deselected rows into the column line | at most 0.3 | 0.19121 | nA | fast_hot | 4.9034e-05 | 0.19121 | met on the schematic |
| Output resistance of the column double cascode | at least 10 | 54.753 | GOhm | fast_hot | 54.753 | 365.67 | met on the schematic |
| Pixel current change over the 120 mV swing of P | at most 0.05 | 0.0010957 | % | fast_hot | 0.00016517 | 0.0010957 | met on the schematic |
| Comparator trip point V_M, for the headroom of P and N | at least 420, at most 550 | 452.5 | mV | slow_cold | 452.5 | 458.1 | met on the schematic |
| Comparator delay on the 0.39 mV-per-clock ramp | at least -25, at most 25 | 21.11 | ns | slow_cold | -0.13 | 21.11 | met on the schematic |
| Current that INT loses with the first stage held low, a quarter of an LSB | at most 100 | 46.366 | pA | fast_hot | 1.3955 | 46.366 | met on the schematic |

The whole-circuit bench of that run (`top`, typical, schematic) converted
these pixel currents, measured on each column line over its fixed time:

| Column | Row | Pixel current (nA) | Code | Error (LSB) |
|---|---|---|---|---|
| 0 | 0 | 152.0 | 133 | -0.21 |
| 0 | 1 | 102.8 | 7 | -0.16 |
| 1 | 0 | 112.4 | 32 | +0.34 |
| 1 | 1 | 134.7 | 89 | +0.26 |

## Running it

Two commands do all the set-up on a fresh machine of this kind (ngspice with
d_cosim, Icarus Verilog, the IHP kit under `PDK_ROOT` and `signoff` on the
PATH):

```
make run     # the whole circuit at typical: prints the pixel currents and codes
make test    # the tests of the project's own measurements and scripts
```

`make codes CORNER=slow_cold` runs one bench at one corner; every bench has
such a target. `make logic` runs the control's self-checking benches.

## Sign-off

The project needs `signoff`, the team's sign-off tool, which runs every bench
of `signoff/dualslope.toml` at the corners and with the mismatch samples that
its rows name, and holds each figure to the specification's limits
(`signoff/dualslope.limits.toml`, a copy of the locked limits). Only its last
line `SIGNOFF PASS` is signed off. While rows stay open the verdict is
`SIGNOFF OPEN`, and every open item is listed with its reason in
`signoff/pending`, which CI prints. CI (`.ci/run`) installs what it uses,
builds the control, runs the tests and then `signoff run` on each
configuration.

## Documents

The design review of the plan, a row per finding with the run that covers
it, and the notes on design failures met so far, each with its cause and
fix, are in `doc/`.
