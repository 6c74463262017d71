* Codes of one column for 110, 150, 190 and 200 nA from the test input
.include benches/lib/control.sp
.include benches/lib/pixel_drive.sp
.include spice/column.sp

* The column powers up as in use: the rails ramp over 1 us and the control
* leaves reset at 2.1 us, pre-selects and samples each cell three times. Row k
* then resets at 46.085 + 19.4 k us, has its fixed time from 48.485 + 19.4 k us,
* its fixed current from 54.885 + 19.4 k us and its code by 61.485 + 19.4 k us.

* supplies
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddpix vddpix 0 pwl(0 0 1u {vddpix})

* clock, reset and co-simulated control
Xclock vdd 0 clk rst_n clock_reset release=2.1u
Xcontrol vdd 0 clk rst_n cmp vdd
+ sample0 sample1 park az strobe psteer nsteer sel0_n sel1_n valid
+ c0 c1 c2 c3 c4 c5 c6 c7 ovf
+ u0 u1 u2 u3 u4 u5 u6 u7 uovf control2

* master reference on its 0.2 pF line, with the parking cell
* every source ramps with the rails, so the operating point at 0 s is trivial
Iref vdd iref pwl(0 0 1u 100n)
Cref iref 0 0.2p
Xbuf_park park_b park vdd 0 sg13g2_buf_1
Xpark vdd 0 iref park_n park_b park_busy si_cell

* test current: steps for each row inside the sample that precedes it
Itest vdd testi pwl(0 0 1u 110n 62.485u 110n 62.486u 150n 81.885u 150n 81.886u 190n 101.285u 190n 101.286u 200n)
Ctest testi 0 0.1p
Vtest_en test_src 0 pwl(0 0 1u {vdd})
Rtest_en test_src test_en 1k

* column line: 127 deselected rows, all holding the reset level
Vrst_on rst_on 0 pwl(0 0 1u -1.0)
Rrst rst_on rst_line 1k
Rsh rst_on sh_line 1k
Vab_off ab_line 0 pwl(0 0 1u {vddpix})
Xvrst vddpix 0 vrst vrst_gen
Xrows vddpix 0 vrst rst_line sh_line ab_line col rows127
* estimated wire load of the column line: 2.56 mm of Metal2
Cw_col col 0 0.3p

* the column
Xcol vdd 0 col iref testi test_en sample0 az strobe psteer nsteer cmp int column

* This bench resolves codes of 0.39 % of full scale, so it runs at ngspice's
* default relative tolerance. The configuration's 1e-4 serves the 0.1 % copy
* benches and would more than double this run. With the default gmin the
* time step collapsed where the comparator falls in the fixed current. A gmin
* of 1e-11 moved a held SI copy by 0.0006 % over 2 ms (si_hold at typical);
* 1e-10 has not been run there.
.option reltol=1e-3 gmin=1e-10

.control
tran 2n 120u 0 10n

* codes, read 200 ns after each row; the bridges swing the full rail
let half = 0.5
* a code that a failed read leaves behind fails every row
let code = 0 * vector(4) - 1000
let t_read = vector(4)
let t_read[0] = 61.685e-6
let t_read[1] = 81.085e-6
let t_read[2] = 100.485e-6
let t_read[3] = 119.885e-6
let bitv = vector(8)
let k = 0
while k < 4
  let tr = t_read[k]
  meas tran b0 find v(c0) at=$&tr
  meas tran b1 find v(c1) at=$&tr
  meas tran b2 find v(c2) at=$&tr
  meas tran b3 find v(c3) at=$&tr
  meas tran b4 find v(c4) at=$&tr
  meas tran b5 find v(c5) at=$&tr
  meas tran b6 find v(c6) at=$&tr
  meas tran b7 find v(c7) at=$&tr
  let code[k] = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half)
  let k = k + 1
end
meas tran flag_200 find v(ovf) at=119.885u

* swing at 200 nA: INT from the start of the fixed time to its peak
meas tran int_start find v(int) at=106.685u
meas tran int_peak max v(int) from=106.685u to=114u

let code_110 = code[0]
let code_150 = code[1]
let code_190 = code[2]
let code_200 = code[3]
let error_110_lsb = code[0] - 256 * (110/100 - 1)
let error_150_lsb = code[1] - 256 * (150/100 - 1)
let error_190_lsb = code[2] - 256 * (190/100 - 1)
let error_200_lsb = code[3] - 256 * (200/100 - 1)
let swing_mv = 1000 * (int_peak - int_start)
print code_110 code_150 code_190 code_200
print error_110_lsb error_150_lsb error_190_lsb error_200_lsb swing_mv
.endc
.end
