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

RESULTS_TABLE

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
