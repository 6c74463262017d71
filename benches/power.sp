* Column power over one row period, with the column's own logic cells
.include benches/lib/phases.sp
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
Xpark shared 0 iref park_n park_b park_busy si_cell

* 150 nA of pixel current from the pixel rail. The 127 deselected rows are
* left out: they add about 1 pA here (pixel bench) but, with the 40 MHz clock
* that the logic cells need, they would set the run time. Their junctions
* are in the line's capacitance.
Itest vddpix testi 150n
Ctest testi 0 0.1p
Vtest_en test_src 0 {vdd}
Rtest_en test_src test_en 1k
* estimated line load: 2.56 mm of Metal2 and 128 select drains
Cw_col col 0 0.45p

Xcol vdd 0 col iref testi test_en sample az strobe psteer nsteer cmp int column

* counter clock, the shared counter's bits and the phase lines of the logic
Vclock clock_src 0 pulse(0 {vdd} 10n 0.5n 0.5n 12n 25n)
Rclock clock_src clk 50
Vrst_n rst_n 0 {vdd}
Vpreset preset_src 0 pwl(0 0 13.775u 0 13.7751u {vdd} 13.8u {vdd} 13.8001u 0)
Rpreset preset_src preset 50
Vdischarge discharge_src 0 pwl(0 0 13.8u 0 13.8001u {vdd} 20.4u {vdd} 20.4001u 0)
Rdischarge discharge_src discharging 50
Vcount0 count0 0 pulse(0 {vdd} 11n 0.5n 0.5n 24.5n 50n)
Vcount1 count1 0 pulse(0 {vdd} 11n 0.5n 0.5n 49.5n 100n)
Vcount2 count2 0 pulse(0 {vdd} 11n 0.5n 0.5n 99.5n 200n)
Vcount3 count3 0 pulse(0 {vdd} 11n 0.5n 0.5n 199.5n 400n)
Vcount4 count4 0 pulse(0 {vdd} 11n 0.5n 0.5n 399.5n 800n)
Vcount5 count5 0 pulse(0 {vdd} 11n 0.5n 0.5n 799.5n 1600n)
Vcount6 count6 0 pulse(0 {vdd} 11n 0.5n 0.5n 1599.5n 3200n)
Vcount7 count7 0 pulse(0 {vdd} 11n 0.5n 0.5n 3199.5n 6400n)
Xlogic vdd 0 clk rst_n cmp preset discharging
+ count0 count1 count2 count3 count4 count5 count6 count7
+ code0 code1 code2 code3 code4 code5 code6 code7 overflow column_logic

* Both cells hold an earlier copy, as they do between refreshes, so the
* sample starts a few mV from its final value rather than from a cold gate.
.ic v(xcol.xsi.g)=0.64 v(xpark.g)=0.64

* This bench averages supply current to well under 1 %, so it runs at
* ngspice's default relative tolerance. The configuration's 1e-4 serves the
* 0.1 % copy benches and would more than double this run.
.option reltol=1e-3

.control
tran 2n 20.5u 0 10n
* one row period: the sample at 1 us through the end of the fixed current
meas tran i_vdd avg i(vdd) from=1u to=20.4u
meas tran i_pix avg i(vddpix) from=1u to=20.4u
meas tran v_vdd avg v(vdd) from=1u to=20.4u
meas tran v_pix avg v(vddpix) from=1u to=20.4u
let vdd_ua = -1e6 * i_vdd
let vddpix_ua = -1e6 * i_pix
let column_uw = v_vdd * vdd_ua + v_pix * vddpix_ua
print vdd_ua vddpix_ua column_uw
.endc
.end
