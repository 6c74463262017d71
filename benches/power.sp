* Column power over one row period, with the column's own logic cells
.include benches/lib/phases.sp
.include benches/lib/pixel_drive.sp
.include benches/lib/column_logic.sp
.include spice/column.sp

* the column's rails, measured
Vdd vdd 0 {vdd}
Vddpix vddpix 0 {vddpix}
* shared circuits on a rail of their own
Vshared shared 0 {vdd}

Xphases shared 0 sample park az strobe psteer nsteer phases

* master reference and parking cell, shared by the columns
Iref shared iref 100n
Cref iref 0 0.2p
Xbuf_park park_b park shared 0 sg13g2_buf_1
Xpark shared 0 iref park_n park_b park_busy park_n si_cell

* 150 nA of pixel current from the pixel rail, and the 127 deselected rows
Itest vddpix testi 150n
Ctest testi 0 0.1p
Vtest_en test_src 0 {vdd}
Rtest_en test_src test_en 1k
Vrst_on rst_on 0 -1.0
Rrst rst_on rst_line 1k
Rsh rst_on sh_line 1k
Vab_off ab_line 0 {vddpix}
Xvrst shared 0 vrst vrst_gen
Xrows vddpix 0 vrst rst_line sh_line ab_line col dark_rows
Cw_col col 0 0.3p

Xcol vdd 0 col iref testi test_en sample az strobe psteer nsteer cmp int column

* Both cells hold an earlier copy, as they do between refreshes, so the
* sample starts a few mV from its final value rather than from a cold gate.
.ic v(xcol.xsi.g)=0.64 v(xpark.g)=0.64

* The column's logic cells run on their own rail after the row, through three
* windows of 40 clocks: idle with only the clock gates clocked (21 to 22 us),
* the preset, the start of the fixed current, the comparator's fall and the
* code load (22 to 23 us), and the rest of the fixed current (23 to 24 us).
* Clocking them through the whole row would set this bench's run time.
Vlogic logic_rail 0 {vdd}
Vclock clock_src 0 pulse(0 {vdd} 21.01u 0.5n 0.5n 12n 25n)
Rclock clock_src clk 50
Vrst_n rst_n 0 {vdd}
Vpreset preset_src 0 pwl(0 0 22u 0 22.0001u {vdd} 22.025u {vdd} 22.0251u 0)
Rpreset preset_src preset 50
Vdischarge discharge_src 0 pwl(0 0 22.025u 0 22.0251u {vdd})
Rdischarge discharge_src discharging 50
Vcmp_logic cmp_logic_src 0 pwl(0 {vdd} 22.25u {vdd} 22.2505u 0)
Rcmp_logic cmp_logic_src cmp_logic 1k
Vcount0 count0_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 24.5n 50n)
Vcount1 count1_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 49.5n 100n)
Vcount2 count2_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 99.5n 200n)
Vcount3 count3_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 199.5n 400n)
Vcount4 count4_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 399.5n 800n)
Vcount5 count5_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 799.5n 1600n)
Vcount6 count6_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 1599.5n 3200n)
Vcount7 count7_src 0 pulse(0 {vdd} 21.011u 0.5n 0.5n 3199.5n 6400n)
Rcount0 count0_src count0 50
Rcount1 count1_src count1 50
Rcount2 count2_src count2 50
Rcount3 count3_src count3 50
Rcount4 count4_src count4 50
Rcount5 count5_src count5 50
Rcount6 count6_src count6 50
Rcount7 count7_src count7 50
Xlogic logic_rail 0 clk rst_n cmp_logic preset discharging
+ count0 count1 count2 count3 count4 count5 count6 count7
+ code0 code1 code2 code3 code4 code5 code6 code7 overflow column_logic

* This bench averages supply current to well under 1 %, so it runs at
* ngspice's default relative tolerance. The configuration's 1e-4 serves the
* 0.1 % copy benches and would more than double this run.
.option reltol=1e-3

.control
save i(vdd) i(vddpix) i(vlogic) v(vdd) v(vddpix)
tran 2n 24u 0 10n

* analog column over one row period: the sample at 1 us through the end of
* the fixed current
meas tran i_vdd avg i(vdd) from=1u to=20.4u
meas tran i_pix avg i(vddpix) from=1u to=20.4u
meas tran v_vdd avg v(vdd) from=1u to=20.4u
meas tran v_pix avg v(vddpix) from=1u to=20.4u

* logic: charge over a row of 19.4 us, of which 12.8 us idle, the 1 us
* window with the row's events, and 5.6 us more of fixed current
meas tran i_idle avg i(vlogic) from=21u to=22u
meas tran q_events integ i(vlogic) from=22u to=23u
meas tran i_fixed avg i(vlogic) from=23u to=24u
let logic_ua = -1e6 * (i_idle * 12.8e-6 + q_events + i_fixed * 5.6e-6) / 19.4e-6

let vdd_ua = -1e6 * i_vdd
let vddpix_ua = -1e6 * i_pix
let column_uw = v_vdd * (vdd_ua + logic_ua) + v_pix * vddpix_ua
print vdd_ua vddpix_ua logic_ua column_uw
.endc
.end
