* Whole circuit from power-up: two columns, their pixels and the co-simulated control
.include benches/lib/control.sp
.include benches/lib/pixel_drive.sp
.include spice/column.sp

* The supplies ramp over 1 us and the control leaves reset at 2.1 us. Row 0
* then has its fixed time from 48.485 us and its code by 61.485 us; row 1
* has its fixed time from 67.885 us and its code by 80.885 us.

* supplies
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddpix0 vddpix0 0 pwl(0 0 1u {vddpix})
Vddpix1 vddpix1 0 pwl(0 0 1u {vddpix})
Vddbias vddbias 0 pwl(0 0 1u {vddpix})

* clock, reset and co-simulated control
Xclock vdd 0 clk rst_n clock_reset release=2.1u
Xcontrol vdd 0 clk rst_n cmp0 cmp1
+ sample0 sample1 park az strobe psteer nsteer sel0_n sel1_n valid
+ a0 a1 a2 a3 a4 a5 a6 a7 aovf
+ b0 b1 b2 b3 b4 b5 b6 b7 bovf control2

* master reference on its 0.2 pF line, with the parking cell
* every source ramps with the rails, so the operating point at 0 s is trivial
Iref vdd iref pwl(0 0 1u 100n)
Cref iref 0 0.2p
Xbuf_park park_b park vdd 0 sg13g2_buf_1
Xpark vdd 0 iref park_n park_b park_busy park_n si_cell

* global shutter from the sensor's row driver: reset to 20 us, exposure to 32 us
Vrst rst_src 0 pwl(0 0 1u -1.0 20u -1.0 20.2u {vddpix})
Rrst rst_src rst_line 1k
Vsh sh_src 0 pwl(0 0 1u -1.0 32u -1.0 32.2u {vddpix})
Rsh sh_src sh_line 1k
* anti-blooming drain clamps each photodiode once the shutter has closed
Vab ab_src 0 pwl(0 0 1u {vddpix} 32.4u {vddpix} 32.6u -1.0)
Rab ab_src ab_line 1k
Xvrst vddbias 0 vrst vrst_gen

* row drivers: kit buffers from the control's decoded selects, each into an
* estimated row line of 2 mm of Metal2 with the select gates of 100 columns
Xsel0 drive0 sel0_n vdd 0 sg13g2_buf_4
Rrow0 drive0 sel0_b 800
Crow0 sel0_b 0 1p
Xsel1 drive1 sel1_n vdd 0 sg13g2_buf_4
Rrow1 drive1 sel1_b 800
Crow1 sel1_b 0 1p

* column 0: two lit pixels and 126 dark rows
Xp00 vddpix0 0 vrst rst_line sh_line ab_line sel0_b col0 pd00 pixel
Xl00 vddpix0 pd00 photocurrent current=300p
Xp01 vddpix0 0 vrst rst_line sh_line ab_line sel1_b col0 pd01 pixel
Xl01 vddpix0 pd01 photocurrent current=1300p
Xrows0 vddpix0 0 vrst rst_line sh_line ab_line col0 dark_rows rows=126
* estimated wire load of the column line: 2.56 mm of Metal2
Cw_col0 col0 0 0.3p
* the converter's input current: Vline0 is an ammeter only
Vline0 col0 line0 0
Xcol0 vdd 0 line0 iref testi0 0 sample0 az strobe psteer nsteer cmp0 int0 column

* column 1
Xp10 vddpix1 0 vrst rst_line sh_line ab_line sel0_b col1 pd10 pixel
Xl10 vddpix1 pd10 photocurrent current=1000p
Xp11 vddpix1 0 vrst rst_line sh_line ab_line sel1_b col1 pd11 pixel
Xl11 vddpix1 pd11 photocurrent current=700p
Xrows1 vddpix1 0 vrst rst_line sh_line ab_line col1 dark_rows rows=126
Cw_col1 col1 0 0.3p
Vline1 col1 line1 0
Xcol1 vdd 0 line1 iref testi1 0 sample1 az strobe psteer nsteer cmp1 int1 column

* test inputs idle: the lines float on their switches
Ctesti0 testi0 0 0.1p
Ctesti1 testi1 0 0.1p

* The configuration's relative tolerance of 1e-4 holds here too. At 1e-3 the
* solver kept its 10 ns step into the comparator's regenerative edge and then
* could not leave the last point ("timestep too small" at the fall).

.control
save v(a0) v(a1) v(a2) v(a3) v(a4) v(a5) v(a6) v(a7) v(aovf) v(b0) v(b1) v(b2) v(b3) v(b4) v(b5) v(b6) v(b7) v(bovf) i(vline0) i(vline1)
tran 2n 81.2u 0 10n

let half = 0.5

* pixel currents: the column line's current into the converter over each
* fixed time, with the deselected rows' leakage and without the photocurrent
meas tran i00 avg i(vline0) from=48.5u to=54.85u
meas tran i01 avg i(vline0) from=67.9u to=74.25u
meas tran i10 avg i(vline1) from=48.5u to=54.85u
meas tran i11 avg i(vline1) from=67.9u to=74.25u

* codes, read 200 ns after each row
meas tran a0r0 find v(a0) at=61.685u
meas tran a1r0 find v(a1) at=61.685u
meas tran a2r0 find v(a2) at=61.685u
meas tran a3r0 find v(a3) at=61.685u
meas tran a4r0 find v(a4) at=61.685u
meas tran a5r0 find v(a5) at=61.685u
meas tran a6r0 find v(a6) at=61.685u
meas tran a7r0 find v(a7) at=61.685u
meas tran b0r0 find v(b0) at=61.685u
meas tran b1r0 find v(b1) at=61.685u
meas tran b2r0 find v(b2) at=61.685u
meas tran b3r0 find v(b3) at=61.685u
meas tran b4r0 find v(b4) at=61.685u
meas tran b5r0 find v(b5) at=61.685u
meas tran b6r0 find v(b6) at=61.685u
meas tran b7r0 find v(b7) at=61.685u
meas tran a0r1 find v(a0) at=81.085u
meas tran a1r1 find v(a1) at=81.085u
meas tran a2r1 find v(a2) at=81.085u
meas tran a3r1 find v(a3) at=81.085u
meas tran a4r1 find v(a4) at=81.085u
meas tran a5r1 find v(a5) at=81.085u
meas tran a6r1 find v(a6) at=81.085u
meas tran a7r1 find v(a7) at=81.085u
meas tran b0r1 find v(b0) at=81.085u
meas tran b1r1 find v(b1) at=81.085u
meas tran b2r1 find v(b2) at=81.085u
meas tran b3r1 find v(b3) at=81.085u
meas tran b4r1 find v(b4) at=81.085u
meas tran b5r1 find v(b5) at=81.085u
meas tran b6r1 find v(b6) at=81.085u
meas tran b7r1 find v(b7) at=81.085u
meas tran flag00 find v(aovf) at=61.685u
meas tran flag10 find v(bovf) at=61.685u
meas tran flag01 find v(aovf) at=81.085u
meas tran flag11 find v(bovf) at=81.085u

let code_col0_row0 = (a0r0 gt half) + 2*(a1r0 gt half) + 4*(a2r0 gt half) + 8*(a3r0 gt half) + 16*(a4r0 gt half) + 32*(a5r0 gt half) + 64*(a6r0 gt half) + 128*(a7r0 gt half)
let code_col1_row0 = (b0r0 gt half) + 2*(b1r0 gt half) + 4*(b2r0 gt half) + 8*(b3r0 gt half) + 16*(b4r0 gt half) + 32*(b5r0 gt half) + 64*(b6r0 gt half) + 128*(b7r0 gt half)
let code_col0_row1 = (a0r1 gt half) + 2*(a1r1 gt half) + 4*(a2r1 gt half) + 8*(a3r1 gt half) + 16*(a4r1 gt half) + 32*(a5r1 gt half) + 64*(a6r1 gt half) + 128*(a7r1 gt half)
let code_col1_row1 = (b0r1 gt half) + 2*(b1r1 gt half) + 4*(b2r1 gt half) + 8*(b3r1 gt half) + 16*(b4r1 gt half) + 32*(b5r1 gt half) + 64*(b6r1 gt half) + 128*(b7r1 gt half)

let ipix_col0_row0_na = 1e9 * i00
let ipix_col1_row0_na = 1e9 * i10
let ipix_col0_row1_na = 1e9 * i01
let ipix_col1_row1_na = 1e9 * i11
* ideal codes from the measured currents, clamped as the logic clamps them
let ideal_col0_row0 = min(max(256 * (ipix_col0_row0_na / 100 - 1), 0), 255)
let ideal_col1_row0 = min(max(256 * (ipix_col1_row0_na / 100 - 1), 0), 255)
let ideal_col0_row1 = min(max(256 * (ipix_col0_row1_na / 100 - 1), 0), 255)
let ideal_col1_row1 = min(max(256 * (ipix_col1_row1_na / 100 - 1), 0), 255)
let error_col0_row0 = code_col0_row0 - ideal_col0_row0
let error_col1_row0 = code_col1_row0 - ideal_col1_row0
let error_col0_row1 = code_col0_row1 - ideal_col0_row1
let error_col1_row1 = code_col1_row1 - ideal_col1_row1
* a failed assignment leaves a value that fails the row
let errors = 0 * vector(4) + 1000
let errors[0] = abs(error_col0_row0)
let errors[1] = abs(error_col1_row0)
let errors[2] = abs(error_col0_row1)
let errors[3] = abs(error_col1_row1)
let error_lsb = vecmax(errors)
let overflows = (flag00 gt half) + (flag10 gt half) + (flag01 gt half) + (flag11 gt half)

print ipix_col0_row0_na ipix_col1_row0_na ipix_col0_row1_na ipix_col1_row1_na
print code_col0_row0 code_col1_row0 code_col0_row1 code_col1_row1
print error_col0_row0 error_col1_row0 error_col0_row1 error_col1_row1
print overflows error_lsb
.endc
.end
