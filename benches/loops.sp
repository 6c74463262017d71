* Loop gain of the two auto-zero loops and the VTL replica at the reset operating point

VDD vdd 0 {vdd}

* toggle and comparator in reset with every port pair brought out
.subckt reset_point vdd y1 y1f y2 y2f vtl vtlg

* AZ high, the other controls low, each from a kit buffer
Xbaz az vdd vdd 0 sg13g2_buf_1
Xbstb stb 0 vdd 0 sg13g2_buf_1
Xbpst pst 0 vdd 0 sg13g2_buf_1
Xbnst nst 0 vdd 0 sg13g2_buf_1
Xbbusy busy 0 vdd 0 sg13g2_buf_1

* pixel current and SI copy, both steered into VTL
Ipix vdd p 150n
Icopy n 0 100n
Cp p 0 20f
Cn n 0 20f

Xtog vdd 0 p n int vtl pst nst busy cmp vtlg toggle
Xcmp vdd 0 int vtl az stb cmp y1 y1f y2 y2f comparator
Xff q q_b 0 cmp vdd vdd 0 sg13g2_dfrbp_1
.ends reset_point

* Standard loop breaking: a 1 TH inductor keeps each loop closed at DC and open
* at AC, and a 1 F capacitor injects on the far side. Each V*_am is an ammeter only.
* Every near port is a stage output whose impedance is comparable with the load
* behind its far port, so the plain voltage ratio would miss the loading (it reads
* about 28 degrees for the first stage at typical). The loop gain is therefore the
* ratio times Zload/(Zload + Zdriver). A second run pushes 1 A into the near port
* with the far port at AC ground to get Zdriver.

* first-stage auto-zero loop
Xaz1 vdd y1_a y1f_a y2_a y2_a vtl_a vtl_a reset_point
Laz1 y1_a y1f_a 1T
Vaz1_src az1_src 0 dc 0 ac 1
Caz1 az1_src az1_am 1
Vaz1_am az1_am y1f_a 0
Iaz1 0 y1_a dc 0 ac 0

* second-stage auto-zero loop
Xaz2 vdd y1_b y1_b y2_b y2f_b vtl_b vtl_b reset_point
Laz2 y2_b y2f_b 1T
Vaz2_src az2_src 0 dc 0 ac 1
Caz2 az2_src az2_am 1
Vaz2_am az2_am y2f_b 0
Iaz2 0 y2_b dc 0 ac 0

* VTL replica
Xvtl vdd y1_c y1_c y2_c y2_c vtl_c vtlg_c reset_point
Lvtl vtl_c vtlg_c 1T
Vvtl_src vtl_src 0 dc 0 ac 1
Cvtl vtl_src vtl_am 1
Vvtl_am vtl_am vtlg_c 0
Ivtl 0 vtl_c dc 0 ac 0

.ac dec 40 1k 10g
.save v(y1_a) v(y1f_a) i(vaz1_am) v(y2_b) v(y2f_b) i(vaz2_am) v(vtl_c) v(vtlg_c) i(vvtl_am)

.control
run
let ratio_az1 = -v(y1_a)/v(y1f_a)
let ratio_az2 = -v(y2_b)/v(y2f_b)
let ratio_vtl = -v(vtl_c)/v(vtlg_c)
let load_az1 = v(y1f_a)/i(vaz1_am)
let load_az2 = v(y2f_b)/i(vaz2_am)
let load_vtl = v(vtlg_c)/i(vvtl_am)

* driver impedances
alter @vaz1_src[acmag] = 0
alter @vaz2_src[acmag] = 0
alter @vvtl_src[acmag] = 0
alter @iaz1[acmag] = 1
alter @iaz2[acmag] = 1
alter @ivtl[acmag] = 1
run

* loop gains with the load divider
let gain_az1 = ac1.ratio_az1*ac1.load_az1/(ac1.load_az1 + v(y1_a))
let gain_az2 = ac1.ratio_az2*ac1.load_az2/(ac1.load_az2 + v(y2_b))
let gain_vtl = ac1.ratio_vtl*ac1.load_vtl/(ac1.load_vtl + v(vtl_c))
let mag_az1 = abs(gain_az1)
let mag_az2 = abs(gain_az2)
let mag_vtl = abs(gain_vtl)
let phase_az1 = 180/pi*cph(gain_az1)
let phase_az2 = 180/pi*cph(gain_az2)
let phase_vtl = 180/pi*cph(gain_vtl)

* margins at unity gain
* A loop whose gain is below 1 from the lowest frequency on never reaches unity
* gain, and its margin is reported as 180.
let pm_az1_deg = 180
let pm_az2_deg = 180
let pm_vtl_deg = 180
if mag_az1[0] > 1
  meas ac ugf_az1_hz when mag_az1=1 fall=1
  meas ac phase_az1_deg find phase_az1 at=ugf_az1_hz
  let pm_az1_deg = 180 + phase_az1_deg
end
if mag_az2[0] > 1
  meas ac ugf_az2_hz when mag_az2=1 fall=1
  meas ac phase_az2_deg find phase_az2 at=ugf_az2_hz
  let pm_az2_deg = 180 + phase_az2_deg
end
if mag_vtl[0] > 1
  meas ac ugf_vtl_hz when mag_vtl=1 fall=1
  meas ac phase_vtl_deg find phase_vtl at=ugf_vtl_hz
  let pm_vtl_deg = 180 + phase_vtl_deg
end

let phase_margin_deg = pm_az1_deg
if pm_az2_deg < phase_margin_deg
  let phase_margin_deg = pm_az2_deg
end
if pm_vtl_deg < phase_margin_deg
  let phase_margin_deg = pm_vtl_deg
end
let gain_1khz_az1 = mag_az1[0]
let gain_1khz_az2 = mag_az2[0]
let gain_1khz_vtl = mag_vtl[0]
print gain_1khz_az1 gain_1khz_az2 gain_1khz_vtl
print pm_az1_deg pm_az2_deg pm_vtl_deg phase_margin_deg
.endc

.end
