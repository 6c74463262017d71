* Comparator on the slow ramp at in-range codes, with the column cascode, toggle and C_INT
.include benches/lib/ramp_copy.sp

.param tedge=1n
.csparam vhalf={vdd/2}
.param taz=2.375u tfix=2.4u tstb=8.775u tfc=8.8u tstop=15.3u

VDD vdd 0 {vdd}

* control with the logic's 1 ns edges; STROBE ends a clock before the fixed time
Vaz az_src 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
Vstb stb_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {tstb} {vdd} {tstb+tedge} 0)
Vpst pst_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {tfc} {vdd} {tfc+tedge} 0)
Vnst nst_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd})

* ideal codes 0.5, 1.5, 8, 64, 160 and 250
X1 vdd az_src stb_src pst_src nst_src int1 cmp1 ramp_copy ipix=100.1953n
X2 vdd az_src stb_src pst_src nst_src int2 cmp2 ramp_copy ipix=100.5859n
X3 vdd az_src stb_src pst_src nst_src int3 cmp3 ramp_copy ipix=103.125n
X4 vdd az_src stb_src pst_src nst_src int4 cmp4 ramp_copy ipix=125n
X5 vdd az_src stb_src pst_src nst_src int5 cmp5 ramp_copy ipix=162.5n
X6 vdd az_src stb_src pst_src nst_src int6 cmp6 ramp_copy ipix=197.6563n

* leakage copy: INT2 held 100 mV above its own VTL, every INT switch off,
* strobe high from the fixed time on
* Ilift raises the hold node 100 mV above VTL2 across Rlift, and Ireturn takes
* the same current out of VTL2 so that the replica keeps its level. The copy's
* auto-zero stays open: a closed one pulls INT2 to V_M, and the hold's recovery
* tail would still flow in the window. Vleak is an ammeter only; its current is
* what INT would lose. P rests on VTL2, so the cascode's INT switch is off too.
Rstb2 stb_src stb2_in 1k
Cw_stb2_in stb2_in 0 10f
Xbaz2 az2 0 vdd 0 sg13g2_buf_1
Xbstb2 stb2 stb2_in vdd 0 sg13g2_buf_1
Xbpst2 pst2 0 vdd 0 sg13g2_buf_1
Xbnst2 nst2 0 vdd 0 sg13g2_buf_1
Xbbusy2 busy2 0 vdd 0 sg13g2_buf_1
Xbtest2 test2 0 vdd 0 sg13g2_buf_1
Cw_az2 az2 0 15f
Cw_stb2 stb2 0 15f
Cw_pst2 pst2 0 15f
Cw_nst2 nst2 0 15f
Cw_cmp2 cmp_leak 0 10f
Ipix2 vdd col2 160n
Cw_col2 col2 0 0.3p
Xcas2 vdd 0 col2 p2 int_leak vtl2 pst2 vdd test2 col_cascode
Icopy2 n2 0 100n
Cn2 n2 0 20f
Ilift vdd lift 10u
Rlift lift vtl2 10k
Ireturn vtl2 0 10u
Rhold lift held 10k
Vleak held int_leak 0
Xtog2 vdd 0 n2 int_leak vtl2 nst2 busy2 cmp_leak vtl2 toggle
Xcmp2 vdd 0 int_leak vtl2 az2 stb2 cmp_leak y1_2 y1_2 y2_2 y2_2 comparator
Xff2 q2 q2_b 0 cmp_leak vdd vdd 0 sg13g2_dfrbp_1

.tran 2n {tstop} 0 5n
.save v(int1) v(int2) v(int3) v(int4) v(int5) v(int6)
.save v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6)
.save v(x1.nst) v(x2.nst) v(x3.nst) v(x4.nst) v(x5.nst) v(x6.nst) i(vleak)

.control
run
let t_az = 2.375e-6
let t_strobe = 8.775e-6
let t_fc = 8.8e-6
let half = vhalf
let missing = 0

* slope of the discharge, from the longest one
let v_early = -1
let v_late = -1
let vm_v = -1
meas tran v_early find v(int6) at=9.8u
meas tran v_late find v(int6) at=13.8u
meas tran vm_v find v(int1) at=2.37u
let slope = (v_early - v_late) / 4e-6
if (v_late < 0) | (slope <= 0) | (vm_v < 0)
  echo "comparator: no discharge slope or trip point"
  let missing = missing + 1
end

* Each copy's delay runs from the time at which INT's discharge line, taken
* 10 ns into the fixed current, meets V_M to the last fall of CMP from
* STROBE's release on. A copy that fires inside the fixed time has stopped its
* own ramp, so it gets a negative delay. The row takes the delay of the
* largest size, with its sign.
let delay_ns = 0
let k = 1
while k le 6
  let vm = -1
  let v_10 = -1
  meas tran vm find v(int$&k) at=2.37u
  meas tran v_10 find v(int$&k) at=8.81u
  if (vm < 0) | (v_10 < 0)
    echo "copy $&k: no INT"
    let missing = missing + 1
  end
  let v_line = v_10 + slope * 10e-9
  let t_int = t_fc
  if v_line > vm
    let t_int = t_fc + (v_line - vm) / slope
  end
  let t_cmp = -1
  meas tran t_cmp when v(cmp$&k)=$&half fall=last from=$&t_strobe
  if t_cmp > t_strobe
    let delay_ns_$&k = 1e9 * (t_cmp - t_int)
    if abs(delay_ns_$&k) > abs(delay_ns)
      let delay_ns = delay_ns_$&k
    end
  else
    echo "copy $&k: CMP never falls on the ramp"
    let missing = missing + 1
  end
  let k = k + 1
end

* CMP drops when AZ opens and must be high again before NSTEER rises, or N
* joins INT late. The margin is negative where CMP is still low then.
let nst1 = v(x1.nst)
let nst2 = v(x2.nst)
let nst3 = v(x3.nst)
let nst4 = v(x4.nst)
let nst5 = v(x5.nst)
let nst6 = v(x6.nst)
let cmp_ready_ns = 1e6
let k = 1
while k le 6
  let t_nst = -1
  let t_back = -1
  meas tran t_nst when nst$&k=$&half rise=1 from=$&t_az
  if t_nst > t_az
    meas tran cmp_at find v(cmp$&k) at=$&t_nst
    meas tran cmp_least min v(cmp$&k) from=$&t_az to=$&t_nst
    if cmp_at > half
      let t_back = t_az
      if cmp_least < half
        meas tran t_back when v(cmp$&k)=$&half rise=last from=$&t_az to=$&t_nst
      end
    else
      meas tran t_back when v(cmp$&k)=$&half rise=1 from=$&t_nst
    end
  end
  if t_back >= t_az
    let ready_ns_$&k = 1e9 * (t_nst - t_back)
    if ready_ns_$&k < cmp_ready_ns
      let cmp_ready_ns = ready_ns_$&k
    end
  else
    echo "copy $&k: no NSTEER edge, or CMP never high again after AZ opens"
    let missing = missing + 1
  end
  let k = k + 1
end

meas tran leak_a avg i(vleak) from=5u to=8.5u
let v_m_mv = 1000 * vm_v
let int_leak_pa = 1e12 * abs(leak_a)
print int_leak_pa
if missing = 0
  print v_m_mv
  print delay_ns_1 delay_ns_2 delay_ns_3 delay_ns_4 delay_ns_5 delay_ns_6
  print ready_ns_1 ready_ns_2 ready_ns_3 ready_ns_4 ready_ns_5 ready_ns_6
  print delay_ns cmp_ready_ns
end
.endc

.end
