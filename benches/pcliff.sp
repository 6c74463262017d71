* P steering margin: INT level where P's current starts to fall, against INT's peak at 200 nA

.param tedge=200p
.param taz=2.375u tfix=2.4u tfc=8.8u

VDD vdd 0 {vdd}

* control, each through a kit buffer as in the column
Vaz az_src 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
Vfix fix_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {tfc} {vdd} {tfc+tedge} 0)
Raz az_src az_in 1k
Rfix fix_src fix_in 1k
Rtest vdd test_in 1k
* estimated wire of each control line from the logic to its buffer; with the
* source resistance alone the buffer input was a 2 ps node, and the comparator
* bench stopped at ff, 85 C and 1.14 V with "timestep too small" there
Cw_az_in az_in 0 10f
Cw_fix_in fix_in 0 10f
Cw_test_in test_in 0 10f
Xbaz az az_in vdd 0 sg13g2_buf_1
Xbfix fix fix_in vdd 0 sg13g2_buf_1
Xbtest test test_in vdd 0 sg13g2_buf_1
Xbbusy busy 0 vdd 0 sg13g2_buf_1

* 200 nA through the column's test input and double cascode, and the copy on N
Itest vdd testi 200n
Ctest testi 0 0.1p
Ccol col 0 0.3p
Xcas vdd 0 col p int vtl fix testi test col_cascode
Icopy n 0 100n
Cn n 0 20f

* fixed time: P and N on INT, the comparator strobed
Xtog vdd 0 n int vtl fix busy cmp vtl toggle
Xcmp vdd 0 int vtl az fix cmp y1 y1 y2 y2 comparator
Xff q q_b 0 cmp vdd vdd 0 sg13g2_dfrbp_1

* second copy for the sweep: P steered onto INT, INT forced through Vam
* (an ammeter only) from a source of 1 kOhm
Xbtest2 test2 test_in vdd 0 sg13g2_buf_1
Xbon on test_in vdd 0 sg13g2_buf_1
Xboff off 0 vdd 0 sg13g2_buf_1
Itest2 vdd testi2 200n
Ctest2 testi2 0 0.1p
Ccol2 col2 0 0.3p
Xcas2 vdd 0 col2 p2 int2 vtl2 on testi2 test2 col_cascode
Icopy2 n2 0 100n
Xtog2 vdd 0 n2 int2 vtl2 off off cmp2 vtl2 toggle
Rcmp2 vdd cmp2 10k
Vforce force 0 0.45
Rforce force forced 1k
Vam forced int2 0

.control
save v(int) v(int2) i(vam)
tran 2n 9.2u 0 5n
meas tran v_m find v(int) at=2.37u
meas tran int_peak max v(int) from=2.4u to=8.8u

* P's current into INT against the level of INT, from V_M up
dc vforce 0.3 0.9 0.001
let i_int = -i(vam)
let v_int = v(int2)
let v_ref = tran1.v_m
let near = abs(v_int - v_ref) le 0.0005
let i_ref = mean(i_int * near) / mean(near)
let sag = i_int / i_ref
* the lowest level above V_M at which the current has fallen by 0.05 %;
* a sweep that never sags gives its end, 0.9 V, and one with no V_M point fails
let fallen = (sag lt 0.9995) * (v_int gt v_ref)
let cliff_v = vecmin(v_int + (0.9 - v_int) * (1 - fallen))
let v_m_mv = 1000 * v_ref
let peak_mv = 1000 * tran1.int_peak
let cliff_mv = 1000 * cliff_v
let margin_mv = cliff_mv - peak_mv
print v_m_mv peak_mv cliff_mv margin_mv
.endc
.end
