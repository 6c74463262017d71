* Codes of one column for four currents from the test input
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
Xpark vdd 0 iref park_n park_b park_busy park_n si_cell
* The control serves two columns, so the second column's cell samples the line
* in its turns; without it the line floats to the rail in those 4 us.
Xbuf_neighbour neighbour_b sample1 vdd 0 sg13g2_buf_1
Xneighbour vdd 0 iref neighbour_n neighbour_b neighbour_busy neighbour_n si_cell

* test current in nA: steps for each row inside the sample that precedes it
* make sweep sets other currents through these parameters
.param i0=110 i1=150 i2=190 i3=200
.csparam i0={i0} i1={i1} i2={i2} i3={i3}
Itest vdd testi pwl(0 0 1u {i0*1n} 62.485u {i0*1n} 62.486u {i1*1n} 81.885u {i1*1n} 81.886u {i2*1n} 101.285u {i2*1n} 101.286u {i3*1n})
Ctest testi 0 0.1p
Vtest_en test_src 0 pwl(0 0 1u {vdd})
Rtest_en test_src test_en 1k

* column line: 127 deselected rows, all holding the reset level
Vrst_on rst_on 0 pwl(0 0 1u -1.0)
Rrst rst_on rst_line 1k
Rsh rst_on sh_line 1k
Vab_off ab_line 0 pwl(0 0 1u {vddpix})
Xvrst vddpix 0 vrst vrst_gen
Xrows vddpix 0 vrst rst_line sh_line ab_line col dark_rows
* estimated wire load of the column line: 2.56 mm of Metal2
Cw_col col 0 0.3p

* the column
Xcol vdd 0 col iref testi test_en sample0 az strobe psteer nsteer cmp int column

* The configuration's relative tolerance of 1e-4 holds here too, and steps are
* at most 5 ns. At 1e-3, and at 1e-4 with 10 ns steps for some currents near
* the top of the range, the solver kept its longest step into the comparator's
* regenerative edge and then could not leave the last point ("timestep too
* small" at the fall).

.control
save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(ovf) v(int)
tran 2n 120u 0 5n

* codes, read 200 ns after each row; the bridges swing the full rail
let half = 0.5
let current = vector(4)
let current[0] = i0
let current[1] = i1
let current[2] = i2
let current[3] = i3
let code = vector(4)
let t_read = vector(4)
let t_read[0] = 61.685e-6
let t_read[1] = 81.085e-6
let t_read[2] = 100.485e-6
let t_read[3] = 119.885e-6
let k = 0
while k < 4
  let tr = t_read[k]
  * a read that fails leaves its bit at -1, and the row's code at -1000
  let b0 = -1
  let b1 = -1
  let b2 = -1
  let b3 = -1
  let b4 = -1
  let b5 = -1
  let b6 = -1
  let b7 = -1
  meas tran b0 find v(c0) at=$&tr
  meas tran b1 find v(c1) at=$&tr
  meas tran b2 find v(c2) at=$&tr
  meas tran b3 find v(c3) at=$&tr
  meas tran b4 find v(c4) at=$&tr
  meas tran b5 find v(c5) at=$&tr
  meas tran b6 find v(c6) at=$&tr
  meas tran b7 find v(c7) at=$&tr
  let unread = (b0 lt 0) + (b1 lt 0) + (b2 lt 0) + (b3 lt 0) + (b4 lt 0) + (b5 lt 0) + (b6 lt 0) + (b7 lt 0)
  let code[k] = (b0 gt half) + 2*(b1 gt half) + 4*(b2 gt half) + 8*(b3 gt half) + 16*(b4 gt half) + 32*(b5 gt half) + 64*(b6 gt half) + 128*(b7 gt half)
  if unread > 0
    let code[k] = -1000
  end
  let k = k + 1
end
let flag_200 = -1
meas tran flag_200 find v(ovf) at=119.885u

* swing in the last row: INT from the start of the fixed time to its peak
let int_start = -1
let int_peak = -1
meas tran int_start find v(int) at=106.685u
meas tran int_peak max v(int) from=106.685u to=114u

* errors against the ideal code of each row's current, clamped as the logic clamps
let ideal = 256 * (current / 100 - 1)
let ideal = ideal * (ideal gt 0)
let ideal = ideal - (ideal - 255) * (ideal gt 255)
let error = code - ideal
let current_0_na = current[0]
let current_1_na = current[1]
let current_2_na = current[2]
let current_3_na = current[3]
let code_0 = code[0]
let code_1 = code[1]
let code_2 = code[2]
let code_3 = code[3]
let error_110_lsb = error[0]
let error_150_lsb = error[1]
let error_190_lsb = error[2]
let error_200_lsb = error[3]
let swing_mv = 1000 * (int_peak - int_start)
print current_0_na current_1_na current_2_na current_3_na
print code_0 code_1 code_2 code_3 flag_200
print error_110_lsb error_150_lsb error_190_lsb error_200_lsb swing_mv
.endc
.end
