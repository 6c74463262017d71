* Steering injection: charge that the P and N switches put onto INT at the fixed-time edges,
* with P's pair at the column cascode's drain

.param tedge=200p
.param taz=1.375u tstb=1.385u tfix=1.4u tfc=2.4u

VDD vdd 0 {vdd}

* control, each through a kit buffer as in the column
* STROBE rises before the fixed time so that its own kick on INT stays out of the
* first edge, and it stays high so that CMP holds N on INT through the ramp.
Vaz az_src 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
Vstb stb_src 0 pwl(0 0 {tstb} 0 {tstb+tedge} {vdd})
Vpst pst_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {tfc} {vdd} {tfc+tedge} 0)
Vnst nst_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd})
Raz az_src az_in 1k
Rstb stb_src stb_in 1k
Rpst pst_src pst_in 1k
Rnst nst_src nst_in 1k
* estimated wire of each control line from the logic to its buffer; with the
* source resistance alone the buffer input was a 2 ps node, and the comparator
* bench stopped at ff, 85 C and 1.14 V with "timestep too small" there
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

* equal currents on P and N, so INT holds still in the fixed time
* Vn_am is an ammeter only. After the fixed time N alone ramps INT down, and its
* current over the slope gives C_INT at this corner.
Ipix vdd col 100n
Ccol col 0 0.3p
Icopy ncs 0 100n
Vn_am n ncs 0
Cn n 0 20f

Xcas vdd 0 col p int vtl pst vdd test col_cascode
Xtog vdd 0 n int vtl nst busy cmp vtl toggle
Xcmp vdd 0 int vtl az stb cmp y1 y1 y2 y2 comparator
Xff q q_b 0 cmp vdd vdd 0 sg13g2_dfrbp_1

.control
save v(int) i(vn_am)
tran 1n 3.2u 0 2n

* INT before and after each edge; the ramp after the second edge is fitted and
* taken back to the edge
meas tran v_az avg v(int) from=1.39u to=1.398u
meas tran v_fix avg v(int) from=1.6u to=1.8u
meas tran v_held avg v(int) from=2.2u to=2.398u
meas tran v_ramp1 find v(int) at=2.6u
meas tran v_ramp2 find v(int) at=3.0u
meas tran i_n avg i(vn_am) from=2.55u to=3.05u
let slope = (v_ramp2 - v_ramp1) / 0.4u
let v_edge = v_ramp1 - slope * 0.2u

* charge in LSB of 2.5 fC; no ramp, no C_INT and no figures
if slope < 0
  let c_int = i_n / (-slope)
  let c_int_pf = 1e12 * c_int
  let q_start_lsb = c_int * (v_fix - v_az) / 2.5e-15
  let q_end_lsb = c_int * (v_edge - v_held) / 2.5e-15
  let q_lsb = q_start_lsb + q_end_lsb
  print c_int_pf q_start_lsb q_end_lsb q_lsb
end
.endc

.end
