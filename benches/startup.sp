* Bias start-up of one column after a supply ramp from 0 V
.include benches/lib/pixel_drive.sp
.include spice/column.sp

* rails ramp over 1 us; the control holds reset levels, as the logic does
Vdd vdd 0 pwl(0 0 1u {vdd})
Vddpix vddpix 0 pwl(0 0 1u {vddpix})
Rsample 0 sample 50
Raz vdd az 50
Rpark vdd park 50
Rlow 0 low 50

* master reference on its line, with the parking cell sampling
Iref vdd iref 100n
Cref iref 0 0.2p
Xbuf_park park_b park vdd 0 sg13g2_buf_1
Xpark vdd 0 iref park_n park_b park_busy park_n si_cell

* 150 nA on the column line with its 127 deselected rows
Itest vddpix testi 150n
Ctest testi 0 0.1p
Rtest_en vdd test_en 1k
Vrst_on rst_on 0 -1.0
Rrst rst_on rst_line 1k
Rsh rst_on sh_line 1k
Xvrst vddpix 0 vrst vrst_gen
Xrows vddpix 0 vrst rst_line sh_line vddpix col dark_rows
Cw_col col 0 0.3p

Xcol vdd 0 col iref testi test_en sample az low low low cmp int column

* This bench judges settling to 1 %, so it runs at ngspice's default
* relative tolerance. The configuration's 1e-4 serves the 0.1 % copy benches
* and would more than double this run.
.option reltol=1e-3

.control
save v(xcol.xcascode.vb1) v(xcol.xcascode.vb2) v(xcol.xsi.vw) v(xcol.xsi.vn) v(xcol.vtl)
tran 5n 40u 0 20n
* the last time that any bias node lies outside 1% of its final value
meas tran f0 find v(xcol.xcascode.vb1) at=40u
meas tran f1 find v(xcol.xcascode.vb2) at=40u
meas tran f2 find v(xcol.xsi.vw) at=40u
meas tran f3 find v(xcol.vtl) at=40u
meas tran f4 find v(xcol.xsi.vn) at=40u
let out0 = abs(v(xcol.xcascode.vb1) - f0) gt 0.01 * abs(f0)
let out1 = abs(v(xcol.xcascode.vb2) - f1) gt 0.01 * abs(f1)
let out2 = abs(v(xcol.xsi.vw) - f2) gt 0.01 * abs(f2)
let out3 = abs(v(xcol.vtl) - f3) gt 0.01 * abs(f3)
let out4 = abs(v(xcol.xsi.vn) - f4) gt 0.01 * abs(f4)
let outside = (out0 + out1 + out2 + out3 + out4) gt 0
let last_outside = vecmax(time * outside)
* counted from the start of the ramp
let settle_us = 1e6 * last_outside
print f0 f1 f2 f3 f4 settle_us
.endc
.end
