* One column's cascode, toggle and comparator with their buffers and wire
* estimates. The pixel current enters the column line, and N carries an ideal
* 100 nA, so the copy's own error stays out of these figures; the SI cell's
* are taken on their own.
.subckt ramp_copy vdd az_src stb_src pst_src nst_src int cmp ipix=150n
* Each copy has its own 1 kOhm and wire from the logic to its buffers. With
* one line to all six, the run stopped at slow_cold with "timestep too small"
* on that line 17 ns after AZ fell.
Raz az_src az_in 1k
Rstb stb_src stb_in 1k
Rpst pst_src pst_in 1k
Rnst nst_src nst_in 1k
Cw_az_in az_in 0 10f
Cw_stb_in stb_in 0 10f
Cw_pst_in pst_in 0 10f
Cw_nst_in nst_in 0 10f
Xbaz az az_in vdd 0 sg13g2_buf_1
Xbstb stb stb_in vdd 0 sg13g2_buf_1
Xbpst pst pst_in vdd 0 sg13g2_buf_1
Xbnst nst nst_in vdd 0 sg13g2_buf_1
Xbbusy busy 0 vdd 0 sg13g2_buf_1
Xbtest test 0 vdd 0 sg13g2_buf_1
Cw_az az 0 15f
Cw_stb stb 0 15f
Cw_pst pst 0 15f
Cw_nst nst 0 15f
Cw_cmp cmp 0 10f
Ipix vdd col {ipix}
Cw_col col 0 0.3p
Xcas vdd 0 col p int vtl pst vdd test col_cascode
Cw_int int 0 10f
Cw_vtl vtl 0 10f
Icopy n 0 100n
* the SI cell's side of N, with margin: its extracted wiring, 6.6 fF with the
* riser up to the edge where the toggle abuts, and its cascode's and sample
* switch's drains
Cn n 0 20f
Xtog vdd 0 n int vtl nst busy cmp vtl toggle
Xcmp vdd 0 int vtl az stb cmp y1 y1 y2 y2 comparator
Xff q q_b 0 cmp vdd vdd 0 sg13g2_dfrbp_1
.ends ramp_copy
