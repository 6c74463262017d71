* Column code at 150 nA as a real number, from the comparator's crossing time
.include benches/lib/phases.sp
.include benches/lib/pixel_drive.sp
.include spice/column.sp

Vdd vdd 0 {vdd}
Vddpix vddpix 0 {vddpix}
Xphases vdd 0 sample park az strobe psteer nsteer phases

* master reference on its 0.2 pF line, with the parking cell
Iref vdd iref 100n
Cref iref 0 0.2p
Xbuf_park park_b park vdd 0 sg13g2_buf_1
Xpark vdd 0 iref park_n park_b park_busy park_n si_cell

* 150 nA on the test input, 127 deselected rows on the line
Itest vdd testi 150n
Ctest testi 0 0.1p
Vtest_en test_src 0 {vdd}
Rtest_en test_src test_en 1k
Vrst_on rst_on 0 -1.0
Rrst rst_on rst_line 1k
Rsh rst_on sh_line 1k
Vab_off ab_line 0 {vddpix}
Xvrst vddpix 0 vrst vrst_gen
Xrows vddpix 0 vrst rst_line sh_line ab_line col dark_rows
* estimated wire load of the column line
Cw_col col 0 0.3p

Xcol vdd 0 col iref testi test_en sample az strobe psteer nsteer cmp int column

* Both cells hold an earlier copy, as they do between refreshes, so the
* sample starts a few mV from its final value rather than from a cold gate.
.ic v(xcol.xsi.g)=0.64 v(xpark.g)=0.64

.control
save v(cmp)
tran 2n 20.4u 0 10n

* The fall is searched only in the fixed current, from PSTEER's fall at
* 13.8 us to its end at 20.4 us, which bounds the code to 0 to 264; a fall in
* reset or the fixed time would otherwise read as a code far below zero. A
* column with no fall there prints no code, so the matching row gets no value
* from its run, and its error reads as at least the whole fixed current less
* the ideal 128 clocks, as the control reads such a column above the range.
let t_fall = 0
meas tran t_fall when v(cmp)=0.6 fall=last from=13.8u to=20.4u
if t_fall > 13.8e-6
  let code_lsb = (t_fall - 13.8e-6) / 25e-9
  let code_error_lsb = code_lsb - 128
  print code_lsb code_error_lsb
else
  echo "colmatch: CMP never falls in the fixed current"
  let code_error_lsb = 264 - 128
  print code_error_lsb
end
.endc
.end
