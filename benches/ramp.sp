* Comparator on the slow ramp at eight overdrives, with the cascode, toggle and C_INT

.include benches/lib/ramp_copy.sp

.param tedge=1n
.csparam vhalf={vdd/2}
.param taz=2.375u tfix=2.4u tstb=8.775u tfc=8.8u tstop=15.3u

Vdd vdd 0 {vdd}

* control with the logic's 1 ns edges; STROBE ends a clock before the fixed time
Vaz az_src 0 pwl(0 {vdd} {taz} {vdd} {taz+tedge} 0)
Vstb stb_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {tstb} {vdd} {tstb+tedge} 0)
Vpst pst_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd} {tfc} {vdd} {tfc+tedge} 0)
Vnst nst_src 0 pwl(0 0 {tfix} 0 {tfix+tedge} {vdd})

* ideal codes -2 and -0.5 (below the range), 0.5, 1.5, 8, 64, 160 and 250
X1 vdd az_src stb_src pst_src nst_src int1 cmp1 ramp_copy ipix=99.2188n
X2 vdd az_src stb_src pst_src nst_src int2 cmp2 ramp_copy ipix=99.8047n
X3 vdd az_src stb_src pst_src nst_src int3 cmp3 ramp_copy ipix=100.1953n
X4 vdd az_src stb_src pst_src nst_src int4 cmp4 ramp_copy ipix=100.5859n
X5 vdd az_src stb_src pst_src nst_src int5 cmp5 ramp_copy ipix=103.125n
X6 vdd az_src stb_src pst_src nst_src int6 cmp6 ramp_copy ipix=125n
X7 vdd az_src stb_src pst_src nst_src int7 cmp7 ramp_copy ipix=162.5n
X8 vdd az_src stb_src pst_src nst_src int8 cmp8 ramp_copy ipix=197.6563n

* Steps of at most 4 ns: with 5 ns the solver stepped into one copy's
* regenerative edge at typical and stopped with "timestep too small".
.tran 2n {tstop} 0 4n
.save v(int1) v(int2) v(int3) v(int4) v(int5) v(int6) v(int7) v(int8)
.save v(cmp1) v(cmp2) v(cmp3) v(cmp4) v(cmp5) v(cmp6) v(cmp7) v(cmp8)

.control
run
let t_fixed = 6.4e-6
let t_fc = 8.8e-6
let half = vhalf

* C_INT from the slope of the longest discharge, with the ideal 100 nA
meas tran v_early find v(int8) at=9.8u
meas tran v_late find v(int8) at=13.8u
let slope = (v_early - v_late) / 4e-6
let c_int_pf = 1e12 * 100e-9 / slope

* For each copy, INT's discharge line is extrapolated back from 10 ns into the
* fixed current. Its level at the start of the fixed current, against the
* ideal peak, is INT's offset. The comparator's delay runs to the last fall of
* CMP from the time at which that line meets V_M, or from the start of the
* fixed current where the line starts below V_M. The fall is searched from
* STROBE's release on, so a copy below the range that decides in the last
* clock of the fixed time gets a negative delay.
let tstb = 8.775e-6
let ipix = vector(8)
let ipix[0] = 99.2188e-9
let ipix[1] = 99.8047e-9
let ipix[2] = 100.1953e-9
let ipix[3] = 100.5859e-9
let ipix[4] = 103.125e-9
let ipix[5] = 125e-9
let ipix[6] = 162.5e-9
let ipix[7] = 197.6563e-9
let k = 1
while k le 8
  meas tran vm find v(int$&k) at=2.37u
  meas tran v_10 find v(int$&k) at=8.81u
  let v_line = v_10 + slope * 10e-9
  let overdrive = (ipix[k - 1] - 100e-9) * t_fixed / (1e-12 * c_int_pf)
  let overdrive_mv_$&k = 1000 * overdrive
  let offset_mv_$&k = 1000 * (v_line - vm - overdrive)
  let v_m_mv_$&k = 1000 * vm

  * a copy whose CMP never falls on the ramp prints no delay
  let t_cmp = -1
  meas tran t_cmp when v(cmp$&k)=$&half fall=last from=$&tstb
  if t_cmp > 0
    let t_int = t_fc
    if v_line > vm
      let t_int = t_fc + (v_line - vm) / slope
    end
    let delay_ns_$&k = 1e9 * (t_cmp - t_int)
  else
    echo "copy $&k: CMP never falls on the ramp"
  end
  let k = k + 1
end
print c_int_pf
print overdrive_mv_1 overdrive_mv_2 overdrive_mv_3 overdrive_mv_4 overdrive_mv_5 overdrive_mv_6 overdrive_mv_7 overdrive_mv_8
print offset_mv_1 offset_mv_2 offset_mv_3 offset_mv_4 offset_mv_5 offset_mv_6 offset_mv_7 offset_mv_8
print delay_ns_1 delay_ns_2 delay_ns_3 delay_ns_4 delay_ns_5 delay_ns_6 delay_ns_7 delay_ns_8
print v_m_mv_1 v_m_mv_2 v_m_mv_3 v_m_mv_4 v_m_mv_5 v_m_mv_6 v_m_mv_7 v_m_mv_8
.endc
.end
