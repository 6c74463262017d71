* Loop gain of the two auto-zero loops, the VTL replica and the SI cell's sampling loop

VDD vdd 0 {vdd}

* toggle and comparator in reset with every port pair brought out
.subckt reset_point vdd y1 y1f y2 y2f vtl vtlg

* AZ high, the other controls low, each from a kit buffer
Xbaz az vdd vdd 0 sg13g2_buf_1
Xbstb stb 0 vdd 0 sg13g2_buf_1
Xbpst pst 0 vdd 0 sg13g2_buf_1
Xbnst nst 0 vdd 0 sg13g2_buf_1
Xbbusy busy 0 vdd 0 sg13g2_buf_1
Xbtest test 0 vdd 0 sg13g2_buf_1

* pixel current through the column cascode and SI copy, both steered into VTL
Ipix vdd col 150n
Icopy n 0 100n
Cn n 0 20f

Xcas vdd 0 col p int vtl pst vdd test col_cascode
Xtog vdd 0 n int vtl nst busy cmp vtlg toggle
Xcmp vdd 0 int vtl az stb cmp y1 y1f y2 y2f comparator
Xff q q_b 0 cmp vdd vdd 0 sg13g2_dfrbp_1
.ends reset_point

* SI cell sampling IREF on its 0.2 pF line, as in the column, with N and NF
* brought out; the comparator in reset holds INT, which N has left
.subckt si_point vdd n nf

Xbsmp smp vdd vdd 0 sg13g2_buf_1
Xbaz az vdd vdd 0 sg13g2_buf_1
Xbstb stb 0 vdd 0 sg13g2_buf_1
Xbpst pst 0 vdd 0 sg13g2_buf_1
Xbnst nst 0 vdd 0 sg13g2_buf_1
Xbtest test 0 vdd 0 sg13g2_buf_1

Iref 0 iref 100n
Cline iref 0 0.2p
Ipix vdd col 150n

Xsi vdd 0 iref n smp busy nf si_cell
Xcas vdd 0 col p int vtl pst vdd test col_cascode
Xtog vdd 0 n int vtl nst busy cmp vtl toggle
Xcmp vdd 0 int vtl az stb cmp y1 y1 y2 y2 comparator
Xff q q_b 0 cmp vdd vdd 0 sg13g2_dfrbp_1
.ends si_point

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

* SI sampling loop
Xsi_d vdd n_d nf_d si_point
Lsi n_d nf_d 1T
Vsi_src si_src 0 dc 0 ac 1
Csi si_src si_am 1
Vsi_am si_am nf_d 0
Isi 0 n_d dc 0 ac 0

.ac dec 40 1k 10g
.save v(y1_a) v(y1f_a) i(vaz1_am) v(y2_b) v(y2f_b) i(vaz2_am) v(vtl_c) v(vtlg_c) i(vvtl_am)
.save v(n_d) v(nf_d) i(vsi_am)

.control
run
let ratio_az1 = -v(y1_a)/v(y1f_a)
let ratio_az2 = -v(y2_b)/v(y2f_b)
let ratio_vtl = -v(vtl_c)/v(vtlg_c)
let ratio_si = -v(n_d)/v(nf_d)
let load_az1 = v(y1f_a)/i(vaz1_am)
let load_az2 = v(y2f_b)/i(vaz2_am)
let load_vtl = v(vtlg_c)/i(vvtl_am)
let load_si = v(nf_d)/i(vsi_am)

* driver impedances
alter @vaz1_src[acmag] = 0
alter @vaz2_src[acmag] = 0
alter @vvtl_src[acmag] = 0
alter @vsi_src[acmag] = 0
alter @iaz1[acmag] = 1
alter @iaz2[acmag] = 1
alter @ivtl[acmag] = 1
alter @isi[acmag] = 1
run

* loop gains with the load divider
let gain_az1 = ac1.ratio_az1*ac1.load_az1/(ac1.load_az1 + v(y1_a))
let gain_az2 = ac1.ratio_az2*ac1.load_az2/(ac1.load_az2 + v(y2_b))
let gain_vtl = ac1.ratio_vtl*ac1.load_vtl/(ac1.load_vtl + v(vtl_c))
let gain_si = ac1.ratio_si*ac1.load_si/(ac1.load_si + v(n_d))
let mag_az1 = abs(gain_az1)
let mag_az2 = abs(gain_az2)
let mag_vtl = abs(gain_vtl)
let mag_si = abs(gain_si)
let phase_az1 = 180/pi*cph(gain_az1)
let phase_az2 = 180/pi*cph(gain_az2)
let phase_vtl = 180/pi*cph(gain_vtl)
let phase_si = 180/pi*cph(gain_si)
let last = length(mag_si) - 1

* margins at unity gain
* A margin is read only where the gain starts above 1 and ends below it, and
* the loop feeds back negatively at low frequency. Otherwise it cannot be
* measured, and it is reported as 0 so that the row fails.
let pm_az1_deg = 0
let pm_az2_deg = 0
let pm_vtl_deg = 0
let pm_si_deg = 0
if mag_az1[0] > 1 & mag_az1[last] < 1 & real(gain_az1[0]) > 0
  meas ac ugf_az1_hz when mag_az1=1 fall=1
  meas ac phase_az1_deg find phase_az1 at=ugf_az1_hz
  let pm_az1_deg = 180 + phase_az1_deg
else
  echo "first-stage auto-zero loop never crosses unity gain, margin not measurable"
end
if mag_az2[0] > 1 & mag_az2[last] < 1 & real(gain_az2[0]) > 0
  meas ac ugf_az2_hz when mag_az2=1 fall=1
  meas ac phase_az2_deg find phase_az2 at=ugf_az2_hz
  let pm_az2_deg = 180 + phase_az2_deg
else
  echo "second-stage auto-zero loop never crosses unity gain, margin not measurable"
end
if mag_vtl[0] > 1 & mag_vtl[last] < 1 & real(gain_vtl[0]) > 0
  meas ac ugf_vtl_hz when mag_vtl=1 fall=1
  meas ac phase_vtl_deg find phase_vtl at=ugf_vtl_hz
  let pm_vtl_deg = 180 + phase_vtl_deg
else
  echo "VTL replica loop never crosses unity gain, margin not measurable"
end
if mag_si[0] > 1 & mag_si[last] < 1 & real(gain_si[0]) > 0
  meas ac ugf_si_hz when mag_si=1 fall=1
  meas ac phase_si_deg find phase_si at=ugf_si_hz
  let pm_si_deg = 180 + phase_si_deg
else
  echo "SI sampling loop never crosses unity gain, margin not measurable"
end

let phase_margin_deg = pm_az1_deg
if pm_az2_deg < phase_margin_deg
  let phase_margin_deg = pm_az2_deg
end
if pm_vtl_deg < phase_margin_deg
  let phase_margin_deg = pm_vtl_deg
end
if pm_si_deg < phase_margin_deg
  let phase_margin_deg = pm_si_deg
end
let gain_1khz_az1 = mag_az1[0]
let gain_1khz_az2 = mag_az2[0]
let gain_1khz_vtl = mag_vtl[0]
let gain_1khz_si = mag_si[0]
print gain_1khz_az1 gain_1khz_az2 gain_1khz_vtl gain_1khz_si
print pm_az1_deg pm_az2_deg pm_vtl_deg pm_si_deg phase_margin_deg
.endc

.end
