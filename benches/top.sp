* Whole circuit from power-up: two columns, their pixels and the co-simulated control
.include benches/lib/control.sp
.include benches/lib/pixel_drive.sp
.include benches/lib/array.sp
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
Xpark vdd 0 iref park_n park_b park_busy si_cell

* global shutter from the sensor's row driver: reset to 20 us, exposure to 32 us
Vrst rst_src 0 pwl(0 0 1u -1.0 20u -1.0 20.2u {vddpix})
Rrst rst_src rst_line 1k
Vsh sh_src 0 pwl(0 0 1u -1.0 32u -1.0 32.2u {vddpix})
Rsh sh_src sh_line 1k
* anti-blooming drain clamps each photodiode once the shutter has closed
Vab ab_src 0 pwl(0 0 1u {vddpix} 32.4u {vddpix} 32.6u -1.0)
Rab ab_src ab_line 1k
Xvrst vddbias 0 vrst vrst_gen

* row drivers: kit buffers from the control's decoded selects
Xsel0 sel0_b sel0_n vdd 0 sg13g2_buf_1
Xsel1 sel1_b sel1_n vdd 0 sg13g2_buf_1

* column 0: two lit pixels and 126 dark rows
Xp00 vddpix0 0 vrst rst_line sh_line ab_line sel0_b col0 pixel light=300p
Xp01 vddpix0 0 vrst rst_line sh_line ab_line sel1_b col0 pixel light=1300p
Xrows0 vddpix0 0 vrst rst_line sh_line ab_line col0 rows126
* estimated wire load of the column line: 2.56 mm of Metal2
Cw_col0 col0 0 0.3p
* the converter's input current: Vline0 is an ammeter only
Vline0 col0 line0 0
Xcol0 vdd 0 line0 iref testi0 0 sample0 az strobe psteer nsteer cmp0 int0 column

* column 1
Xp10 vddpix1 0 vrst rst_line sh_line ab_line sel0_b col1 pixel light=1000p
Xp11 vddpix1 0 vrst rst_line sh_line ab_line sel1_b col1 pixel light=700p
Xrows1 vddpix1 0 vrst rst_line sh_line ab_line col1 rows126
Cw_col1 col1 0 0.3p
Vline1 col1 line1 0
Xcol1 vdd 0 line1 iref testi1 0 sample1 az strobe psteer nsteer cmp1 int1 column

* test inputs idle: the lines float on their switches
Ctesti0 testi0 0 0.1p
Ctesti1 testi1 0 0.1p

* This bench resolves codes of 0.39 % of full scale, so it runs at ngspice's
* default relative tolerance. The configuration's 1e-4 serves the 0.1 % copy
* benches and would more than double this run. With the default gmin the
* time step collapsed where the comparator falls in the fixed current. A gmin
* of 1e-11 moved a held SI copy by 0.0006 % over 2 ms (si_hold at typical);
* 1e-10 has not been run there.
.option reltol=1e-3 gmin=1e-10

.control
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
