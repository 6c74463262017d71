* comparator with toggle and C_INT: trip point, ramp delay and INT leakage

.param tclk=25n tedge=200p
.param taz=2.375u tfix=2.4u tfc=8.8u tstop=13.4u

VDD vdd 0 {vdd}

* control, each through a kit buffer as in the column
Vaz az_src 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
Vstb stb_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {tfc} {vdd} {tfc+tedge} 0)
Vnst nst_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd})
Raz az_src az_in 1k
Rstb stb_src stb_in 1k
Rnst nst_src nst_in 1k
* estimated wire of each control line from the logic to its buffer; with the
* source resistance alone the buffer input was a 2 ps node, and the comparator
* bench stopped at ff, 85 C and 1.14 V with "timestep too small" there
Cw_az_in az_in 0 10f
Cw_stb_in stb_in 0 10f
Cw_nst_in nst_in 0 10f
Xbaz az az_in vdd 0 sg13g2_buf_1
Xbstb stb stb_in vdd 0 sg13g2_buf_1
Xbnst nst nst_in vdd 0 sg13g2_buf_1
Xbbusy busy 0 vdd 0 sg13g2_buf_1
* control lines along the core and CMP, as estimated in the column
Cw_az az 0 15f
Cw_stb stb 0 15f
Cw_nst nst 0 15f
Cw_cmp cmp 0 10f

* pixel current minus copy gives about 60 mV in the fixed time
* The P pair belongs to the column cascode, which this bench leaves out, so the
* pixel current enters INT in the fixed time and VTL otherwise.
Ipix vdd int pwl(0 0 {tfix} 0 {tfix+tedge} 160n {tfc} 160n {tfc+tedge} 0)
Ipix_vtl vdd vtl pwl(0 160n {tfix} 160n {tfix+tedge} 0 {tfc} 0 {tfc+tedge} 160n)
Icopy n 0 100n
Cn n 0 20f

Xtog vdd 0 n int vtl nst busy cmp vtl toggle
Xcmp vdd 0 int vtl az stb cmp y1 y1 y2 y2 comparator
Xff q q_b 0 cmp vdd vdd 0 sg13g2_dfrbp_1

* leakage copy: INT2 held 100 mV above its own VTL, both INT switches off,
* strobe high from the fixed time on
* Ilift raises the hold node 100 mV above VTL2 across Rlift, and Ireturn takes
* the same current out of VTL2 so that the replica keeps its level. The copy's
* auto-zero stays open: a closed one pulls INT2 to V_M, and the hold's recovery
* tail would still flow in the window. Vleak is an ammeter only; its current is
* what INT would lose. Each copy has its own buffers, as in the column.
Xbaz2 az2 0 vdd 0 sg13g2_buf_1
Xbstb2 stb2 stb_in vdd 0 sg13g2_buf_1
Xbnst2 nst2 0 vdd 0 sg13g2_buf_1
Xbbusy2 busy2 0 vdd 0 sg13g2_buf_1
Cw_az2 az2 0 15f
Cw_stb2 stb2 0 15f
Cw_nst2 nst2 0 15f
Cw_cmp2 cmp2 0 10f
Ipix2 vdd vtl2 160n
Icopy2 n2 0 100n
Cn2 n2 0 20f
Ilift vdd lift 10u
Rlift lift vtl2 10k
Ireturn vtl2 0 10u
Rhold lift held 10k
Vleak held int2 0
Xtog2 vdd 0 n2 int2 vtl2 nst2 busy2 cmp2 vtl2 toggle
Xcmp2 vdd 0 int2 vtl2 az2 stb2 cmp2 y1_2 y1_2 y2_2 y2_2 comparator
Xff2 q2 q2_b 0 cmp2 vdd vdd 0 sg13g2_dfrbp_1

.tran 2n {tstop} 0 5n
.save v(int) v(cmp) i(vleak)

.control
run
meas tran vm_v find v(int) at=2.37u
meas tran t_cmp when v(cmp)=0.6 fall=last from=8.8u

* INT is taken from where it stands when CMP falls back to V_M along its slope over the
* last 100 ns. A comparator that fires early stops the ramp through its N gate, so INT
* may never reach V_M, and the delay comes out negative.
let t_a = t_cmp - 100e-9
meas tran v_a find v(int) at=$&t_a
meas tran v_cmp find v(int) at=$&t_cmp
let slope = (v_cmp - v_a) / 100e-9
let t_int = t_cmp + (vm_v - v_cmp) / slope
meas tran leak_a avg i(vleak) from=5u to=8.5u
let v_m_mv = 1000*vm_v
let delay_ns = 1e9*(t_cmp - t_int)
let int_leak_pa = 1e12*abs(leak_a)
print v_m_mv delay_ns int_leak_pa
.endc

.end
